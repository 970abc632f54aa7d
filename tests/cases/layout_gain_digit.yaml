# Test description for layout_gain: the radix-4 digit with the floating gates' wiring annotated from its test case
digit:
  name: sd4_digit
  radix: 4
supply:
  vdd: 1.8          # V
  vref: 0.9         # V
  temperature_k: 300
timing:
  period_ns: 100
  reset_ns: 40
  input_delay_ns: 1        # after reset falls
  input_return_ns: 5       # after reset rises
  sample_before_ns: 1      # before reset rises
summing_stage:
  level_rule: {levels: 13, margins: 2}
  unit_capacitor: {model: cap_mim_m3_1, w_um: 2.8, l_um: 2.8}
  weights_units: {x: 15, y: 15, carry_in_a: 1, carry_in_b: 1, carry_out_a_n: 4, carry_out_b_n: 4}
  feedback_units: 6
  budgets: {ktc_noise_mv: 0.4, gain_error_mv: 6}
  load: {sum_max_pf: 0.4}
comparator:
  trip_levels: {high: 1.5, low: -1.5}     # levels of Z
  load: {carry_out_units: 1, carry_out_n_units: 4, wiring_ff: 10}
  current_ua: 20
amplifier:
  currents_ua: {bias: 10, tail: 20, second_stage: 50, budget: 80}
  finger_um: 5             # the width of the gm/ID tables' device
  switches: {n_model: nfet_01v8_lvt, p_model: pfet_01v8_lvt}
  # wiring in fF: the floating gates' estimates, which the annotation of the extracted digit replaces, and the
  # internal nodes' summed from the extracted summing amplifier (signoff extract signoff/sd4_digit.toml summing_amp,
  # commit 4f1d04f)
  annotation: layout_gain_digit.annotation.yaml
  wiring_ff: {fg_plus: 5, fg_minus: 3, d1: 19.4, o1: 27.7, sum: 83.1, cz: 2.8, cz_sum: 21.2}
  budgets:
    step_settling_ns: 40
    linear_settling_ns: 25
    settling_residue_mv: 3
    carry_decision_ns: 5
    reset_residue_mv: 1
    offset_3sigma_mv: 8    # input pair and loads
    open_loop_gain_db: 60
    phase_margin_reset_deg: 45
    phase_margin_evaluation_deg: 60
