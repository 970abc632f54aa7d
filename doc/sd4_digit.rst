Adder digit
===========

sd4_digit is one digit of a radix-4 seven-valued signed-digit full adder ("Multiple-Input Neuron MOS Operational Amplifier for Voltage-Mode Multivalued Full Adders", section III). It adds two digits X and Y, each from -3 to +3, and the carry Ci-1 from the lower digit, and forms

    S = X + Y - 4 Ci + Ci-1

where the carry Ci to the upper digit is decided from Z = X + Y alone. A value k is carried as the voltage vref + k vdd/15, with vref = vdd/2, so a level is 120 mV at 1.8 V and 114 mV at 1.71 V. The carry travels on two binary lines, Ca = [Z >= 2] and Cb = [Z >= -1], with Ci = Ca + Cb - 1 and the zero carry coded as (0, 1).

The digit places one of each of the three signed-off cells and has no device of its own:

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Instance
     - Cell
     - Role
   * - xamp
     - summing_amp
     - two-stage op-amp with the floating-gate pair and both reset switches (doc/summing_amp.rst)
   * - xarray
     - summing_array
     - the six inputs onto fg_plus, Cf and Ce on fg_minus (doc/summing_array.rst)
   * - xdetector
     - carry_detector
     - the high and the low detector, which drive the carry lines out and the inverted lines into the array (doc/carry_detector.rst)

Inside the digit, fg_plus and fg_minus join the array to the amplifier, and carry_out_a_n and carry_out_b_n join the detector to its units on the summing gate. Each carry line is driven by the detector's own output stage. Its drivers were sized for the upper digit's carry-in unit with 10 fF of wiring on carry_out_a and carry_out_b, and for the digit's own four units with 10 fF on each inverted line, which is exactly what each line carries in the digit, so the sizing report (doc/reports/sd4_digit_sizing.md) places no buffer.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Port
     - Direction
     - Use
   * - x, y
     - in
     - digit values as levels, at vref during reset
   * - carry_in_a, carry_in_b
     - in
     - carry from the lower digit, binary, the zero code (0, 1) during reset
   * - carry_out_a, carry_out_b
     - out
     - carry to the upper digit, binary, forced to (0, 1) during reset
   * - sum
     - out
     - S as a level, for a load of up to 0.4 pF
   * - reset
     - in
     - high during the reset phase
   * - vref
     - in
     - vdd/2
   * - ibias
     - in
     - 10 uA into the digit
   * - vdd, vss
     - inout
     - 1.8 V (1.71 V at the low-supply corners) and ground

Build the views with ``make``. ``karsum size`` writes the sized description, the xschem schematic and symbol (views/sd4_digit.sym, compared with a fresh one by signoff) and the sizing report, and xschem writes build/netlist/sd4_digit.spice, which holds the digit and the subcircuits of its three cells.

Timing
------

The digit runs from one reset clock with a period of 100 ns, and each cell makes the clock phases it needs from it. Reset is high for the first 40 ns of a period. The inputs and the carry-in lines move 1 ns after reset falls, X and Y return to vref 5 ns after reset rises, and the carry-in lines return to (0, 1) as reset rises, which is when the lower digit's forcing gates act. Read sum 1 ns before reset rises.

Benches
-------

Three plain ngspice decks measure the digit. Each loads sum with 0.4 pF and each carry line with the upper digit's carry-in unit (one cap_mim_m3_1 of 2.8 um) and 10 fF of wiring, and draws the 10 uA into ibias from vdd, so that it counts in the supply current.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bench
     - Measures
   * - codes (benches/sd4_digit_codes.sp)
     - all 147 codes of (X, Y, Ci-1), one per period in one transient of 14.7 us. ``python3 -m karsum.codes`` reads the waveforms and prints level_error_mv (the worst abs(sum - (vref + S vdd/15)) at the sample), settling_ns (the worst time from the input edge until sum stays within 12 mV of its sampled value), supply_ua (the mean current from vdd over the whole sequence) and the worst code of each. It also prints the shares below and writes every code's figures to codes_per_code.csv in the run's folder.
   * - reset (benches/sd4_digit_reset.sp)
     - sum - vref at the code (0, 0, 0) 1 ns before reset rises, in the evaluation after a reset that follows (3, 3, +1)
   * - trip (benches/sd4_digit_trip.sp)
     - the static Z = X + Y at which carry_out_a and carry_out_b switch, less +1.5 and -1.5 levels, in mV at Z. Each evaluation holds one level, the carry is read at its end, and the level is bisected over eight evaluations within one ngspice run, from the far side (Z = -6 before the high trip, +6 before the low). The bisection is shared with the carry detector's own bench (benches/trip_bisection.inc).

