Carry detector
==============

The carry detector decides the digit's carry from Z = X + Y alone and codes it on two lines, carry_out_a = [Z >= 2] and carry_out_b = [Z >= -1]. The carry is then Ca + Cb - 1, and the zero carry is the code (0, 1). The high detector trips at Z = +1.5 levels and the low detector at Z = -1.5 levels, with one level equal to VDD/15 (120 mV at 1.8 V).

Each detector is a floating-gate inverter whose gate is coupled to x and y through two equal capacitors Cx and to a threshold line through Ct. During reset a transmission gate shorts the floating gate to the inverter's output, so the gate stores the inverter's own switching voltage, and its spread over process and mismatch cancels. When reset falls, the threshold line steps by VDD (down in the high detector, up in the low one), which moves the trip to Ct/Cx x 15 = 1.5 levels of Z. The trip is set by a capacitor ratio, not by a threshold voltage ("Multiple-Input Neuron MOS Operational Amplifier for Voltage-Mode Multivalued Full Adders", section III).

The floating-gate inverter drives a two-input gate that forces the zero carry code during reset (a NOR with the hold line in the high detector, a NAND with hold_n in the low one). The gate's output is the carry line to the upper digit, and an inverter behind it drives the inverted line to the summing gate.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Use
   * - x, y
     - in
     - the digit's inputs, Vref + level x code/2 each, held at Vref during reset
   * - reset
     - in
     - the digit's reset clock, high for the first 40 ns of each 100 ns period
   * - carry_out_a
     - out
     - high detector, [Z >= 2], low during reset. Maximum load: one unit capacitor of the upper digit's carry-in and 10 fF of wiring
   * - carry_out_b
     - out
     - low detector, [Z >= -1], high during reset. Maximum load as carry_out_a
   * - carry_out_a_n, carry_out_b_n
     - out
     - the inverted lines to the summing gate. Maximum load: four unit capacitors and 10 fF of wiring each
   * - vdd, vss
     - supply
     - 1.8 V and ground

The loads are given in the description (comparator.load) and the cell is sized for them at the high capacitor corner. The trip bench connects them as kit MIM units and ideal wiring capacitors.

Timing
------

The inputs move 1 ns after reset falls and must be back at Vref no later than 5 ns after reset rises (timing.input_return_ns). The reset switches need the remaining 35 ns to settle each floating gate after a full-scale code, so an input that returns later leaves a wrong reference on the gate.

x and y each carry 10 units in each detector (Cx and Cy), 20 units (348 fF at tt) on this cell and 35 units (609 fF at tt) in the digit, where the summing array adds 15 (the sizing reports of both cells, ``karsum size`` at commit 0f4fb4b). Drive each of them from a source of at most 1 kOhm. Every measured figure in this guide comes from benches that drive x and y from ideal sources, which step in 0.2 ns in the trip bench. At slow transistors, -40 C and 1.71 V the self-biased inverters sit in weak inversion and store their reference slowly, so the inputs must be back at Vref early in the reset. In the digit's codes sequence on its extraction at commit 0f4fb4b, at ss, -40 C and 1.71 V with high passives, a point inside the specification's ranges but not one of the nine corners, inputs driven through 10 kOhm with 1 ns ramps are carried wrongly, and through 3 kOhm sum settles later than the 50 ns of the settling row.

The clock chain inside the cell orders the events after reset falls. Two stages make phi and phi_n for the switch gates, two more step the threshold lines, and two long-channel stages release the forcing gates from the low threshold line. The step therefore lands after the switches are off, and the forcing gates release after the step, at every corner. The trip bench measures both intervals.

Sizing
------

karsum sizes the cell from the comparator section of the description::

    python3 -m karsum size designs/sd4_digit.yaml --out build

The sizing report (doc/reports/carry_detector_sizing.md, written by that command) gives every size with its rule. In short:

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Item
     - Size
     - Set by
   * - Ct, Cx
     - 1 and 10 units of 17.40 fF
     - the trip level, Ct/Cx = 1.5/15
   * - floating-gate inverter
     - Wn 3.62 um, Wp 7.24 um, L 0.5 um
     - L by the gain at the smallest overdrive, W by settling the gate in the 35 ns after the inputs return
   * - reset switch
     - 1.5 um each, L 0.15 um
     - its charge injection on Cx
   * - NOR, NAND, output inverters
     - near minimum
     - the carry line loads within 0.5 ns
   * - clock chain
     - 0.42/0.84 um, L 0.15 um and 1.0 um
     - the order of switch, step and release

