* summing_array test case in the form of Magic's extraction by signoff: the matching array with one garbled capacitance (a decimal comma)
.subckt summing_array x y carry_in_a carry_in_b carry_out_a_n carry_out_b_n sum vref fg_plus fg_minus vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X1 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X2 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X3 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X4 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X5 fg_plus carry_out_a_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X6 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X7 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X9 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X10 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X11 fg_plus carry_out_b_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X12 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X13 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X14 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X15 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X16 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X17 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X18 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X19 fg_plus carry_in_a sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X20 fg_plus x sky130_fd_pr__cap_mim_m3_1
+ l=2.8 w=2.8
X21 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X22 fg_plus carry_out_a_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X23 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X24 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X25 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X26 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X27 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X28 fg_plus carry_out_b_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X29 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X30 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=3.25 w=3.25
X31 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X32 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X33 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X34 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X35 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X36 fg_plus carry_in_b sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X37 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X38 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X39 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X40 fg_plus carry_out_a_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X41 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X42 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X43 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X44 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X45 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X46 fg_plus carry_out_b_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X47 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X48 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X49 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X50 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X51 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X52 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X53 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X54 fg_plus carry_out_a_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X55 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X56 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X57 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X58 fg_plus carry_out_b_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X59 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X60 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X61 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X62 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X63 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
Cw0 carry_in_a fg_plus 1.2e-16
Cw1 carry_in_a vss 1.41e-15
Cw2 carry_in_b fg_plus 1.1e-16
Cw3 carry_in_b vss 1.39e-15
Cw4 carry_out_a_n fg_plus 2.3e-16
Cw5 carry_out_a_n vss 5.21e-15
Cw6 carry_out_b_n fg_plus 2.2e-16
Cw7 carry_out_b_n vss 5.12e-15
Cw8 fg_minus fg_plus 8.4e-17
Cw9 fg_minus sum 3.6e-16
Cw10 fg_minus untied_substrate 3.1e-16
Cw11 fg_minus vref 2.9e-16
Cw12 fg_minus vss 2,1e-15
Cw13 fg_minus x 2e-17
Cw14 fg_plus untied_substrate 9.6e-16
Cw15 fg_plus vss 3.66e-15
Cw16 fg_plus x 3.1e-16
Cw17 fg_plus y 3e-16
Cw18 sum untied_substrate 2.2e-15
Cw19 sum vss 3.8e-15
Cw20 untied_substrate vref 1.9e-15
Cw21 untied_substrate vss 2.41e-14
Cw22 untied_substrate x 4.1e-15
Cw23 untied_substrate y 4.1e-15
Cw24 vref vss 5.1e-15
Cw25 vss x 1.913e-14
Cw26 vss y 1.902e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends summing_array
