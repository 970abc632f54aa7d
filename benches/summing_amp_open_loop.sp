* summing amplifier open-loop gain and tail headroom in evaluation

.include $ROOT/build/benches/summing_amp_network.spice

* supply and bias, reset held low
.param vmid={vdd/2} lvl={vdd/15}
vsup vdd 0 {vdd}
vgnd vss 0 0
vref vref 0 {vmid}
vbsup bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vrst reset 0 0

* The control block can't read a .param, so the sizing's values sit on sources
vvdsat tail_vdsat 0 {sa_tail_vdsat_ss_cold}
vhigh gate_high 0 {vmid + sa_gate_levels * lvl}

* summing gate 3 levels below vref, then at vref and above, in levels of this corner's supply
vfgp fg_plus 0 dc {vmid - sa_gate_levels * lvl} ac 0

* feedback factor of the evaluation loop at DC only, and the AC drive onto fg_minus
efb feedback vref sum vref {sa_beta}
lfb feedback fg_minus 1G
cdrive drive fg_minus 1
vdrive drive 0 dc 0 ac 1

xdut fg_plus fg_minus reset vref ibias sum vdd vss summing_amp
cload sum vss 0.4p

.control
set num_threads=1

* read the tail headroom and the output level at the low gate
op
let headroom_mv = (v(xdut.cs) - v(tail_vdsat)) * 1000
let sum_low_levels = (v(sum) - v(vref)) / (v(vdd) / 15)
let gate_mid = v(vref)
let gate_high = v(gate_high)
set gate_mid = "$&gate_mid"
set gate_high = "$&gate_high"
echo "headroom_mv = $&headroom_mv"
echo "sum_low_levels = $&sum_low_levels"

* measure gain and unity crossing at the low gate
ac dec 20 1 10G
let gain = db(v(sum) / (v(fg_plus) - v(fg_minus)))
meas ac low_gain find gain at=10
meas ac unity when gain=0 cross=last
let gain_low_db = low_gain
let gbw_mhz = unity / 1e6
echo "gain_low_db = $&gain_low_db"
echo "gbw_mhz = $&gbw_mhz"

* measure gain at the rest point, where the sizing predicts it
alter vfgp dc = $gate_mid
ac dec 20 1 10G
let gain = db(v(sum) / (v(fg_plus) - v(fg_minus)))
meas ac mid_gain find gain at=10
let gain_mid_db = mid_gain
echo "gain_mid_db = $&gain_mid_db"

* measure gain and output level at the high gate
alter vfgp dc = $gate_high
op
let sum_high_levels = (v(sum) - v(vref)) / (v(vdd) / 15)
echo "sum_high_levels = $&sum_high_levels"
ac dec 20 1 10G
let gain = db(v(sum) / (v(fg_plus) - v(fg_minus)))
meas ac high_gain find gain at=10
let gain_high_db = high_gain
echo "gain_high_db = $&gain_high_db"
.endc
.end
