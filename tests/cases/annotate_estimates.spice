* sd4_digit with wiring equal to the description's estimates on the floating gates, 5 fF and 3 fF
.subckt sd4_digit x y carry_in_a carry_in_b carry_out_a carry_out_b sum reset vref ibias vdd vss
X0 o1 fg_plus cs vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X1 d1 fg_minus cs vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
Cw0 fg_plus vss 5e-15
Cw1 fg_minus vss 3e-15
.ends sd4_digit