The two self-biased inverters draw 21.1 uA at tt during reset, over the 20 uA that the description allots to the detectors (comparator.current_ua). The excess comes out of the digit's margin, and the digit's supply_current row will judge it.

The layout is drawn by layout/devices.tcl (Magic with the kit's device generators) and layout/carry_detector.py (klayout.db placement and wiring), with the pieces shared with the summing amplifier in layout/placement.py. Each capacitor array holds its Cx and Ct units in a ring of dummy units, and the floating gate is wired on the top plate. A vss shield on li1 and met1 lies under every floating-gate route, from the spine's exit at the array's ring of dummies to within 0.17 um of each floating terminal's li. The p devices on a floating gate have their vdd ring left open toward the middle channel, so that no floating route crosses vdd. Every port is labelled on met2, and so are the floating gates fg_a and fg_b, which the shield check (``make checks``) traces from their labels. The common-centroid and dummies checks of the summing array's guide run on both arrays too. In ``make test`` at commit 77992ea each is a 9 x 5 grid of 5.86 um by 4.40 um cells with 24 dummies, and the centroids of CX and CY lie on the array's centre with CT on the centre cell.

Results
-------

The trip bench (benches/carry_detector_trip.sp) runs on the extracted netlist. Each evaluation holds one level of Z, the carry is read 1 ns before the evaluation ends, and the level is bisected over reset and evaluation cycles in one ngspice run. Each cycle follows one at Z = -6 (high detector) or +6 (low detector) whose inputs return exactly at the deadline. The settling rows repeat the bisection with 600 ns evaluations at every corner. The decision times of cd_decision_high and cd_decision_low are for an ideal 0.2 ns input step.

The figures below come from ``signoff run signoff/sd4_digit.toml`` at commit 4f1d04f (signoff 1.6c, capacitance only, at the nine corners tt, ss_cold, ss_hot, ff_cold, ff_hot and the four crossings of At the crossings). The 3-sigma rows use 30 fixed-seed mismatch samples at tt. Every row passes.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Row
     - Limit
     - Worst figure
     - Corner
   * - cd_trip_high
     - +/-36 mV
     - -8.2 mV
     - ff_hot
   * - cd_trip_high_3sigma
     - +/-36 mV
     - -7.5 mV
     - tt
   * - cd_trip_low
     - +/-36 mV
     - -5.4 mV
     - ff_hot
   * - cd_trip_low_3sigma
     - +/-36 mV
     - -4.8 mV
     - tt
   * - cd_bisection_high, cd_bisection_low
     - 1 mV
     - 0.47 mV
     - seven of the nine corners
   * - cd_settle_high
     - +/-1 mV
     - +0.75 mV
     - ss_cold, ss_m40c_1v80_low
   * - cd_settle_low
     - +/-1 mV
     - -0.25 mV
     - 0.25 mV of either sign at every corner
   * - cd_order_step
     - at least 0 ns
     - 0.15 ns
     - ff_hot
   * - cd_order_release
     - at least 0 ns
     - 0.41 ns
     - ff_cold
   * - cd_zero_pulse_a
     - 0.18 V
     - 24 mV
     - ff_cold
   * - cd_zero_pulse_b
     - 0.18 V
     - 8 mV
     - ss_hot
   * - cd_decision_high
     - 5 ns
     - 1.94 ns
     - ss_cold
   * - cd_decision_low
     - 5 ns
     - 2.98 ns
     - ss_125c_1v71_low

cd_zero_pulse_a and cd_zero_pulse_b measure one code, Z = 0 after a reset from Z = +6, which is 1.5 levels from either trip. Nearer the high trip the line is not quiet. At Z = +1, half a level below the high trip, carry_out_a rises past 0.18 V during the evaluation at ss_cold and ss_m40c_1v80_low (the trip bench's zero-code transient with zlevel = 1 instead of 0, on the cell extracted with capacitance only at commit 0f4fb4b), and it is back low well before the evaluation ends, so no row of the specification fails. The high detector's inverter starts each evaluation at its own switching voltage, and with half a level of overdrive its output leaves that point slowly at slow transistors and -40 C. The forcing NOR, released two stages after the threshold step, drives carry_out_a up until the inverter's output crosses the NOR's threshold. The carry lines are therefore valid only at the end of the evaluation, and the upper digit must read them as it reads sum, 1 ns before reset rises.

CI extracts capacitance only, because wire resistance makes the bench runs about ten times as long, which is more than CI has on two cores. A run with wire resistance extracted as well (``signoff run signoff/sd4_digit.toml --only pex,spec`` at commit 46b581d with the cell's parasitics set to "rc", which ``-D parasitics=rc`` now does) took 26 minutes on 8 cores and passed every row at the five corners of that time. Against the capacitance-only figures at those five corners, which the run of the table repeats, its worst trip figures moved by less than 0.5 mV (cd_trip_high -7.7 mV, cd_trip_high_3sigma -7.4 mV, cd_trip_low -5.4 mV, cd_trip_low_3sigma -4.7 mV, the settling rows unchanged), its times by less than 0.12 ns (cd_decision_low 3.06 ns), and the zero-code pulse from 24 mV to 21 mV.

The drawn cell is 153.78 um x 20.80 um, 3,198.6 um2 (signoff's figure carry_detector.area_um2 in ``signoff run signoff/sd4_digit.toml`` at commit 4f1d04f). signoff's DRC, LVS and extraction pass on it. signoff runs the density rules only on cells marked for them, which this cell is not, and it does not run the antenna rules. Each floating gate is joined to its reset switch's diffusion, which gives it a discharge path during processing, but no antenna check has been run on it.

tests/test_trip_compare.py compares each computed trip with an ngspice .tran of the schematic at tt, so an inverted carry sense fails it. The planted fault tests/faults/carry_sense_inverted.patch swaps carry_out_a with carry_out_a_n in the high detector, and that test fails on it.

At the crossings
----------------

The four crossings of the specification's ranges put slow transistors beside low passives and fast ones beside high passives, each at one end of the temperature range, with 1.71 V at 125 C (the summing amplifier's guide, section At the crossings, lists them). They are corners of the configuration, so every row of this cell runs at them, the settling rows included. The figures come from ``signoff run signoff/sd4_digit.toml`` at commit 4f1d04f, the run of the Results table. The 3-sigma rows run at tt only.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 16 16 16

   * - Row
     - Limit
     - ss_m40c_1v80_low
     - ss_125c_1v71_low
     - ff_125c_1v71_high
     - ff_m40c_1v80_high
   * - cd_trip_high
     - +/-36 mV
     - -5.39 mV
     - -7.79 mV
     - -6.90 mV
     - -3.51 mV
   * - cd_trip_low
     - +/-36 mV
     - -2.11 mV
     - -4.23 mV
     - -5.12 mV
     - -2.11 mV
   * - cd_bisection_high, cd_bisection_low
     - 1 mV
     - 0.47 mV
     - 0.44 mV
     - 0.45 mV
     - 0.47 mV
   * - cd_settle_high
     - +/-1 mV
     - +0.75 mV
     - +0.25 mV
     - -0.25 mV
     - +0.25 mV
   * - cd_settle_low
     - +/-1 mV
     - +0.25 mV
     - -0.25 mV
     - -0.25 mV
     - +0.25 mV
   * - cd_order_step
     - at least 0 ns
     - 0.28 ns
     - 0.26 ns
     - 0.18 ns
     - 0.18 ns
   * - cd_order_release
     - at least 0 ns
     - 0.52 ns
     - 0.86 ns
     - 0.67 ns
     - 0.43 ns
   * - cd_zero_pulse_a
     - 0.18 V
     - 16 mV
     - 6 mV
     - 3 mV
     - 17 mV
   * - cd_zero_pulse_b
     - 0.18 V
     - 4 mV
     - 7 mV
     - 7 mV
     - 5 mV
   * - cd_decision_high
     - 5 ns
     - 1.83 ns
     - 1.69 ns
     - 1.27 ns
     - 1.37 ns
   * - cd_decision_low
     - 5 ns
     - 2.88 ns
     - 2.98 ns
     - 2.15 ns
     - 2.05 ns

The trips at the crossings stay within the spread of the five corners, whose worst are -8.20 mV (high, ff_hot) and -5.39 mV (low, ff_hot). The hot, slow crossing at 1.71 V gives the slowest low decision of all nine corners, 2.98 ns against 2.94 ns at ss_cold, and the latest release of the forcing gates after the step, 0.86 ns.

The zero-pulse rows hold the code of Results, Z = 0 after a reset from Z = +6. At Z = +1, carry_out_a rises past 0.18 V during the evaluation at ss_m40c_1v80_low as well as at ss_cold.
