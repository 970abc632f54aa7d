Design review
=============

The first plan of the adder digit was reviewed before any design work, and a second reading of the plan and the specification added three more cases. Each finding is kept here with the case that fails, its severity, the fix (or the reason for none) and the test or run that covers it. A finding whose part is not built yet is marked open, and its item stands in signoff/pending.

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
     - tests/test_equations.py (gamma of 700 fF against 25 fF, C0 from its parts, Ce solved with and without C0-). The ngspice .ac comparison of C0 is open.
   * - R2
     - The planted Cf fault was undone by re-sizing or re-annotation, so level_error passed.
     - high
     - The trim is a committed input. CI only compares a fresh annotation with it, and the fault removes a Cf unit after sizing.
     - open (summing amplifier)
   * - R3
     - A 4-unit Cf spent the gain budget on the passive corners (+9.8 mV and -7.9 mV).
     - medium
     - Cf is 6 units, with its own 5 mV line for the passive corners.
     - open (summing amplifier)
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
     - open (summing amplifier)
   * - R7
     - The offset budget had no line for the mean from SW2's injection.
     - medium
     - A 4 mV line for the mean, with SW1 several times wider than SW2 until their injections cancel.
     - open (summing amplifier)
   * - R8
     - .noise cannot see the sampled kT/C on the two gates.
     - stretch
     - The noise bench adds the sampled noise of both gates to the .noise result.
     - open (summing amplifier)
   * - R9
     - Touching MIM units of one net pass as parallel devices, so a spacing cut that makes them touch is caught by nothing.
     - medium
     - The fault draws two units of different nets 0.5 um apart.
     - open (digit layout)
   * - R10
     - kT/C table at 297 K, a false carry pulse at ss_cold, the area of about 190 units, and the CI time of fault builds.
     - low
     - 1% tolerance on the kT/C table. The forcing gates release two stages after the threshold step. Fault builds re-run only the stage they touch.
     - kT/C: tests/test_equations.py. False pulse: rows cd_zero_pulse_a and cd_zero_pulse_b at every corner, ss_cold included (the codes bench part is open). Area: open. CI time: the closing note of each landing.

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
     - carry detector: the cd_trip bench (each trip is read in the cycle after a full-scale code). Summing amplifier: open.
   * - 2
     - No load was given for sum or the carry outputs, so settling could be signed off unloaded.
     - medium
     - The description gives the maximum loads: 0.4 pF on sum, and on each carry line one upper-digit unit, on each inverted line four summing-gate units, each plus 10 fF of wiring. The detector is sized for them at the high capacitor corner.
     - carry detector: the cd_trip bench connects those loads (kit MIM units and the wiring). Summing amplifier: open.
   * - 3
     - The noise row counts only the switch's kT/C on FG-, not the op-amp noise that reset freezes there (about 0.27 mV more at the output, 0.54 mV in all at 27 C).
     - stretch
     - The noise bench must take the sampled noise from a second .noise run with the reset switches closed at each corner, refer the charge on both gates to the output and add it in squares.
     - open (summing amplifier)
