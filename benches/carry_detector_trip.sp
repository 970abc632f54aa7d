* carry detector static trip, bisected over reset and evaluation cycles

* supply and timing
.param vmid={vdd/2} lvl={vdd/15}
.param zlevel=2 zprev=-6 treturn=5n tedge=0.2n settle=0
vsup vdd 0 {vdd}
vgnd vss 0 0
vrst reset 0 pwl(0 {vdd} 40n {vdd} {40n+tedge} 0 100n 0 {100n+tedge} {vdd} 140n {vdd} {140n+tedge} 0)
vsettle settle_probe 0 {settle}

* inputs: a previous code, returned at the deadline, then the level under test
vx x 0 pwl(0 {vmid} 41n {vmid} {41n+tedge} {vmid+zprev*lvl/2} {100n+treturn} {vmid+zprev*lvl/2}
+ {100n+treturn+tedge} {vmid} 141n {vmid} {141n+tedge} {vmid+zlevel*lvl/2})
vy y 0 pwl(0 {vmid} 41n {vmid} {41n+tedge} {vmid+zprev*lvl/2} {100n+treturn} {vmid+zprev*lvl/2}
+ {100n+treturn+tedge} {vmid} 141n {vmid} {141n+tedge} {vmid+zlevel*lvl/2})

xdut x y reset carry_out_a carry_out_b carry_out_a_n carry_out_b_n vdd vss carry_detector

* digit loads: the upper digit's carry-in unit and the summing gate's carry-out units, plus wiring
* ngspice ignores mf on the kit's capacitor, so each unit is its own instance
xla carry_out_a vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xlb carry_out_b vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xlan1 carry_out_a_n vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xlan2 carry_out_a_n vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xlan3 carry_out_a_n vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xlan4 carry_out_a_n vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xlbn1 carry_out_b_n vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xlbn2 carry_out_b_n vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xlbn3 carry_out_b_n vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xlbn4 carry_out_b_n vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
cwa carry_out_a vss 10f
cwb carry_out_b vss 10f
cwan carry_out_a_n vss 10f
cwbn carry_out_b_n vss 10f

.control
set num_threads=1
save carry_out_a carry_out_b vdd settle_probe xdut.phi xdut.phi_n xdut.th_a xdut.th_b xdut.hold xdut.hold_n

* zero code: no carry pulse during the evaluation at Z = 0
alterparam zprev = 6
alterparam zlevel = 0
reset
tran 0.05n 200n
let half = v(vdd)[0] / 2
set half = "$&half"
let level = v(vdd)[0] / 15
set level = "$&level"
let settle = v(settle_probe)[0]
set settle = "$&settle"
meas tran zero_a_peak max v(carry_out_a) from=139n to=200n
meas tran zero_b_dip min v(carry_out_b) from=139n to=200n
let zero_pulse_a_v = zero_a_peak
let zero_pulse_b_v = v(vdd)[0] - zero_b_dip
echo "zero_pulse_a_v = $&zero_pulse_a_v"
echo "zero_pulse_b_v = $&zero_pulse_b_v"

* event order after reset falls: switch off, then threshold step, then release
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
meas tran phi_off when v(xdut.phi)=$&low fall=1 td=139n
meas tran phi_n_off when v(xdut.phi_n)=$&high rise=1 td=139n
meas tran th_a_start when v(xdut.th_a)=$&high fall=1 td=139n
meas tran th_b_start when v(xdut.th_b)=$&low rise=1 td=139n
meas tran th_a_mid when v(xdut.th_a)=$half fall=1 td=139n
meas tran th_b_mid when v(xdut.th_b)=$half rise=1 td=139n
meas tran hold_mid when v(xdut.hold)=$half fall=1 td=139n
meas tran hold_n_mid when v(xdut.hold_n)=$half rise=1 td=139n
let step_after_switch_ns = (min(th_a_start, th_b_start) - max(phi_off, phi_n_off)) * 1e9
let release_after_step_ns = (min(hold_mid, hold_n_mid) - max(th_a_mid, th_b_mid)) * 1e9
echo "step_after_switch_ns = $&step_after_switch_ns"
echo "release_after_step_ns = $&release_after_step_ns"

* each detector: carry 0 at the lower bracket, 1 at the upper one, then bisect
foreach sign 1 -1
  if $sign gt 0
    set side = high
    set net = carry_out_a
    set lo = 1
    set hi = 2
    set edge = rise
    set farther = 2
  else
    set side = low
    set net = carry_out_b
    set lo = -2
    set hi = -1
    set edge = fall
    set farther = -2
  end
  alterparam zprev = {-6 * $sign}

  * decision time at the bracket end farther from zero
  alterparam zlevel = $farther
  reset
  tran 0.05n 200n
  meas tran cross when v($net)=$half $edge=1 from=141n
  let decision = (cross - 141n) * 1e9
  echo "{$side}_decision_ns = $&decision"

  * a 60 ns evaluation for the trip, then a 600 ns one for the settling check
  set stages = 1
  if $settle gt 0.5
    set stages = 2
  end
  set stage = 1
  while $stage le $stages
    if $stage eq 1
      set stop = 200n
      set steps = 8
    else
      let lower = $trip - 4 / ($level * 1000)
      let upper = $trip + 4 / ($level * 1000)
      set lo = "$&lower"
      set hi = "$&upper"
      set stop = 740n
      set steps = 4
    end
    .include trip_bisection.inc
    if $bracketed eq 0
      set stage = 3
    else
      if $stage eq 1
        set trip = "$&trip"
        let error = ($trip - 1.5 * $sign) * 1000 * $level
        let resolution = ($hi - $lo) * 1000 * $level
        echo "{$side}_error_mv = $&error"
        echo "{$side}_resolution_mv = $&resolution"
      else
        let shift = (trip - $trip) * 1000 * $level
        echo "{$side}_settle_mv = $&shift"
      end
      let next = $stage + 1
      set stage = "$&next"
    end
  end
end
.endc
.end
