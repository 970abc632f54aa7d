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
     - digit values as levels, at vref during reset. Each carries 35 units, 609 fF at tt (15 in the summing array and 10 in each detector, by the sizing reports of ``karsum size`` at commit 0f4fb4b), and must be driven from a source of at most 1 kOhm. Every measured figure in this guide comes from benches that drive x and y from ideal sources. Through 10 kOhm the carry is misread at ss, -40 C and 1.71 V with high passives (carry detector guide, section Timing).
   * - carry_in_a, carry_in_b
     - in
     - carry from the lower digit, binary, the zero code (0, 1) during reset
   * - carry_out_a, carry_out_b
     - out
     - carry to the upper digit, binary, forced to (0, 1) during reset. Valid only at the end of the evaluation, so read them as sum is read, 1 ns before reset rises. At Z = +1 carry_out_a pulses high during the evaluation, past 0.18 V at ss_cold and ss_m40c_1v80_low in the carry detector's trip bench (carry detector guide, section Results) and past mid-rail in the digit's codes sequence at ss, -40 C and 1.71 V with high passives (the digit extracted at commit 0f4fb4b).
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

Layout
------

.. figure:: images/sd4_digit_floorplan.png
   :width: 100%

   The digit as drawn, from build/gds/sd4_digit.gds at commit 46c20f7 (``make doc/images/sd4_digit_floorplan.png``, which runs layout/floorplan_image.py). Each cell is outlined and named, and only the digit's own labels are shown.

layout/sd4_digit.py places the three signed-off cells as they are built and wires them in the digit's own top cell. The amplifier sits at the lower left, the summing array to its right, and the carry detector over both. Each port is labelled on metal in the top cell, and the labels inside the cells are removed from the copies, so that a cell's own port names no net of the digit. The script also writes the floorplan report (doc/reports/sd4_digit_floorplan.md), which signoff compares with a fresh one.

.. list-table::
   :header-rows: 1
   :widths: 24 22 22 32

   * - Cell
     - Origin (um)
     - Size (um)
     - Notes
   * - summing_amp
     - (0, 2.40)
     - 121.42 x 33.93
     - reset is lifted to the top channel's outer row, so that the digit reaches it from above
   * - summing_array
     - (123.42, 2.40)
     - 64.00 x 45.39
     - the trim hangs beside fg_minus's exit, which runs on down to the lower edge
   * - carry_detector
     - (0, 49.78)
     - 153.78 x 20.80
     - raised 1.2 um past the fg_plus shield, the kit's spacing of a capacitor's plates to other met3

fg_plus leaves the array over its top edge and fg_minus under its lower edge, because the array's top-plate spines run to opposite sides. Both routes are met4, 0.4 um wide, over a vss shield of met3 1.6 um wide, and each reaches its gate track in the amplifier's gate channel through the amplifier's own edge: fg_plus from above, over the p row, and fg_minus from below, inside the keep-out that the amplifier leaves free of met3 trunks around its floating-gate wiring. The two routes are about 110 um each, so they load the two gates alike. Every other line crosses them on met1 or met2, under the shield. The fg_plus shield is tied by via2 to the array's vss plate along its top edge, the fg_minus shield to the amplifier's vss trunk and to the array's vss plate under the exit, and the detector's vss drops onto the fg_plus shield. The shield check (``python3 -m karsum.layout_check shield build/gds/sd4_digit.gds --floating fg_plus fg_minus``, run by ``make checks``) finds every piece of both routes over vss.

The channel between the amplifier and the detector carries one met2 track each for vdd, reset, vref, carry_out_a_n and carry_out_b_n. The amplifier's lead-outs rise on met3 and turn onto met1 above its edge, the detector's drop on met3 from its lower edge, and the array's riser columns are extended up into the channel. x and y leave the detector at its right end and reach their risers over the array's top edge. sum runs on met2 from the amplifier's sum trunk to the array's sum riser, so it reaches Cf inside the array.

Area
~~~~

