Design review
=============

The first plan of the adder digit was reviewed before any design work, a second reading of the plan and the specification added three more cases, a third review of the summing amplifier's work added R11 to R15, a review at the crossings of the specification's ranges added R16, R19 and R22, the digit's assembly on its schematic took up R17 and R20, and its layout R18 and R21. Each finding is kept here with the case that fails, its severity, the fix (or the reason for none) and the test or run that covers it. A finding whose part is not built yet is marked open, and its item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C0 taken as the input device's Cgg. At tt and code (3, 3, +1) a pair that exchanges about 14 fF per volt was counted as 40 fF, which left the gain 10% low (36 mV at abs(S) = 3).
     - high
     - C0 is Cgb + Cgd + (1 - alpha) Cgs with alpha = gm/(gm + gmb), plus switch and wiring capacitance. The Ce equation keeps C0- on the inverting gate.
     - tests/test_equations.py (gamma of 700 fF against 25 fF, C0 from its parts, Ce solved with and without C0-). tests/test_summing_amp_compare.py: C0+ and C0- of the sized cell against an ngspice .ac with both gates driven together and the tail free (within 10%, -2.9% and +2.1% at commit 2a20276), gamma and the closed-loop gain against a .tran of the schematic (within 1.5% and 1%, +0.02% and +0.15%). tests/test_gmid.py: the tables' capacitances against an .ac of a device's terminal currents.
   * - R2
     - The planted Cf fault was undone by re-sizing or re-annotation, so level_error passed.
     - high
     - The trim is a committed input. CI only compares a fresh annotation with it, and the fault removes a Cf unit after sizing.
     - The fault tests/faults/cf_short_by_one_unit.patch takes a unit off Cf in the array's sized description after Ce is solved, and is caught by level_error/schematic (37.4 to 50.9 mV at the nine corners, ``signoff run`` at commit 83a88cb). The annotation is not written yet, so the part of the fix that compares it with the committed trim is open.
   * - R3
     - A 4-unit Cf spent the gain budget on the passive corners (+9.8 mV and -7.9 mV).
     - medium
     - Cf is 6 units, with its own 5 mV line for the passive corners. The pair is chosen for the least C0 that meets its other bars (17.9 fF), because C0 does not follow the capacitor corners.
     - The sa_step bench prints the error of both full-scale levels at every corner on the schematic, with the sized Ce and the capacitors at each corner (-4.7 mV to +3.5 mV at commit f5e3fa2, offset included, and -10.3 mV to +6.1 mV on the extracted cell at commit 0a031e2, where fg_minus carries more wiring than the description's estimate until the annotation trims Ce). On the digit's schematic the codes bench puts the worst full-scale error, less the zero code's, at -3.8 to +5.5 mV over the nine corners, and level_error at 5.39 mV (ss_hot, commit 83a88cb). The extracted item of level_error waits for the digit's layout.
   * - R4
     - A trip read from one ramp at ss_cold lagged outward by about 90 mV of Z.
     - high
     - The trip is static. Each evaluation holds one level, the carry is read at its end, and the level is bisected over reset and evaluation cycles within one ngspice run. The decision time is reported apart.
     - the cd_trip bench with rows cd_trip_high, cd_trip_low and their 3-sigma rows, cd_bisection_high and cd_bisection_low (last bracket within 1 mV at every corner), and cd_settle_high and cd_settle_low at ss_cold (the trip bisected with 600 ns evaluations lies within 1 mV of the one bisected with 60 ns evaluations)
   * - R5
     - A radix-2 digit can't be carry-free. (1, 0, +1) gives S = +2.
     - medium
     - The second weight vector is a radix-3 digit with trips at +/-1.5 levels and Ct/Cx = 3/22. A radix-2 description is refused.
     - tests/test_equations.py (all 75 radix-3 codes, radix 2 refused) and tests/cases/bad_radix2.yaml. Its schematic bench is open.
   * - R6
     - Before the carry lands, FG+ can sit 7 levels below Vref, where no pair keeps its tail in saturation at ss_cold.
     - medium
     - The tail must stay saturated over the after-carry range only. The starved interval belongs to the slewing line.
     - Row sa_headroom at ss_cold (common source 23.4 mV above the tail's VDSAT on the schematic at commit f5e3fa2, 22.7 mV on the extracted cell at commit 0a031e2), and row sa_settling at every corner for the codes (3, 3, +1) and (-3, -3, -1) with the carry 5 ns after the inputs. The digit's codes bench settles every code within 34.8 ns at ss_cold and 37.5 ns at ss_hot on the schematic (commit 83a88cb); its extracted item waits for the digit's layout.
   * - R7
     - The offset budget had no line for the mean from SW2's injection.
     - medium
     - A 4 mV line for the mean, with SW1 several times wider than SW2 until their injections cancel.
     - Row sa_offset at every corner (within +/-4 mV) and sa_offset_3sigma over 30 samples at tt (within +/-13 mV), on the extracted cell (worst +1.95 mV at ff_hot and -7.84 mV at commit 0a031e2). The digit's reset bench gives offset -1.25 to +0.17 mV over the nine corners and offset_3sigma -6.66 mV on the schematic (commit 83a88cb); the extracted items wait for the digit's layout.
   * - R8
     - .noise cannot see the sampled kT/C on the two gates.
     - stretch
     - The noise bench adds the sampled noise of both gates to the .noise result.
     - open (summing amplifier)
   * - R9
     - Touching MIM units of one net pass as parallel devices, so a spacing cut that makes them touch is caught by nothing.
     - medium
     - The fault draws two units of different nets 0.5 um apart.
     - The fault tests/faults/mim_spacing_cut.patch pushes a dummy of the summing array to 0.5 um from a unit of y, and the planted copy fails capm.2a and capm.11 in both DRC decks (``make test`` at commit 77992ea). Once the digit was declared without a layout, signoff counted the entry that names drc:summing_array (caught by summing_array/capm.2a, ``signoff run`` at commit 83a88cb), and the stand-in entry that judged the drc run's own output was removed.
   * - R10
     - kT/C table at 297 K, a false carry pulse at ss_cold, the area of about 190 units, and the CI time of fault builds.
     - low
     - 1% tolerance on the kT/C table. The forcing gates release two stages after the threshold step. Fault builds re-run only the stage they touch.
     - kT/C: tests/test_equations.py. False pulse: rows cd_zero_pulse_a and cd_zero_pulse_b at every corner, ss_cold included, for Z = 0 after a reset from Z = +6 only, and on the digit's schematic every code with Z = 0 of the codes bench within the level_error row at every corner (commit 83a88cb). At Z = +1 carry_out_a still rises past 0.18 V during the evaluation at ss_cold and ss_m40c_1v80_low, so the carry lines are valid only at the end of the evaluation (carry detector guide, section Results). Area: the summing array has 90 cells of 25.78 um2 with its ring, and the sizing report gives the digit's capacitor area as 4,935 um2 against the 5,000 um2 line (``karsum size`` at commit 77992ea); the area row of the digit is open. CI time: the closing note of each landing.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Inputs allowed to return to Vref at any time in reset. A return 30 ns into reset leaves FG+ about 65 mV off. The detector shows the same fault: on its extracted netlist at ss_cold, inputs returned 30 ns into reset after a full-scale code move the high trip by -53 mV, and the low trip leaves its bracket above Z = -1 (``signoff sim signoff/sd4_digit.toml cd_trip --corner ss_cold --samples 0 --at treturn=30n`` at commit b961f79).
     - high
     - The description gives the latest return, timing.input_return_ns (5 ns after reset rises). The detector's inverter width is sized to settle its gate from the largest kick (6 levels) in the 35 ns that remain, and its bench returns the inputs exactly then, after an evaluation at Z = -6 or +6.
     - carry detector: the cd_trip bench (each trip is read in the cycle after a full-scale code). Summing amplifier: rows sa_reset_fg_plus and sa_reset_cf at every corner on the extracted cell, the inputs back exactly 5 ns after reset rises.
   * - 2
     - No load was given for sum or the carry outputs, so settling could be signed off unloaded.
     - medium
     - The description gives the maximum loads: 0.4 pF on sum, and on each carry line one upper-digit unit, on each inverted line four summing-gate units, each plus 10 fF of wiring. The detector is sized for them at the high capacitor corner.
     - carry detector: the cd_trip bench connects those loads (kit MIM units and the wiring). Summing amplifier: every bench loads sum with 0.4 pF, and row sa_pm_reset shows the reset loop's margin at that load at every corner on the extracted cell.
   * - 3
     - The noise row counts only the switch's kT/C on FG-, not the op-amp noise that reset freezes there (about 0.27 mV more at the output, 0.54 mV in all at 27 C).
     - stretch
     - The noise bench must take the sampled noise from a second .noise run with the reset switches closed at each corner, refer the charge on both gates to the output and add it in squares.
     - open (summing amplifier). The noise bench is not built, and the review's own estimate, 0.54 mV rms at 27 C, already misses the stretch row's 0.5 mV.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The reset settling bar watched only the gates. In reset the loop holds fg_minus on fg_plus, so the 230 mV left on Cf after S = +3 drains through SW2 alone, and a 0.42 um nfet_01v8 SW2 at ss_cold left 119 mV on Cf while fg_minus moved 0.12 mV.
     - high
     - The bar judges sum - fg_minus as well as fg_plus - vref. Both switches are low-threshold transmission gates sized to settle their own kick within half the reset left after the inputs return, and SW1 is SW2 times the injection ratio.
     - Rows sa_reset_cf and sa_reset_fg_plus at every corner (worst -0.031 mV and -0.002 mV on the schematic at commit f5e3fa2, -0.514 mV and -0.015 mV on the extracted cell at commit 0a031e2)
   * - R12
     - A shield check that exempts only arrays and gates fails on every switch's diffusion on a floating gate, and one that counts the substrate as vss passes a shield with a hole.
     - high
     - Device terminals on a floating net are exempt as gates are, and routes are judged against drawn vss shapes.
     - The shield check (karsum/layout_check.py, ``make checks``) on the summing amplifier and the carry detector. tests/test_layout_check.py fails it on copies of both built layouts with a hole under a floating-gate route and a hole under a route beside a reset switch, and on drawn test layouts with holes just past and just inside the 0.2 um terminal margin.
   * - R13
     - SW2 and Cf put (1 + s R2 Cf)/(1 + s R2 (Cf + Ce + C0-)) into the reset loop, and R2 Cf moves more than ten times across the corners, so the pair can't be kept away from the crossover.
     - medium
     - The sizing predicts the reset margin with this pair at every corner in its small-signal model, and Rz puts the compensation zero on the output pole.
     - Row sa_pm_reset at every corner (worst 55.6 degrees at ff_hot against 45 on the schematic at commit f5e3fa2, 47.6 degrees on the extracted cell at commit 0a031e2), the comparison of the predicted margin with the bench at tt in tests/test_summing_amp_benches.py (57.3 against 60.5 degrees at commit 2a20276), and the same bench's evaluation margin checked against a second probe at the sum port
   * - R14
     - No bar showed the tail in saturation at ss_cold with the gates 135 mV below vref, and tables swept with the source grounded overstate the pair's headroom and C0.
     - medium
     - The gm/ID tables carry a source-to-bulk axis, the pair's operating point is solved at its own source voltage, and a row holds the common source at or above the tail's VDSAT at ss_cold. The table's capacitances come from an ac analysis of the gate current.
     - Row sa_headroom at ss_cold, tests/test_gmid.py (looked-up points against fresh .op and .ac runs), and the C0 comparison in tests/test_summing_amp_compare.py
   * - R15
     - A guard ring that must enclose the two input devices and nothing else rejects the pair's own dummy fingers.
     - medium
     - The ring encloses the pair and its dummies, and the negative test's extra device is a real one such as the tail.
     - The guard-ring check (karsum/layout_check.py, ``make checks``) on the summing amplifier, whose ring holds 8 input and 2 dummy fingers. tests/test_layout_check.py fails it on copies of the built layout with a gap cut into the ring, the ring tied to vref, and the ring bridged to the tail's ring, and on drawn test layouts with a resistor body or a MIM plate inside the ring.

Review at the crossings
-----------------------

The extracted summing amplifier was run once at the four crossings of the specification's ranges, and at skewed transistor corners outside them, before the crossings became corners of the configuration. R16 and R22 come from those runs, and R19 from a reading of the loop model's comparison with the bench. The figures after each fix come from ``signoff run signoff/sd4_digit.toml`` at commit 4f1d04f, on the cell extracted with capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The reset loop lost its margin where slow transistors meet low passives. After extraction, ss at -40 C, 1.8 V, low passives gave 37.8 degrees and ss at 125 C, 1.71 V, low passives 36.9 degrees against 45, and the second also left -3.13 mV on Cf after a reset and an offset of +9.61 mV. The sizing's loop model moved the passives with the process, so it never saw Cc and the poly Rz at their low corner beside slow devices, and it left out the wiring of the op-amp's internal nodes.
     - high
     - The four crossings are corners of signoff/sd4_digit.toml. The loop model takes the transistors and the passives at each corner's own setting and the extracted wiring of d1, o1, sum and the Cc-Rz node. Rz puts the zero on or below the output pole at every corner, Cc grows from its settling value until the model's least reset margin over the nine corners is 8 degrees above 45, and the switches settle in a third of the reset rather than a half, which keeps SW2's pole-zero pair further from the crossover.
     - Every ``sa_`` row at nine corners. Worst sa_pm_reset 50.8 degrees at ss_125c_1v71_low, sa_reset_cf +0.096 mV at ss_hot, sa_offset -2.08 mV at ff_cold, sa_settling 34.5 ns at ss_hot. With wire resistance as well (``signoff sim`` of the four amplifier benches with ``-D parasitics=rc`` at the nine corners, same commit) the reset margin is 49.6 degrees at ss_125c_1v71_low. The loop model's comparison with the bench in tests/test_summing_amp_loop_model.py.
   * - R19
     - At the two slow, low-passive crossings the schematic and extracted reset margins differed by 8.8 and 8.3 degrees, so one model value within 5 degrees of both would have to fall in a window 1.2 to 1.7 degrees wide.
     - medium
     - The model without wiring is compared with the schematic bench, and the model with the description's wiring estimates with the extracted bench, each at the corner where that netlist's bench margin is least.
     - tests/test_summing_amp_loop_model.py, which runs the loop bench at all nine corners on both netlists and holds each comparison within 5 degrees (at commit 4f1d04f both least margins fall at ss_125c_1v71_low: schematic bench 59.0 degrees and model 58.2, extracted bench 50.9 degrees and model 54.0).
   * - R22
     - With sum near the S = +3 level the extracted amplifier gave 56.1 dB at sf 27 C, 56.9 dB at fs 125 C 1.71 V with high passives and 49.8 dB at sf -40 C with low passives, against the 60 dB row, which kept 1 dB at ff_cold. M6 was sized to the loads' VSG alone, with no bar on its saturation at the top of the swing.
     - medium
     - M6 takes the fewest fingers that leave 0.28 V of source-drain voltage above VDSAT with sum 3 levels above vref at 1.71 V at every table corner (20 um, twice the former width), and the loads take the width whose VSG meets M6's, so that the first stage still rests balanced. The open-loop bench now places its gate levels at each corner's own vdd/2 and vdd/15.
     - Row sa_gain_high at nine corners, worst 66.8 dB at ff_125c_1v71_high. The skewed corners run once with ``signoff sim signoff/skewed.toml sa_open_loop`` give 66.1 dB at sf 27 C, 69.7 dB at fs 27 C, 64.3 dB at sf -40 C with low passives and 68.5 dB at fs 125 C 1.71 V with high passives.

Review of the digit's assembly
------------------------------

The digit was assembled from its three cells and measured on its schematic before it was drawn. R17 and R20 are the findings of the plan that this step had to settle. The figures come from ``signoff run signoff/sd4_digit.toml`` at commit 83a88cb.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - With no layout, the extracted item of level_error fails in the clean run, and signoff counts a fault only where a passing item turns to failing. Entries with fails = "spec:level_error" are never counted, although Cf at 5 units moves sum by +46 mV at S = +3.
     - high
     - The digit's cell is declared with layout = "", so that signoff judges each row's schematic item and fails the extracted one. Both digit faults name level_error/schematic until the digit is drawn, and move to the extracted item in the change that takes the row off the open list.
     - The faults check of ``signoff run``: cf_short_by_one_unit caught by level_error/schematic at 37.4 to 50.9 mV and x_swapped_with_carry_in at 897 to 955 mV, both counted. While the digit's layout was only missing, an entry naming level_error/schematic ran none of the schematic's items and was not counted, which is why the cell declares its missing layout. Since the digit is drawn (commit 46c20f7), both entries name the extracted item level_error and are counted there, as section Review of the digit's layout gives.
   * - R20
     - The codes bench may run up to 28 times in one CI with no step owning the budget. At up to 1.1 ms per step of the whole digit and 0.02 ns steps over 14.7 us, one run could take 13 minutes.
     - medium
     - The codes run was timed at tt and ss_cold before the faults were added. Its largest step is 0.1 ns, which agreed with 0.02 ns within 0.25 mV and 0.35 ns on the same codes. One run takes 46 s at both corners, under the 4 minutes past which each fault would have had a project row at tt alone, so the faults judge the specification's row at all nine corners, and the comparison with the sizing runs the whole sequence.
     - The run times recorded in doc/sd4_digit.rst and in the closing note: in the full sign-off run the spec stage took 355 s and the faults stage 463 s of 13.6 minutes, and the whole CI on a clean clone took 20.5 minutes at commit 8f99ffe. The runs on the extracted digit are recorded with R18 and R21 below.

Review of the digit's layout
----------------------------

The digit was drawn from its three signed-off cells (layout/sd4_digit.py), and the sizing was solved again from the annotation of its extracted floating-gate wiring. R18 and R21 are the findings of the plan that this step had to settle, and R20 is covered again with the extracted digit's run times. The figures come from ``signoff run signoff/sd4_digit.toml`` at commit 46c20f7 and from ``signoff run signoff/sd4_digit.toml --only faults`` at commit b98a364, on the digit extracted with capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - A digit fault whose build re-runs only the patched cell leaves the digit's GDS stale. cf_short_by_one_unit would rebuild summing_array.gds with 5 Cf units while sd4_digit.gds, placed from the cells' GDS files, still held 6, so the extracted digit kept its gain and the row passed, or LVS voided the run.
     - medium
     - Both digit faults build with ``make netlist build/gds/sd4_digit.gds``, which re-runs the sizing, the patched array's placement and then the digit's placement, and waits on no LVS match. The array's generator had to learn to draw the short Cf first: with Ce at 7 units the fault leaves 12 units on fg_minus in a 14-cell block, and the generator now pads the two smallest odd groups, leaves their cells nearest the centre free and shorts them to fg_minus, so that every row keeps within its 5 bottom-plate lines.
     - The faults check: cf_short_by_one_unit is caught by the extracted item level_error at 43.1 to 66.1 mV and x_swapped_with_carry_in at 900 to 958 mV, over the nine corners, against 24 mV. In the faulted copy the digit's LVS matches (5 Cf units and 2 units shorted to fg_minus, which netgen drops), so the catch is the row's, not a void run.
   * - R21
     - The digit's [[cell]] had no parasitics entry, so ``-D parasitics=rc`` would have extracted resistance in the three cells only, while the binding rows are judged on the digit's extraction.
     - medium
     - The digit's cell takes parasitics = "$parasitics" like the others (done with the digit's schematic, commit 6e9aeed), and its codes bench has a time-out of 240 minutes, since one codes run with resistance does not end within signoff's default 30 minutes.
     - With ``-D parasitics=rc`` the pex item of report.json shows the digit's extraction with 9,137 resistors (``signoff run signoff/sd4_digit.toml -D parasitics=rc --only pex`` at commit db9559b) (``signoff sim signoff/sd4_digit.toml codes trip reset --corner tt,ss_cold --samples 0 -D parasitics=rc -j 6`` at commit b98a364). One codes run took 54.4 minutes at tt and 58.3 at ss_cold, a trip run 26 to 28 minutes, and every figure stayed within 0.8 mV, 0.2 ns or 0.5 uA of the run with capacitance only. The whole configuration with resistance would need about 2,600 core-minutes, so it was not run in full, and CI keeps extracting capacitance only (doc/sd4_digit.rst, section Wire resistance).
   * - R20
     - The codes bench may run up to 28 times in one CI, with no step owning the budget.
     - medium
     - Each codes run on the extracted digit was timed before the faults moved to it: 1.5 minutes at tt and at ss_cold with capacitance only. That is under the 4 minutes past which each fault would fail a project row at tt alone, so both faults judge the specification's row at all nine corners, and nothing was dropped.
     - The whole CI on a clean clone at commit db9559b, eight cores, empty HOME: 31.5 minutes, with pytest 8.4 minutes, the spec stage 512 s and the faults stage 858 s, every corner, sample and code kept.
