* sd4_digit test case in the form of Magic's flat extraction by signoff: the summing units of the test description, a few MIMs and devices of the other cells, and wiring near the digit's annotation
.subckt sd4_digit x y carry_in_a carry_in_b carry_out_a carry_out_b sum reset vref ibias vdd vss
X0 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X1 fg_plus carry_in_b sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X2 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X4 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X5 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X6 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X7 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X8 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X9 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X10 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X11 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X12 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X13 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X14 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X15 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X16 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X17 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X18 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X19 fg_plus carry_out_a_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X20 fg_plus x sky130_fd_pr__cap_mim_m3_1
+ l=2.8 w=2.8
X21 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X22 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X23 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X24 fg_plus carry_out_b_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X25 fg_plus carry_out_b_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X26 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X27 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X28 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X29 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X30 fg_plus carry_out_b_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X31 fg_plus carry_out_b_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X32 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=3.32 w=3.32
X33 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X34 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X35 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X36 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X37 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X38 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X39 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X40 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X41 fg_plus carry_out_a_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X42 fg_plus carry_out_a_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X43 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X44 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X45 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X46 fg_plus carry_out_a_n sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X47 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X48 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X49 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X50 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X51 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X52 fg_plus carry_in_a sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X53 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X54 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X55 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X56 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X57 fg_plus y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X58 xamp_cs fg_plus xamp_o1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X59 xamp_cs fg_minus xamp_d1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X60 vref xamp_phi1 fg_plus vss sky130_fd_pr__nfet_01v8_lvt ad=0.4698 pd=3.82 as=0.4698 ps=3.82 w=1.62 l=0.15
X61 vref xamp_phi1_n fg_plus vdd sky130_fd_pr__pfet_01v8_lvt ad=0.4698 pd=3.82 as=0.4698 ps=3.82 w=1.62 l=0.35
X62 sum xamp_phi2 fg_minus vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.4698 pd=3.82 as=0.4698 ps=3.82 w=1.62 l=0.15
X63 sum xamp_phi2_n fg_minus vdd sky130_fd_pr__pfet_01v8_lvt ad=0.4698 pd=3.82 as=0.4698 ps=3.82 w=1.62 l=0.35
X64 xamp_cs ibias vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X65 xamp_d1 xamp_d1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X66 xamp_o1 xamp_d1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X67 sum xamp_o1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X68 sum ibias vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X69 xamp_o1 xamp_cz vss sky130_fd_pr__res_high_po_0p35 l=5.85
X70 xamp_cz sum sky130_fd_pr__cap_mim_m3_1 l=15.18 w=15.18
X71 xamp_phi1 reset vss vss sky130_fd_pr__nfet_01v8 ad=0.1276 pd=1.46 as=0.1276 ps=1.46 w=0.44 l=0.15
X72 xamp_phi1_n xamp_phi1 vss vss sky130_fd_pr__nfet_01v8 ad=0.1276 pd=1.46 as=0.1276 ps=1.46 w=0.44 l=0.15
X73 xamp_phi2 xamp_phi1_n vss vss sky130_fd_pr__nfet_01v8 ad=0.1276 pd=1.46 as=0.1276 ps=1.46 w=0.44 l=0.15
X74 xamp_phi2_n xamp_phi2 vss vss sky130_fd_pr__nfet_01v8 ad=0.1276 pd=1.46 as=0.1276 ps=1.46 w=0.44 l=0.15
X75 carry_out_a_n carry_out_a vss vss sky130_fd_pr__nfet_01v8 ad=0.1537 pd=1.64 as=0.1537 ps=1.64 w=0.53 l=0.15
X76 carry_out_a_n carry_out_a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1537 pd=1.64 as=0.1537 ps=1.64 w=0.53 l=0.15
X77 carry_out_b_n carry_out_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1537 pd=1.64 as=0.1537 ps=1.64 w=0.53 l=0.15
X78 carry_out_b_n carry_out_b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1537 pd=1.64 as=0.1537 ps=1.64 w=0.53 l=0.15
X79 xdetector_fg_a x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X80 xdetector_fg_a y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X81 xdetector_fg_b x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X82 xdetector_fg_b y sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X83 xdetector_fg_a xdetector_th_a sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X84 xdetector_th_a xdetector_fg_a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1276 pd=1.46 as=0.1276 ps=1.46 w=0.44 l=0.15
X85 xdetector_th_b xdetector_fg_b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1276 pd=1.46 as=0.1276 ps=1.46 w=0.44 l=0.15
X86 carry_out_a xdetector_th_a vss vss sky130_fd_pr__nfet_01v8 ad=0.1276 pd=1.46 as=0.1276 ps=1.46 w=0.44 l=0.15
X87 carry_out_b xdetector_th_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1276 pd=1.46 as=0.1276 ps=1.46 w=0.44 l=0.15
Cw0 carry_in_a fg_minus 1.3e-16
Cw1 carry_in_a fg_plus 1.1e-15
Cw2 carry_in_b fg_plus 1.23e-15
Cw3 carry_out_a_n fg_plus 4.84e-15
Cw4 carry_out_a_n vss 5.2e-15
Cw5 carry_out_b_n fg_minus 2.7e-16
Cw6 carry_out_b_n fg_plus 4.69e-15
Cw7 fg_minus fg_plus 1.02e-15
Cw8 fg_minus ibias 1.9e-16
Cw9 fg_minus sum 8.35e-15
Cw10 fg_minus vdd 3.6e-16
Cw11 fg_minus vref 1.085e-14
Cw12 fg_minus vss 3.39e-14
Cw13 fg_minus x 3e-16
Cw14 fg_minus xamp_cs 7.9e-16
Cw15 fg_minus xamp_cz 2.2e-16
Cw16 fg_minus xamp_d1 9.3e-16
Cw17 fg_minus y 1.6e-16
Cw18 fg_plus reset 3.5e-17
Cw19 fg_plus sum 8.7e-16
Cw20 fg_plus vdd 8.5e-16
Cw21 fg_plus vref 2.77e-15
Cw22 fg_plus vss 2.94e-14
Cw23 fg_plus vss 5.8e-15
Cw24 fg_plus x 1.8e-14
Cw25 fg_plus xamp_cs 7.2e-16
Cw26 fg_plus xamp_d1 7e-16
Cw27 fg_plus xamp_o1 1.81e-15
Cw28 fg_plus xdetector_th_b 2e-18
Cw29 fg_plus y 1.806e-14
Cw30 sum vss 3.8e-15
Cw31 vref vss 5.1e-15
Cw32 vss x 1.913e-14
Cw33 vss xamp_o1 2e-15
Cw34 vss xdetector_fg_a 4e-15
Cw35 vss y 1.902e-14
.ends sd4_digit
