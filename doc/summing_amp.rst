Summing amplifier
=================

The summing amplifier forms the digit's sum. It is a two-stage op-amp whose non-inverting input is the summing gate fg_plus, a floating gate that collects the six inputs through the digit's capacitor array, and whose inverting input fg_minus is coupled to sum through Cf and to vref through Ce ("Multiple-Input Neuron MOS Operational Amplifier for Voltage-Mode Multivalued Full Adders", section II). During reset SW1 ties fg_plus to vref and SW2 ties fg_minus to sum, so the op-amp is a unity-gain follower and every capacitor plate sits at its zero level. In evaluation both switches are open and the stage amplifies the weighted input step by

    gamma (1 + (Ce + C0-) / Cf) = 40/15,

where gamma = sum(Cin) / (sum(Cin) + C0+) and C0+ and C0- are the charge per volt that each gate exchanges when both gates move together. The op-amp's own offset is stored during reset and appears at sum once, not multiplied by the gain.

The first stage is an nfet_01v8 pair (M1 on fg_minus, M2 on fg_plus) with a pfet_01v8 current-mirror load, fed by a tail that mirrors the 10 uA bias current twice. The second stage is a pfet_01v8 common-source device (M6) with an nfet sink (M7) that mirrors the bias five times. A MIM capacitor Cc in series with a high-resistance poly resistor Rz compensates the loop. The reset switches are transmission gates of the kit's low-threshold devices, because a 1.8 V gate barely turns an nfet_01v8 on at 0.9 V at ss and -40 C. The input, feedback and Ce capacitors are not part of this cell. They belong to the summing array (doc/summing_array.rst), and the benches connect the same capacitors as kit cap_mim_m3_1 units.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Use
   * - fg_plus
     - in
     - the summing gate, joined to the top plates of the six input capacitors
   * - fg_minus
     - in
     - the inverting gate, joined to Cf and Ce
   * - reset
     - in
     - the digit's reset clock, high for the first 40 ns of each 100 ns period
   * - vref
     - in
     - vdd/2, the level that SW1 gives fg_plus during reset
   * - ibias
     - in
     - 10 uA into the cell, into the diode of the bias mirror
   * - sum
     - out
     - the sum, vref + S x vdd/15. Maximum load: 0.4 pF (summing_stage.load.sum_max_pf)
   * - vdd, vss
     - supply
     - 1.8 V and ground

The common source of the pair is the net cs. It is named so that the tail's headroom can be probed after extraction.

Timing
------

The cell makes its own clock phases from reset with a chain of six inverters of 0.84/1.68 um, twice the minimum width. The first two give SW2's gates (phi2_n, then phi2), two more delay the edge, and the last two give SW1's (phi1_n, then phi1). When reset falls, SW2 is therefore off before SW1 starts to open, and both are off at most 0.66 ns after reset starts to fall in the extracted cell, before the inputs move 1 ns after reset falls. The step bench measures both intervals at every corner. After an evaluation the inputs must be back at vref no later than 5 ns after reset rises (timing.input_return_ns), which leaves 35 ns for the switches to settle both gates.

Because SW2 opens first, its channel charge lands on fg_minus while SW1 still holds fg_plus, and the loop takes it back through Cf. SW1's charge then lands on fg_plus and reaches sum with the stage's gain. The two cancel at sum when SW1 is wider than SW2 by (sum(Cin) + C0+) / (Cf + Ce + C0-), about 2.5. If SW1 opened first the ratio would be sum(Cin)/Cf, about 7.

Sizing
------

karsum sizes the cell from the description's amplifier section with the project's own gm/ID tables (data/sky130_nfet_01v8_gmid.csv and data/sky130_pfet_01v8_gmid.csv, made by ``make data``)::

    python3 -m karsum size designs/sd4_digit.yaml --out build

