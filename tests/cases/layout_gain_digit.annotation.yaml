# generated from tests/cases/layout_gain_digit.spice by python3 -m karsum annotate tests/cases/layout_gain_digit.spice --out tests/cases/layout_gain_digit.annotation.yaml --cell sd4_digit; do not edit
# Wiring capacitance in fF from the extraction's Cw elements. The sizing adds each gate's total_ff to its C0,
# fg_plus's inputs_ff to the inputs' capacitance and fg_minus's feedback_ff (to sum) to Cf.
cell: sd4_digit
extracted: tests/cases/layout_gain_digit.spice
fg_plus:
  total_ff: 43.977
  vss_and_substrate_ff: 35.2
  other_gate_ff: 1.02
  other_nets_ff:
    reset: 0.035
    sum: 0.87
    vdd: 0.85
    vref: 2.77
    xamp_cs: 0.72
    xamp_d1: 0.7
    xamp_o1: 1.81
    xdetector_th_b: 0.002
  inputs_ff:
    carry_in_a: 1.1
    carry_in_b: 1.23
    carry_out_a_n: 4.84
    carry_out_b_n: 4.69
    x: 18.0
    y: 18.06
fg_minus:
  total_ff: 49.12
  vss_and_substrate_ff: 33.9
  other_gate_ff: 1.02
  other_nets_ff:
    carry_in_a: 0.13
    carry_out_b_n: 0.27
    ibias: 0.19
    vdd: 0.36
    vref: 10.85
    x: 0.3
    xamp_cs: 0.79
    xamp_cz: 0.22
    xamp_d1: 0.93
    y: 0.16
  feedback_ff:
    sum: 8.35