The codes are listed in benches/sd4_digit_codes.csv, with X, Y, the carry-in lines, Ci-1, Z, the carry-out lines, Ci and S of each, its input edge and its sample time. benches/sd4_digit_codes_table.py writes the table and the bench's sources (benches/sd4_digit_codes.inc) from karsum's equations and the description's timing. X runs slowest and the carry in fastest, so the first code is (-3, -3, -1) and the last (3, 3, +1). tests/test_codes.py holds the table to S = X + Y - 4 Ci + Ci-1 with the carry worked out in the test, and the committed files to a fresh run of the generator.

To run a bench on the schematic while you design::

    signoff sim signoff/sd4_digit.toml codes --schematic --corner tt --samples 0

One codes run took 46 s at tt and 46 s at ss_cold, on one core each (``signoff sim`` as above, at commit 0e2aa64 with the bench's files not yet committed). The transient's largest step is 0.1 ns. Against a step of 0.02 ns on the same codes the sums agreed within 0.25 mV and the settling times within 0.35 ns, at a quarter of the run time. A whole sequence at 0.02 ns stopped with a time step too small at 7.7 us, so keep the 0.1 ns step.

Figures
-------

The digit has no layout yet, so signoff judges each binding row on its schematic, as the item ROW/schematic, and the extracted item fails and stands in signoff/pending. Every row holds on the schematic at the nine corners (the specification's five and the four crossings of its ranges, given in doc/summing_amp.rst) and over 30 mismatch samples at tt. The worst figures of ``signoff run signoff/sd4_digit.toml`` at commit 83a88cb:

.. list-table::
   :header-rows: 1
   :widths: 22 18 22 38

   * - Row
     - Limit
     - Worst on the schematic
     - Corner and code
   * - level_error
     - 24 mV
     - 5.39 mV
     - ss_hot, (1, -3, +1), sum low; 2.18 mV at tt
   * - settling
     - 50 ns
     - 37.46 ns
     - ss_hot, (-1, 3, -1); 30.17 ns at tt
   * - supply_current
     - 200 uA
     - 129.8 uA
     - ff_hot; 96.8 uA at tt
   * - offset
     - +/-15 mV
     - -1.25 mV
     - ff_cold; -0.54 mV at tt
   * - offset_3sigma
     - +/-15 mV
     - -6.66 mV
     - tt, mean - 3 sigma (mean + 3 sigma is +5.28 mV)
   * - trip_high
     - +/-36 mV
     - -4.45 mV
     - ff_hot; -1.17 mV at tt
   * - trip_high_3sigma
     - +/-36 mV
     - -3.91 mV
     - tt (+1.42 mV on the other side)
   * - trip_low
     - +/-36 mV
     - -2.89 mV
     - ff_125c_1v71_high; +0.23 mV at tt
   * - trip_low_3sigma
     - +/-36 mV
     - +1.63 mV
     - tt (-0.85 mV on the other side)

The slowest codes are those at Z = +2 or -1, the detectors' smallest overdrive, when the carry in pulls S to -3. Sum first heads the wrong way and turns when the carry lands. The detector alone decides within 1.94 ns (high) and 2.98 ns (low) at its worst corners, rows cd_decision_high and cd_decision_low of the same run. The trip figures step in 0.47 mV, the width of the last bisection bracket.

Budget
------

The architecture splits each row's limit into lines. The codes bench prints three of them for the level error: the zero code's sum (zero_code_mv), the worst error at abs(S) = 3 less the zero code's (gain_error_mv), and the largest movement of sum over the last 10 ns before a sample (drift_mv). The drift is not the residue itself. For a tail that settles with one time constant of about 7 ns, as the worst codes do at tt, the part still to come after the sample is about a third of it. The figures below come from ``signoff sim signoff/sd4_digit.toml codes --schematic --corner`` with all nine corners at commit 6e9aeed. A line that no bench isolates is marked as such.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Row and line
     - Allocation
     - Measured on the schematic
   * - level error
     - 24 mV
     - 5.39 mV (ss_hot)
   * - gain error at abs(S) = 3
     - 6 mV, and 5 mV for the passive corners against fixed C0
     - +5.51 mV (ss_hot, S = -3), -1.16 mV at tt. The sizing predicts -1.4 mV at tt on the schematic (karsum/sd4_digit.py, as tests/test_sd4_digit_compare.py calls it, at commit 6e9aeed). The corners' spread of -3.8 to +5.5 mV holds both lines and the drift below.
   * - offset and charge injection
     - 7 mV
     - zero code -0.67 to -1.33 mV, reset bench -1.25 to +0.17 mV
   * - settling residue
     - 3 mV
     - drift at most -3.02 mV (ff_125c_1v71_high, -3.00 mV at ss_hot, -0.65 mV at tt)
   * - carry line levels
     - 1 mV
     - not isolated
   * - settling
     - 50 ns
     - 37.46 ns (ss_hot)
   * - carry decision
     - 5 ns
     - 1.94 ns high and 2.98 ns low, on the carry detector alone (rows cd_decision_high and cd_decision_low)
   * - slewing, clip recovery and linear settling
     - 15 ns and 25 ns
     - not isolated
   * - supply current
     - 200 uA
     - 129.8 uA (ff_hot)
   * - op-amp
     - 80 uA
     - 72.0 uA (row sa_supply, ff_hot, the amplifier alone)
   * - offset, 3 sigma
     - 15 mV
     - -6.66 mV (tt, 30 samples)
   * - carry trip error, 3 sigma
     - 36 mV at Z
     - -3.91 mV high, +1.63 mV low (tt, 30 samples)

Energy
------

One addition takes vdd x supply current x period. With the supply currents and settling times of ``signoff run signoff/sd4_digit.toml`` at commit 83a88cb, at tt that is 1.8 V x 96.8 uA x 100 ns = 17.4 pJ, and at the worst corner, ff_hot, 23.4 pJ. The op-amp paper reports 1.7 ns at 1.7 mW for its digit in a 0.8 um process (section III), a power-delay product of 2.9 pJ. This digit draws 174 uW at tt and settles in 30 ns, 5.2 pJ on the same measure, because its bias currents flow for the whole period and its 100 ns clock leaves the settling room that the corners need.

Comparison with the sizing
--------------------------

karsum predicts sum for each code from the capacitor values, gamma, C0 and the op-amp's open-loop gain (karsum/sd4_digit.py). tests/test_sd4_digit_compare.py runs the codes bench on the schematic at tt and compares every code's sum, less the sum at (0, 0, 0), with the prediction less its own zero, within 3 mV. The prediction leaves out the description's wiring estimates, because the schematic has none. At commit 83a88cb the largest miss is -0.76 mV at (-3, -3, -1). A prediction with X and carry_in_a exchanged misses 133 codes, and one with Cf a unit short misses 110, by up to 45 mV, so both fail the test.

Planted faults
--------------

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Fault
     - Change
     - Caught by
   * - cf_short_by_one_unit
     - Cf of 5 units after the sizing, with Ce as solved for 6
     - level_error/schematic, 37.4 to 50.9 mV at the nine corners
   * - x_swapped_with_carry_in
     - X's 15 units on the carry_in_a port and the carry-in's unit on the x port
     - level_error/schematic, 897 to 955 mV

Both patches change the summing array's sized description, which feeds both its schematic and its placement script, and each fault's build re-runs ``make netlist``. signoff counts a fault only where a passing item fails, and the extracted item of level_error fails in the clean run while the digit has no layout, so both entries name the schematic item (design review, finding R17). The figures are from ``signoff run signoff/sd4_digit.toml`` at commit 83a88cb. The layout half of the Cf fault is not built. The summing array's generator finds no grid for 13 units on fg_minus other than one row of 53 cells, whose row needs 8 met2 lines where the generator has 5, so it stops with that message.

Run time
--------

In ``signoff run signoff/sd4_digit.toml`` at commit 83a88cb on eight cores, the spec stage took 355 s and the faults stage 463 s, of 13.6 minutes in all. The spec stage runs the codes bench at nine corners, and the reset and trip benches at nine corners and over 30 samples. Each of the two digit faults runs the codes bench at nine corners again. The whole CI, .ci/run on a clean clone with an empty HOME on eight cores at commit 8f99ffe, took 20.5 minutes. Of these, pytest took 7.2 minutes, the spec stage 352 s and the faults stage 424 s. The codes bench on the extracted digit, with or without wire resistance, is not timed yet, since the digit has no layout.