The tables hold one 5 um finger of each device at five corners, six lengths and five source-to-bulk voltages, with Cgs, Cgd and Cgb taken from an ac analysis of the gate current. Every amplifier device is drawn in 5 um fingers, the table's own width, because the kit's models change per um of width inside a width bin. The sizing report (doc/reports/summing_amp_sizing.md) gives every size with its rule, the predicted figures at tt, and the loop at every corner. In short:

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Item
     - Size
     - Set by
   * - input pair
     - 20 um (4 fingers), L 0.5 um, 10 uA each
     - the least C0 among the pairs whose threshold spread meets half the 8 mV offset budget and whose tail stays saturated at ss_cold with the gates 3 levels below vref
   * - bias diode, tail, sink
     - 30, 60 and 150 um, L 1 um
     - the fewest fingers that put the tail's VDSAT at ss_cold 20 mV or more below the common source
   * - loads
     - 5 um, L 1 um
     - the fewest fingers that keep pair and loads within 8 mV at 3 sigma
   * - second stage
     - 10 um, L 0.5 um, 50 uA
     - the VSG of the loads, so that the first stage rests balanced
   * - SW2, SW1
     - 1.07 um and 2.67 um, n and p
     - settling of the charge on Cf (225 mV) and on fg_plus (270 mV) in half the 35 ns at ss_cold, and the injection ratio
   * - Ce
     - 8 units and a 3.25 um trim capacitor
     - Ce = Cf (40 / (15 gamma) - 1) - C0- with C0- from the tables, never the device's Cgg
   * - Cc
     - 13.9 x 13.9 um (395 fF)
     - gm1 / (2 pi GBW), GBW from the 25 ns linear settling line to 3 mV
   * - Rz
     - W 0.35 um, L 6.07 um (7.0 kOhm)
     - (1 + C_out / Cc) / gm6, the zero onto the output pole
   * - clock chain
     - six inverters of 0.84/1.68 um, L 0.15 um
     - the switches' phase order, at twice the minimum width because each phase carries about 8 fF of wiring in the layout

C0 is Cgb + Cgd + (1 - alpha) Cgs of the pair device, with alpha = gm/(gm + gmb) at the pair's own source-to-bulk voltage, plus the off switch's terminal capacitance and the description's wiring estimate (amplifier.wiring_ff). The pair alone gives 17.9 fF, well below its Cgg. The annotation that will replace the wiring estimate by the extracted capacitance through the committed trim is not written yet (karsum:tool:annotate in signoff/pending). The extracted fg_plus and fg_minus carry 10.3 fF and 11.4 fF of wiring.

The loop in the report is a small-signal model of the two stages with each corner's table values, the capacitors and Rz at that corner's passives, and in reset the pole-zero pair that SW2 and Cf put into the loop, (1 + s R2 Cf) / (1 + s R2 (Cf + Ce + C0-)). R2 Cf runs from 0.16 ns at ff_cold to 0.73 ns at ss_cold.

Layout
------

The layout is drawn from the same sized description as the schematic. layout/devices.tcl calls the kit's Magic generators for one finger of every transistor, for Cc and for Rz, and layout/summing_amp.py places and wires them with klayout.db. The pieces that the carry detector uses as well (device cells, rows of fingers with merged guard rings, met2 routing channels, met3 trunks, the li shield and the capacitor arrays) live in layout/placement.py::

    make build/gds/summing_amp.gds

Three rows of fingers lie between four channels. The sink row holds M7's 30 fingers, with Rz turned on its side at its right end. The n row holds the bias diode, the tail, the input pair, the n halves of both switches and the clock inverters. The p row holds the loads, M6, the p halves of the switches over their n halves, and the clock inverters over theirs. Cc stands right of the rows, and its bottom plate joins the sum trunk directly on met3.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Feature
     - How it is drawn
   * - input pair
     - one row of fingers in the order dummy, A, B, B, A, A, B, B, A, dummy, with A the fingers of M1 and B those of M2, so that both devices share one centroid. Each finger's source faces the block's nearer end, so the two halves mirror each other. The dummies have gate, source and drain on vss, so LVS drops them as shorted devices.
   * - guard ring
     - the fingers' own substrate rings merge into one closed ring around the pair and its dummies. It stands 1 um clear of the tail's ring and of the switches' rings and is tied to vss below the row.
   * - shield
     - li tied to the n row's rings lies under the whole gate channel, where fg_plus and fg_minus run, and under every floating riser up to 0.17 um from its terminal's li. The p halves of the switches have their vdd ring left open on the channel's side, so that their floating risers never cross vdd.
   * - coupling between the gates
     - fg_minus runs on met3 over a met2 plate on vss, with an empty track on each side, so the risers of fg_plus that cross under it are screened. A vss met1 strip stands between each pair of neighbouring risers of fg_plus and fg_minus.
   * - ports
     - every port is labelled on its met2 track in the top cell, fg_minus on its met3 track.

