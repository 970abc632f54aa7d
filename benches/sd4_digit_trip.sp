* adder digit static carry trip, bisected over reset and evaluation cycles

* supply, bias and timing
.param vmid={vdd/2} lvl={vdd/15} tedge=0.2n treturn=5n
.param zlevel=2 zprev=-6
vsup vdd 0 {vdd}
vgnd vss 0 0
vref vref 0 {vmid}
ibias vdd ibias 10u
vrst reset 0 pwl(0 {vdd} 40n {vdd} {40n+tedge} 0 100n 0 {100n+tedge} {vdd} 140n {vdd} {140n+tedge} 0)

* inputs: a previous code, returned 5 ns after reset rises, then the level under test
vx x 0 pwl(0 {vmid} 41n {vmid} {41n+tedge} {vmid+zprev*lvl/2} {100n+treturn} {vmid+zprev*lvl/2}
+ {100n+treturn+tedge} {vmid} 141n {vmid} {141n+tedge} {vmid+zlevel*lvl/2})
vy y 0 pwl(0 {vmid} 41n {vmid} {41n+tedge} {vmid+zprev*lvl/2} {100n+treturn} {vmid+zprev*lvl/2}
+ {100n+treturn+tedge} {vmid} 141n {vmid} {141n+tedge} {vmid+zlevel*lvl/2})

* carry in at the zero code
vcia carry_in_a 0 0
vcib carry_in_b 0 {vdd}

xdut x y carry_in_a carry_in_b carry_out_a carry_out_b sum reset vref ibias vdd vss sd4_digit

* loads: 0.4 pF on sum, the upper digit's carry-in unit and wiring on each carry line
cload sum vss 0.4p
xla carry_out_a vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xlb carry_out_b vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
cwa carry_out_a vss 10f
cwb carry_out_b vss 10f

.control
set num_threads=1
save carry_out_a carry_out_b
let half = @vsup[dc] / 2
set half = "$&half"
let level = @vsup[dc] / 15
set level = "$&level"
set stop = 200n
set steps = 8

* each detector from the far side: carry 0 at the lower bracket end, 1 at the upper
foreach sign 1 -1
  if $sign gt 0
    set side = high
    set net = carry_out_a
    set lo = 1
    set hi = 2
  else
    set side = low
    set net = carry_out_b
    set lo = -2
    set hi = -1
  end
  alterparam zprev = {-6 * $sign}
  .include trip_bisection.inc
  if $bracketed eq 1
    let error = (trip - 1.5 * $sign) * 1000 * $level
    let resolution = ($hi - $lo) * 1000 * $level
    echo "{$side}_error_mv = $&error"
    echo "{$side}_resolution_mv = $&resolution"
  end
end
.endc
.end
