* sd4_digit, a few devices and wiring elements in the form of Magic's extraction; fg_minus is split by a wire resistor
.subckt sd4_digit x y carry_in_a carry_in_b carry_out_a carry_out_b sum reset vref ibias vdd vss
X0 o1 fg_plus cs vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X1 d1 fg_minus__1 cs vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X2 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X3 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X4 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=3.25 w=3.25
Cw0 fg_minus fg_plus 6e-16
Cw1 fg_plus vss 12.5f
Cw2 fg_minus__1 untied_substrate 4.2e-15
Cw3 fg_minus sum
+ 7.0e-15
Cw4 fg_plus x 1.8e-14
Cw5 fg_minus o1 1.5e-15
Cw6 sum vss 6.8e-15
R0 fg_minus fg_minus__1 12.5
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends sd4_digit
