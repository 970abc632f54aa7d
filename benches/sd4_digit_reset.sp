* adder digit offset after a reset that follows the full-scale code

* supply, bias and timing
.param vmid={vdd/2} lvl={vdd/15} tedge=0.1n treturn=5n
vsup vdd 0 {vdd}
vgnd vss 0 0
vref vref 0 {vmid}
ibias vdd ibias 10u
vrst reset 0 pwl(0 {vdd} 40n {vdd} {40n+tedge} 0 100n 0 {100n+tedge} {vdd} 140n {vdd} {140n+tedge} 0
+ 200n 0 {200n+tedge} {vdd})

* code (3, 3, +1) from 41 ns, back 5 ns after reset rises, then (0, 0, 0) from 141 ns
vx x 0 pwl(0 {vmid} 41n {vmid} {41n+tedge} {vmid+3*lvl} {100n+treturn} {vmid+3*lvl} {100n+treturn+tedge} {vmid})
vy y 0 pwl(0 {vmid} 41n {vmid} {41n+tedge} {vmid+3*lvl} {100n+treturn} {vmid+3*lvl} {100n+treturn+tedge} {vmid})
vcia carry_in_a 0 pwl(0 0 41n 0 {41n+tedge} {vdd} 100n {vdd} {100n+tedge} 0)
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
save sum vref
tran 0.05n 200n

* read sum 1 ns before reset rises at the zero code
meas tran zero_sum find v(sum) at=199n
let offset_mv = (zero_sum - v(vref)[0]) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