The bounding box is 187.42 x 70.58 um, 13,228 um2, against the specification's 15,000 um2 (row area, at commit 46c20f7). The three cells fill 77.3% of it. The detector is long and thin, so the strip to the right of it, over the array, holds only x, y and the high run of fg_plus.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Line of the area budget
     - Allocated (um2)
     - Drawn (um2)
     - Note
   * - capacitor arrays
     - 5,000
     - 4,634
     - the summing array's 91 plates with their dummy ring and the detector's two arrays of 45, 25.6 um2 a unit
   * - transistors and routing
     - 6,000
     - 8,594
     - the rest of the box, with the amplifier's Cc
   * - margin
     - 4,000
     - 1,772
     - 
   * - total
     - 15,000
     - 13,228
     - 

The arrays' areas are the bounding boxes of their plates, measured on build/gds/sd4_digit.gds at commit 46c20f7. Transistors and routing take 2,594 um2 more than their line. The amplifier's bias row is 121 um long, and the channel and the strip beside the detector are about 2,900 um2 between them, so the margin is 1,772 um2 instead of 4,000 um2.

Annotation
~~~~~~~~~~

The sizing first took the description's estimates of the floating gates' wiring (5 fF on fg_plus, 3 fF on fg_minus). ``make annotation`` extracts the digit (``signoff extract signoff/sd4_digit.toml sd4_digit``) and runs ``python3 -m karsum annotate``, which sums the extraction's wiring capacitance on each gate and writes designs/sd4_digit.annotation.yaml. The description names that file (amplifier.annotation), and the sizing reads it in place of the estimates:

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Part
     - fF
     - Where the sizing puts it
   * - fg_plus to every net but the inputs (vss, substrate, fg_minus, vref and the amplifier's inner nets)
     - 50.03
     - C0+
   * - fg_plus to the six inputs
     - 47.92
     - sum(Cin), because it moves with them
   * - fg_minus to every net but sum (vss, substrate, vref, fg_plus and the amplifier's inner nets)
     - 51.21
     - C0-
   * - fg_minus to sum
     - 8.64
     - Cf

Solved with these, Ce is 7 units and a 3.38 x 3.38 um trim (24.92 fF) in place of 8 units and a 3.25 um trim, and gamma falls from 0.962 to 0.911. Ce at 7 units gives fg_minus 13 units in the array, so the array's generator leaves one middle cell free, at the centre of the fg_minus columns, and shorts its plates to fg_minus, since no vss reaches it there. The annotation was repeated on each redraw until the trim stopped moving: its side went 3.25, 3.45, 3.49, 3.48, 3.49 um with the free cell at the top of a column, and 3.37, 3.38, 3.38 um with it at the centre. The figures in the table are those of the committed file.

CI recomputes the annotation from a fresh extraction and compares it with the committed file (``python3 -m karsum annotate --check designs/sd4_digit.annotation.yaml build/extracted/sd4_digit.spice``, in tests/test_annotate.py). It fails when any of the four figures moves by more than one grid step of the trim, 0.141 fF at 3.38 um, so a layout change without a new annotation fails CI. Run ``make annotation`` and ``make views`` after any change to the digit's layout, and commit both.

Abstract
~~~~~~~~

``make`` writes build/lef/sd4_digit.lef with Magic (layout/lef.tcl) from the built GDS: a CLASS BLOCK macro whose pins are the twelve ports in the netlist's order, each on the whole metal of its net, with every other metal under OBS. ``make views`` copies it to lef/sd4_digit.lef, and signoff checks it and compares it with a fresh one.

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

signoff judges every binding row on the digit's own extraction (capacitance only, as in CI), at the nine corners (the specification's five and the four crossings of its ranges, given in doc/summing_amp.rst) and over 30 mismatch samples at tt. Every row holds. The worst figures of ``signoff run signoff/sd4_digit.toml`` at commit 46c20f7 are in the table, beside those of the schematic at commit 83a88cb, before the digit was drawn.

.. list-table::
   :header-rows: 1
   :widths: 18 12 18 32 20

   * - Row
     - Limit
     - Worst, extracted
     - Corner and code
     - Worst, schematic
   * - level_error
     - 24 mV
     - 18.28 mV
     - ss_hot, (-1, 3, -1), sum high; 11.51 mV at tt
     - 5.39 mV (ss_hot)
   * - settling
     - 50 ns
     - 40.93 ns
     - ss_hot, (3, -1, -1); 33.27 ns at tt
     - 37.46 ns (ss_hot)
   * - supply_current
     - 200 uA
     - 136.3 uA
     - ff_hot; 101.8 uA at tt
     - 129.8 uA (ff_hot)
   * - offset
     - +/-15 mV
     - +2.59 mV
     - ss_125c_1v71_low; +0.18 mV at tt
     - -1.25 mV (ff_cold)
   * - offset_3sigma
     - +/-15 mV
     - +7.10 mV
     - tt, mean + 3 sigma (mean - 3 sigma is -6.75 mV)
     - -6.66 mV
   * - trip_high
     - +/-36 mV
     - -8.20 mV
     - ff_hot; -4.92 mV at tt
     - -4.45 mV (ff_hot)
   * - trip_high_3sigma
     - +/-36 mV
     - -7.75 mV
     - tt (-1.44 mV on the other side)
     - -3.91 mV
   * - trip_low
     - +/-36 mV
     - -5.39 mV
     - ff_hot; -2.58 mV at tt
     - -2.89 mV (ff_125c_1v71_high)
   * - trip_low_3sigma
     - +/-36 mV
     - -4.06 mV
     - tt (-0.85 mV on the other side)
     - +1.63 mV
   * - area
     - 15,000 um2
     - 13,228 um2
     - bounding box of the digit
     - 

The level error grew from 5.4 mV to 18.3 mV with the drawn wiring. Most of it is gain error at abs(S) = 3, which is largest at the corners with high passives (18.5 mV at ss_hot and 18.0 mV at ff_125c_1v71_high) and smallest at those with low passives (6.8 mV at ss_m40c_1v80_low). The annotation puts about 50 fF of wiring on each gate, which does not move with the kit's capacitor corners while every unit does, so the passive corners now move the gain about three times as much as on the schematic. At tt the gain error is still 12.0 mV although the extracted gamma and capacitor ratio match the sizing within 0.01% and 0.004 (tests/test_layout_gain.py), so a part of it that the capacitor model does not hold remains to be found.

The slowest codes are those at Z = +2 or -1, the detectors' smallest overdrive, when the carry in pulls S to -3. Sum first heads the wrong way and turns when the carry lands. The detector alone decides within 1.94 ns (high) and 2.98 ns (low) at its worst corners after an ideal 0.2 ns input step, rows cd_decision_high and cd_decision_low of the same run. The trip figures step in 0.47 mV, the width of the last bisection bracket.

At the crossings
~~~~~~~~~~~~~~~~

The four crossings of the specification's ranges are corners of the configuration, so every row of the extracted digit runs there (same run, commit 46c20f7). None of them holds a row's worst figure except the offset, +2.59 mV at the slow, hot crossing at 1.71 V.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Row
     - ss_m40c_1v80_low
     - ss_125c_1v71_low
     - ff_125c_1v71_high
     - ff_m40c_1v80_high
   * - level_error (mV)
     - 13.37
     - 13.96
     - 17.53
     - 16.11
   * - settling (ns)
     - 29.01
     - 33.17
     - 40.35
     - 35.58
   * - supply_current (uA)
     - 89.8
     - 109.0
     - 121.3
     - 94.0
   * - offset (mV)
     - -0.01
     - +2.59
     - +1.04
     - +0.28
   * - trip_high (mV)
     - -5.39
     - -7.79
     - -7.35
     - -3.52
   * - trip_low (mV)
     - -2.11
     - -4.23
     - -5.12
     - -2.11

Budget
------

The architecture splits each row's limit into lines. The codes bench prints three of them for the level error: the zero code's sum (zero_code_mv), the worst error at abs(S) = 3 less the zero code's (gain_error_mv), and the largest movement of sum over the last 10 ns before a sample (drift_mv). The drift is not the residue itself. For a tail that settles with one time constant of about 7 ns, as the worst codes do at tt, the part still to come after the sample is about a third of it. The schematic's figures come from ``signoff sim signoff/sd4_digit.toml codes --schematic --corner`` with all nine corners at commit 6e9aeed, and the extracted digit's from ``signoff run signoff/sd4_digit.toml`` at commit 46c20f7. A line that no bench isolates is marked as such.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Row and line
     - Allocation
     - Measured on the schematic
     - Measured on the extraction
   * - level error
     - 24 mV
     - 5.39 mV (ss_hot)
     - 18.28 mV (ss_hot)
   * - gain error at abs(S) = 3
     - 6 mV, and 5 mV for the passive corners against fixed C0
     - +5.51 mV (ss_hot, S = -3), -1.16 mV at tt. The sizing predicts -1.4 mV at tt on the schematic (karsum/sd4_digit.py, as tests/test_sd4_digit_compare.py calls it, at commit 6e9aeed). The corners' spread of -3.8 to +5.5 mV holds both lines and the drift below.
     - +6.8 to +18.5 mV (ss_hot), +12.0 mV at tt, over both lines together, which the row's margin and the unused offset line absorb
   * - offset and charge injection
     - 7 mV
     - zero code -0.67 to -1.33 mV, reset bench -1.25 to +0.17 mV
     - zero code -0.88 to +0.12 mV, reset bench -0.38 to +2.59 mV
   * - settling residue
     - 3 mV
     - drift at most -3.02 mV (ff_125c_1v71_high, -3.00 mV at ss_hot, -0.65 mV at tt)
     - drift at most -4.62 mV (ss_hot, -4.45 mV at ff_125c_1v71_high, -1.08 mV at tt)
   * - carry line levels
     - 1 mV
     - not isolated
     - not isolated
   * - settling
     - 50 ns
     - 37.46 ns (ss_hot)
     - 40.93 ns (ss_hot)
   * - carry decision
     - 5 ns
     - 1.94 ns high and 2.98 ns low, on the carry detector alone after an ideal 0.2 ns input step (rows cd_decision_high and cd_decision_low)
     - the same, 1.94 ns (ss_cold) and 2.98 ns (ss_125c_1v71_low)
   * - slewing, clip recovery and linear settling
     - 15 ns and 25 ns
     - not isolated
     - not isolated
   * - supply current
     - 200 uA
     - 129.8 uA (ff_hot)
     - 136.3 uA (ff_hot)
   * - op-amp
     - 80 uA
     - 72.0 uA (row sa_supply, ff_hot, the amplifier alone)
     - 72.1 uA (row sa_supply, ff_hot)
   * - offset, 3 sigma
     - 15 mV
     - -6.66 mV (tt, 30 samples)
     - +7.10 mV (tt, 30 samples)
   * - carry trip error, 3 sigma
     - 36 mV at Z
     - -3.91 mV high, +1.63 mV low (tt, 30 samples)
     - -7.75 mV high, -4.06 mV low (tt, 30 samples)
   * - area
     - 15,000 um2
     - 
     - 13,228 um2, with its lines in section Area

The extraction overruns two lines of the level error: the gain error, 18.5 mV against 11 mV for its two lines at ss_hot, and the drift, 4.6 mV against 3 mV. The row itself holds with 5.7 mV to spare.

Energy
------

One addition takes vdd x supply current x period. With the supply currents and settling times of the extracted digit (``signoff run signoff/sd4_digit.toml`` at commit 46c20f7), at tt that is 1.8 V x 101.8 uA x 100 ns = 18.3 pJ, and at the worst corner, ff_hot, 24.5 pJ. On the schematic (commit 83a88cb) it was 17.4 pJ at tt. The op-amp paper reports 1.7 ns at 1.7 mW for its digit in a 0.8 um process (section III), a power-delay product of 2.9 pJ. This digit draws 183 uW at tt and settles in 33.3 ns, 6.1 pJ on the same measure, because its bias currents flow for the whole period and its 100 ns clock leaves the settling room that the corners need.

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
     - Cf of 5 units after the sizing, with Ce as solved for 6, in the schematic and the layout
     - level_error, 43.1 to 66.1 mV over the nine corners on the extracted digit
   * - x_swapped_with_carry_in
     - X's 15 units on the carry_in_a port and the carry-in's unit on the x port, in the schematic and the layout
     - level_error, 900 to 958 mV

Both patches change the summing array's sized description, which feeds both its schematic and its placement script. Each fault's build is ``make netlist build/gds/sd4_digit.gds``, which re-runs the sizing, the patched array's placement and then the digit's placement, so that the digit's GDS holds the planted array (design review, finding R18). Neither build waits on an LVS match, but in both faulted copies the digit still matches its schematic, so the level error is the row's catch and not a void run. With Cf at 5 units fg_minus holds 12 units in the 14 cells of its columns, and the array's generator leaves two cells free and shorts them to fg_minus. The figures are from ``signoff run signoff/sd4_digit.toml --only faults`` at commit b98a364.

Run time
--------

One codes run on the extracted digit, with capacitance only, took 1.5 minutes at tt and 1.5 minutes at ss_cold, two single-core runs side by side (``signoff sim signoff/sd4_digit.toml codes --corner tt --samples 0`` and the same at ss_cold, at commit 0f94c0e, the first drawing of the digit). In ``signoff run signoff/sd4_digit.toml`` at commit 46c20f7 on eight cores, the spec stage took 602 s and the faults stage 880 s. The spec stage runs the codes bench at nine corners, and the reset and trip benches at nine corners and over 30 samples, all on the extraction. Each of the two digit faults rebuilds the digit and runs the codes bench at nine corners again. The whole CI, .ci/run on a clean clone of main with an empty HOME on eight cores at commit db9559b, took 31.5 minutes: pytest 8.4 minutes, the spec stage 512 s and the faults stage 858 s of ``make test``'s 31 minutes. It ended with SIGNOFF PASS.

Wire resistance
~~~~~~~~~~~~~~~

The digit's cell takes parasitics = "$parasitics" like the three cells, so ``-D parasitics=rc`` extracts wire resistance in the digit too: the pex item of report.json then names its wiring with resistance (1159 fF and 9137 resistors of wiring in ``signoff run signoff/sd4_digit.toml -D parasitics=rc --only pex`` at commit db9559b). The digit's benches were run with resistance at tt and ss_cold, six single-core runs side by side (``signoff sim signoff/sd4_digit.toml codes trip reset --corner tt,ss_cold --samples 0 -D parasitics=rc -j 6``, commit b98a364, whose layout is the one signed off). One codes run took 54.4 minutes at tt and 58.3 minutes at ss_cold, which is why the codes bench's time-out is raised to 240 minutes. A trip run took 25.8 and 27.7 minutes, a reset run 1.6 minutes. Every figure moves by less than 0.8 mV, 0.2 ns or 0.5 uA against the run with capacitance only (``signoff run signoff/sd4_digit.toml`` at commit 46c20f7):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - tt, C
     - tt, R and C
     - ss_cold, C
     - ss_cold, R and C
   * - level_error (mV)
     - 11.51
     - 12.27
     - 15.74
     - 15.85
   * - settling (ns)
     - 33.27
     - 33.33
     - 36.82
     - 37.00
   * - supply_current (uA)
     - 101.80
     - 101.34
     - 90.38
     - 90.21
   * - offset (mV)
     - +0.18
     - +0.52
     - +0.71
     - +0.86
   * - trip_high (mV)
     - -4.92
     - -4.45
     - -5.39
     - -5.39
   * - trip_low (mV)
     - -2.58
     - -2.11
     - -0.70
     - -0.23

The whole configuration with resistance was not run. At these times its spec stage alone needs about 1,600 core-minutes for the digit's benches (nine codes runs of about 55 minutes, nine trip runs and 30 trip samples of about 27 minutes each, and the reset runs), more than three hours on eight cores before the cells' benches, and the two faults add about 1,000 core-minutes of codes runs. A CI that extracts resistance and ends within 40 minutes would need about 65 cores, or a codes run about eight times as fast, so CI keeps extracting capacitance only.