The cell is 120.1 um by 33.3 um, 4,004 um2 (signoff's figure summing_amp.area_um2 in ``make test`` at commit 0a031e2). The area budget of the digit gives 6,000 um2 to transistors and routing, which must hold both carry detectors' transistors as well (the carry detector is 3,199 um2 with its two arrays). The amplifier alone therefore takes two thirds of that line. The sink row and the channels set the width, and the empty corner above the bias devices is where a later floorplan can fold Cc and Rz.

Two layout checks of the project's own read the GDS alone and trace nets from the labelled ports with KLayout's LayoutToNetlist (karsum/layout_check.py, ``make checks``). The guard-ring check passes when a closed p+ tap ring on vss holds every input finger and every dummy finger and no other device. The shield check passes when every routing shape of fg_plus and fg_minus outside the capacitor arrays and outside 0.2 um of a floating device's diffusion and gate lies over a vss shape on a lower layer. tests/test_layout_check.py cuts a gap into the ring, ties it to vref, bridges it to the tail's ring, and cuts holes into the shield under a route and beside a reset switch, on copies of the built layout, and each copy fails.

The planted fault tests/faults/reset_switch_open.patch leaves out SW1's risers onto fg_plus. Only the placement is re-run, and signoff's lvs then fails on the cell.

What extraction moved
~~~~~~~~~~~~~~~~~~~~~

Three rows failed on the first extraction (the layout of commit 1177aae, before its clock inverters were widened and without the plate and strips below), and each was mended in the circuit or the layout. The figures after each mend come from ``make test`` at commit 0a031e2.

- sa_switches_off read 1.13 ns at ss_cold against 1 ns. Each clock phase carries 7 to 11 fF of tracks and trunks, about four times the gate load of a minimum inverter. The clock inverters were doubled to 0.84/1.68 um, which gives 0.66 ns at ss_hot.
- sa_pm_reset and sa_pm_evaluation gave no value, because the loop bench found the evaluation loop's phase at 1 kHz near 180 degrees. The fg_plus and fg_minus tracks ran side by side over the pair for 27 um, with 2.1 fF between them. That capacitance lets fg_minus drive fg_plus, which the op-amp amplifies with its full gain, so the return ratio at M1's gate changes sign at low frequency. The met2 plate under fg_minus and the met1 strips between the risers bring the coupling down to 0.28 fF, and the phase at 1 kHz back to -41 to -49 degrees over the corners (-33 degrees on the schematic at tt). The bench refuses more than 60 degrees there, because a probe of the wrong sense reads 180.

Results
-------

Five benches run on the extracted cell (capacitance only, from Magic), each with the digit's capacitors as kit units and 0.4 pF on sum. The same benches run on the schematic with ``-D summing_amp_layout=""``.

.. list-table::
   :header-rows: 1
   :widths: 18 38 44

   * - Bench
     - Deck
     - Measures
   * - sa_step
     - benches/summing_amp_step.sp
     - codes (3, 3, +1) and (-3, -3, -1), the inverted carry-out lines switching 5 ns after the inputs, settling to 12 mV and the mean supply current
   * - sa_reset
     - benches/summing_amp_reset.sp
     - the residues of fg_plus - vref and sum - fg_minus at the end of the reset after each full-scale code, inputs back at 5 ns, against a long reset, and the offset at code (0, 0, 0)
   * - sa_offset
     - benches/summing_amp_offset.sp
     - the offset at code (0, 0, 0) after one reset, for the 30 mismatch samples
   * - sa_open_loop
     - benches/summing_amp_open_loop.sp
     - the open-loop gain with the gates 3 levels below and above vref, the gain-bandwidth, and the common source against the tail's VDSAT at ss_cold
   * - sa_loop
     - benches/summing_amp_loop.py
     - the phase margin in reset and in evaluation, with Tian's probe at M1's gate

The reset loop closes through SW2 inside the cell, so no break at the cell's ports cuts it. The loop bench therefore rewrites the netlist it is given, moves the gates on fg_minus onto a node of their own and puts the probe between the two. In evaluation the same bench with the probe at the sum port gives the same margin to 0.01 degree at tt.

The extracted figures come from ``make test`` at commit 0a031e2, and the schematic figures from ``signoff run signoff/sd4_digit.toml -D summing_amp_layout="" --only spec --out build/signoff_schematic`` at commit 5767d63 (signoff 1.6c, corners tt, ss_cold, ss_hot, ff_cold and ff_hot, the 3-sigma row over 30 fixed-seed mismatch samples at tt). Each figure is the worst over the corners, with its corner.

.. list-table::
   :header-rows: 1
   :widths: 24 20 28 28

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - sa_settling
     - 40 ns
     - 25.6 ns (ss_hot)
     - 26.1 ns (ss_hot)
   * - sa_switch_order
     - at least 0 ns
     - 0.049 ns (ff_cold)
     - 0.153 ns (ff_hot)
   * - sa_switches_off
     - 1 ns
     - 0.27 ns (ss_hot)
     - 0.66 ns (ss_hot)
   * - sa_supply
     - 80 uA
     - 71.2 uA (ff_hot)
     - 71.9 uA (ff_hot)
   * - sa_reset_fg_plus
     - +/-1 mV
     - -0.002 mV (ss_hot)
     - -0.015 mV (ss_hot)
   * - sa_reset_cf
     - +/-1 mV
     - -0.030 mV (ss_hot)
     - -0.514 mV (ss_hot)
   * - sa_offset
     - +/-4 mV
     - -1.07 mV (ff_cold)
     - +1.95 mV (ff_hot)
   * - sa_offset_3sigma
     - +/-13 mV
     - -6.83 mV (tt)
     - -7.84 mV (tt)
   * - sa_gain_low
     - at least 60 dB
     - 68.7 dB (ff_hot)
     - 68.7 dB (ff_hot)
   * - sa_gain_high
     - at least 60 dB
     - 61.0 dB (ff_cold)
     - 61.0 dB (ff_cold)
   * - sa_headroom
     - at least 0 mV
     - 23.4 mV (ss_cold)
     - 22.7 mV (ss_cold)
   * - sa_pm_reset
     - at least 45 degrees
     - 55.6 degrees (ff_hot)
     - 47.6 degrees (ff_hot)
   * - sa_pm_evaluation
     - at least 60 degrees
     - 79.1 degrees (ff_hot)
     - 75.0 degrees (ff_hot)

Extraction costs the reset loop 8 degrees of margin at ff_hot. In the extracted netlist the sum net carries 95 fF to other nets on top of the 0.4 pF load, and o1 and cz carry 23 fF and 21 fF. The residue on Cf grows to 0.51 mV at ss_hot, half its bar. Its cause was not isolated, but the added capacitance on sum and fg_minus and the lower reset margin both slow the reset loop. The step bench also prints the error of both full-scale levels. On the extracted cell it runs from -10.3 mV (ff_cold) to +6.1 mV (ff_hot), against -4.7 mV to +3.5 mV on the schematic at commit f5e3fa2. The description's wiring estimate (amplifier.wiring_ff, 5 fF on fg_plus and 3 fF on fg_minus) is below the extracted 10.3 fF and 11.4 fF, so Ce is sized too large by the difference on fg_minus until the annotation trims it. The digit's level_error row will judge the result.

CI extracts capacitance only. One run with wire resistance as well, ``signoff run signoff/sd4_digit.toml -D parasitics=rc --only pex,spec --out build/signoff_rc`` at commit 5767d63 (31 minutes on eight cores), met every row of the cell, with less margin on four of them:

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Row
     - Limit
     - Capacitance only
     - Resistance as well
   * - sa_pm_reset
     - at least 45 degrees
     - 47.6 degrees (ff_hot)
     - 45.8 degrees (ff_hot)
   * - sa_gain_high
     - at least 60 dB
     - 61.0 dB (ff_cold)
     - 60.2 dB (ff_cold)
   * - sa_reset_cf
     - +/-1 mV
     - -0.51 mV (ss_hot)
     - -0.74 mV (ss_hot)
   * - sa_offset
     - +/-4 mV
     - +1.95 mV (ff_hot)
     - -3.51 mV (ss_hot)

The reset margin and the high-side gain are the rows to watch when the digit is assembled, since its wiring adds to both gates and to sum.

The open-loop gain with sum at the S = +3 level has the least margin, 1 dB at ff_cold on both netlists. The second stage's pfet then has 0.54 V across it, where its output conductance has risen.

The schematic netlist carries no diffusion areas (the kit's xschem symbols write only W, L, nf and m for LVS), so the schematic leaves out the junction capacitance of every drain and of the switch terminals on the floating gates. The sizing counts them from the switch table, and the extracted netlist carries them.

Comparisons with ngspice
------------------------

tests/test_summing_amp_compare.py and tests/test_summing_amp_benches.py compare each predicted figure of the sizing report with ngspice at tt, at commit 2a20276:

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Figure
     - Sizing
     - ngspice
     - Tolerance
   * - C0+ without the wiring estimate
     - 20.79 fF
     - 20.19 fF
     - 10%, an .ac of the cell with both gates driven together
   * - C0- without the wiring estimate
     - 19.05 fF
     - 19.45 fF
     - 10%
   * - gamma
     - 0.96427
     - 0.96444
     - 1.5%, a .tran of the schematic
   * - closed-loop gain
     - 2.6651
     - 2.6690
     - 1%, the same .tran
   * - gain-bandwidth
     - 78.4 MHz
     - 74.2 MHz
     - ratio 0.7 to 1.4
   * - open-loop gain at rest
     - 71.4 dB
     - 68.2 dB
     - 6 dB
   * - supply current
     - 70 uA
     - 69.5 uA
     - ratio 0.7 to 1.4
   * - phase margin in reset
     - 57.3 degrees
     - 60.5 degrees
     - 15 degrees
   * - phase margin in evaluation
     - 82.6 degrees
     - 84.0 degrees
     - 15 degrees

The planted fault tests/faults/gamma_inverted.patch makes the sizing's gamma (C0+ + sum(Cin)) / sum(Cin). The gamma comparison then fails by 7%, and signoff's faults check counts it as caught.
