Summing amplifier
=================

The summing amplifier forms the digit's sum. It is a two-stage op-amp whose non-inverting input is the summing gate fg_plus, a floating gate that collects the six inputs through the digit's capacitor array, and whose inverting input fg_minus is coupled to sum through Cf and to vref through Ce ("Multiple-Input Neuron MOS Operational Amplifier for Voltage-Mode Multivalued Full Adders", section II). During reset SW1 ties fg_plus to vref and SW2 ties fg_minus to sum, so the op-amp is a unity-gain follower and every capacitor plate sits at its zero level. In evaluation both switches are open and the stage amplifies the weighted input step by

    gamma (1 + (Ce + C0-) / Cf) = 40/15,

where gamma = sum(Cin) / (sum(Cin) + C0+) and C0+ and C0- are the charge per volt that each gate exchanges when both gates move together. The op-amp's own offset is stored during reset and appears at sum once, not multiplied by the gain.

The first stage is an nfet_01v8 pair (M1 on fg_minus, M2 on fg_plus) with a pfet_01v8 current-mirror load, fed by a tail that mirrors the 10 uA bias current twice. The second stage is a pfet_01v8 common-source device (M6) with an nfet sink (M7) that mirrors the bias five times. A MIM capacitor Cc in series with a high-resistance poly resistor Rz compensates the loop. The reset switches are transmission gates of the kit's low-threshold devices, because a 1.8 V gate barely turns an nfet_01v8 on at 0.9 V at ss and -40 C. The input, feedback and Ce capacitors are not part of this cell. They belong to the summing capacitor array, which has a guide of its own, and the benches connect the same capacitors as kit cap_mim_m3_1 units.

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

The cell makes its own clock phases from reset with a chain of six inverters of 0.84/1.68 um, twice the minimum width. The first two give SW2's gates (phi2_n, then phi2), two more delay the edge, and the last two give SW1's (phi1_n, then phi1). When reset falls, SW2 is therefore off before SW1 starts to open, and both are off at most 0.74 ns after reset starts to fall in the extracted cell (ss_125c_1v71_low in ``signoff run signoff/sd4_digit.toml`` at commit 46c20f7), before the inputs move 1 ns after reset falls. The step bench measures both intervals at every corner. After an evaluation the inputs must be back at vref no later than 5 ns after reset rises (timing.input_return_ns), which leaves 35 ns for the switches to settle both gates.

Because SW2 opens first, its channel charge lands on fg_minus while SW1 still holds fg_plus, and the loop takes it back through Cf. SW1's charge then lands on fg_plus and reaches sum with the stage's gain. The two cancel at sum when SW1 is wider than SW2 by (sum(Cin) + C0+) / (Cf + Ce + C0-), about 2.5. If SW1 opened first the ratio would be sum(Cin)/Cf, about 7.

Sizing
------

karsum sizes the cell from the description's amplifier section with the project's own gm/ID tables (data/sky130_nfet_01v8_gmid.csv and data/sky130_pfet_01v8_gmid.csv, made by ``make data``). The sizes below are the ones this command gives at commit 46c20f7, with the floating gates' wiring taken from the annotation of the extracted digit::

    python3 -m karsum size designs/sd4_digit.yaml --out build

The tables hold one 5 um finger of each device at five corners, six lengths and five source-to-bulk voltages, with Cgs, Cgd and Cgb taken from an ac analysis of the gate current. Every amplifier device is drawn in 5 um fingers, the table's own width, because the kit's models change per um of width inside a width bin. The sizing report (doc/reports/summing_amp_sizing.md) gives every size with its rule, the predicted figures at tt, and the loop at every corner. The rules run in the order of the table, so M6 is sized before the loads, and Rz is solved again at every step of Cc. In short:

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
   * - second stage M6
     - 20 um (4 fingers), L 0.5 um, 50 uA
     - the fewest fingers that keep 0.28 V of source-drain voltage above VDSAT at every table corner with sum 3 levels above vref at 1.71 V
   * - loads M3, M4
     - 10 um (2 fingers), L 1 um
     - of the widths that keep pair and loads within 8 mV at 3 sigma, the one whose VSG at tt is nearest M6's, so that the first stage rests balanced
   * - SW2, SW1
     - 1.73 um and 4.04 um, n and p
     - settling of the charge on Cf (225 mV) and on fg_plus (270 mV) in a third of the 35 ns at ss_cold, and the injection ratio
   * - Ce
     - 7 units and a 3.38 um trim capacitor (24.92 fF)
     - Ce = Cf (40 / (15 gamma) - 1) - C0- with C0- from the tables, never the device's Cgg
   * - Cc
     - 15.61 x 15.61 um (497 fF)
     - the settling value gm1 / (2 pi GBW), 13.51 um (373 fF) with GBW from the 25 ns linear settling line to 3 mV, grown in steps of 0.1 um until the loop model's least reset margin over the nine corners reaches 45 + 8 degrees
   * - Rz
     - W 0.35 um, L 5.64 um (6.57 kOhm at tt)
     - (1 + C_out / Cc) / gm6 with Rz at each corner's passives, temperature and process, which puts the zero on the output pole. The longest that any corner needs is kept (ss_125c_1v71_low).
   * - clock chain
     - six inverters of 0.84/1.68 um, L 0.15 um
     - the switches' phase order, at twice the minimum width because each phase carries about 8 fF of wiring in the layout

C0 is Cgb + Cgd + (1 - alpha) Cgs of the pair device, with alpha = gm/(gm + gmb) at the pair's own source-to-bulk voltage, plus the off switch's terminal capacitance and the gate's wiring. The pair alone gives 17.9 fF, well below its Cgg. The gates' wiring comes from the annotation of the extracted digit (designs/sd4_digit.annotation.yaml, named by amplifier.annotation), in place of the description's estimates of 5 fF on fg_plus and 3 fF on fg_minus. C0+ and C0- take each gate's total, 50.03 fF and 51.21 fF, sum(Cin) takes fg_plus's 47.92 fF to the inputs, and Cf takes fg_minus's 8.64 fF to sum (row floating-gate wiring of the sizing report at commit 46c20f7). ``make annotation`` writes the file from a fresh extraction of the digit, and ``python3 -m karsum annotate --check designs/sd4_digit.annotation.yaml build/extracted/sd4_digit.spice`` fails when any of its figures has moved by more than one grid step of the trim. The digit's guide gives the split in section Annotation.

The swing rule of M6 guards the open-loop gain at the top of the swing. At 1.71 V, sum 3 levels above vref leaves M6 0.513 V of source-drain voltage, and its VDSAT in the tables is at most 0.213 V (ss_hot), so 0.30 V remain.

The loop in the report is a small-signal model of the two stages at each of the nine corners of the sign-off configuration (the four crossings among them, see At the crossings). The transistors take the gm/ID table of the corner's process and temperature, with the pair's source solved at the corner's own vdd/2, and the capacitors and Rz take the corner's own passive setting. In reset the model adds the pole-zero pair that SW2 and Cf put into the loop, (1 + s R2 Cf) / (1 + s R2 (Cf + Ce + C0-)). R2 Cf runs from 0.11 ns at ff_cold to 0.49 ns at ss_cold. The switches settle in a third of the reset rather than a half, which keeps this pair further above the reset loop's crossover.

The model also carries the wiring of the op-amp's internal nodes and of both gates. The description holds the internal nodes' wiring as estimates (amplifier.wiring_ff), summed from the extracted cell (``signoff extract signoff/sd4_digit.toml summing_amp`` at commit 4f1d04f), and the gates' wiring comes from the annotation. The schematic's margins in the report leave all wiring out.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Node
     - Wiring
     - Net
   * - d1
     - 19.4 fF
     - the diode side of the first stage (M1's and M3's drains, both loads' gates)
   * - o1
     - 27.7 fF
     - the first stage's output, M6's gate and one end of Rz
   * - sum
     - 83.1 fF
     - the output, on top of the 0.4 pF load
   * - cz
     - 2.8 fF
     - the node between Rz and Cc
   * - cz to sum
     - 21.2 fF
     - beside Cc, added to it
   * - fg_plus, fg_minus
     - 50.03 fF and 51.21 fF
     - from the annotation of the extracted digit, 8.64 fF of fg_minus's running to sum

Cc is sized against this model with 8 degrees to spare above the 45-degree row. Three of them are for wire resistance, which CI does not extract, and five for the model's own error. At commit 4f1d04f, with the description's estimates on the gates, the model read about 3 to 4 degrees high on the extracted cell at 1.71 V, because the switch table holds SW2's on-resistance at 1.8 V only. With the annotation at commit 46c20f7 the model gives 53.8 degrees at ss_125c_1v71_low against the bench's 53.7 degrees (the sizing report and ``signoff run signoff/sd4_digit.toml`` at that commit). The annotation holds the wiring of the routes to the array as well, which the cell's own benches do not carry, so the two no longer see the same load on the gates.

Layout
------

The layout is drawn from the same sized description as the schematic. layout/devices.tcl calls the kit's Magic generators for one finger of every transistor, for Cc and for Rz, and layout/summing_amp.py places and wires them with klayout.db. The pieces that the carry detector uses as well (device cells, rows of fingers with merged guard rings, met2 routing channels, met3 trunks, the li shield and the capacitor arrays) live in layout/placement.py::

    make build/gds/summing_amp.gds

Three rows of fingers lie between four channels. The sink row holds M7's 30 fingers, with Rz turned on its side at its right end. The n row holds the bias diode, the tail, the input pair, the n halves of both switches and the clock inverters. The p row holds the loads, M6, the p halves of the switches over their n halves, and the clock inverters over theirs. Cc stands right of the rows, and its bottom plate joins the sum trunk directly on met3. reset is lifted onto the outer row of the top channel, where the digit reaches it from above. Its track in the gate channel lies between two trunks, where no via stack can land.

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

The cell is 121.42 um by 33.93 um, 4,119.8 um2 (signoff's figure summing_amp.area_um2 in ``signoff run signoff/sd4_digit.toml`` at commit 46c20f7, and the digit's floorplan report at commit b98a364). The area budget of the digit gives 6,000 um2 to transistors and routing, which must hold both carry detectors' transistors as well (the carry detector is 3,198.6 um2 with its two arrays in the same run). The amplifier alone therefore takes two thirds of that line. The sink row with Rz at its end and Cc beside it set the width, and the empty corner above the bias devices is where a later floorplan can fold Cc and Rz.

Two layout checks of the project's own read the GDS alone and trace nets from the labelled ports with KLayout's LayoutToNetlist (karsum/layout_check.py, ``make checks``). The guard-ring check passes when a closed p+ tap ring on vss holds every input finger and every dummy finger and no other device. The shield check passes when every routing shape of fg_plus and fg_minus outside the capacitor arrays and outside 0.2 um of a floating device's diffusion and gate lies over a vss shape on a lower layer. tests/test_layout_check.py cuts a gap into the ring, ties it to vref, bridges it to the tail's ring, and cuts holes into the shield under a route and beside a reset switch, on copies of the built layout, and each copy fails.

The planted fault tests/faults/reset_switch_open.patch leaves out SW1's risers onto fg_plus. Only the placement is re-run, and signoff's lvs then fails on the cell.

What extraction moved
~~~~~~~~~~~~~~~~~~~~~

Three rows failed on the first extraction (the layout of commit 1177aae, before its clock inverters were widened and without the plate and strips below), and each was mended in the circuit or the layout. The figures after each mend come from ``make test`` at commit 0a031e2.

- sa_switches_off read 1.13 ns at ss_cold against 1 ns. Each clock phase carries 7 to 11 fF of tracks and trunks, about four times the gate load of a minimum inverter. The clock inverters were doubled to 0.84/1.68 um, which gives 0.66 ns at ss_hot.
- sa_pm_reset and sa_pm_evaluation gave no value, because the loop bench found the evaluation loop's phase at 1 kHz near 180 degrees. The fg_plus and fg_minus tracks ran side by side over the pair for 27 um, with 2.1 fF between them. That capacitance lets fg_minus drive fg_plus, which the op-amp amplifies with its full gain, so the return ratio at M1's gate changes sign at low frequency. The met2 plate under fg_minus and the met1 strips between the risers bring the coupling down to 0.28 fF, and the phase at 1 kHz back to -41 to -49 degrees over the corners (-33 degrees on the schematic at tt). The bench refuses more than 60 degrees there, because a probe of the wrong sense reads 180.

Results
-------

Five benches run on the extracted cell (capacitance only, from Magic) at the nine corners of the sign-off configuration, each with the digit's capacitors as kit units and 0.4 pF on sum. The same benches run on the schematic with ``-D summing_amp_layout=""``.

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
     - the open-loop gain with the gates 3 levels below and above vref, in vdd/2 and vdd/15 of the corner's own supply, the gain-bandwidth, and the common source against the tail's VDSAT at ss_cold
   * - sa_loop
     - benches/summing_amp_loop.py
     - the phase margin in reset and in evaluation, with Tian's probe at M1's gate

The reset loop closes through SW2 inside the cell, so no break at the cell's ports cuts it. The loop bench therefore rewrites the netlist it is given, moves the gates on fg_minus onto a node of their own and puts the probe between the two. In evaluation both floating gates need a DC path. fg_plus has 1 GOhm to vref, and fg_minus a 1 GH inductor to sum, because a resistor's corner with Cf and Ce would fall near 1 kHz and bend the return ratio there. With the probe at the sum port the same bench gives the same evaluation margin, 90.07 degrees at tt on the schematic in the run of Comparisons with ngspice.

The extracted figures come from ``signoff run signoff/sd4_digit.toml`` at commit 4f1d04f, and the schematic figures from ``signoff run signoff/sd4_digit.toml -D summing_amp_layout="" --only spec --out build/signoff_schematic`` at the same commit. Both runs use signoff 1.6c at the nine corners, and the 3-sigma row takes 30 fixed-seed mismatch samples at tt. Each figure is the worst over the corners, with its corner. sa_headroom runs at ss_cold only, because it holds the tail's VDSAT that the sizing finds at that corner.

.. list-table::
   :header-rows: 1
   :widths: 24 20 28 28

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - sa_settling
     - 40 ns
     - 33.1 ns (ss_hot)
     - 34.5 ns (ss_hot)
   * - sa_switch_order
     - at least 0 ns
     - 0.052 ns (ff_cold, ff_m40c_1v80_high)
     - 0.158 ns (ff_hot)
   * - sa_switches_off
     - 1 ns
     - 0.30 ns (ss_125c_1v71_low)
     - 0.73 ns (ss_125c_1v71_low)
   * - sa_supply
     - 80 uA
     - 71.2 uA (ff_hot)
     - 72.0 uA (ff_hot)
   * - sa_reset_fg_plus
     - +/-1 mV
     - +0.0004 mV (ff_125c_1v71_high)
     - -0.0061 mV (ss_125c_1v71_low)
   * - sa_reset_cf
     - +/-1 mV
     - +0.040 mV (ss_hot)
     - +0.096 mV (ss_hot)
   * - sa_offset
     - +/-4 mV
     - -1.32 mV (ff_cold)
     - -2.08 mV (ff_cold)
   * - sa_offset_3sigma
     - +/-13 mV
     - -6.94 mV (tt)
     - -9.05 mV (tt)
   * - sa_gain_low
     - at least 60 dB
     - 70.8 dB (ff_125c_1v71_high)
     - 70.8 dB (ff_125c_1v71_high)
   * - sa_gain_high
     - at least 60 dB
     - 66.8 dB (ff_125c_1v71_high)
     - 66.8 dB (ff_125c_1v71_high)
   * - sa_headroom
     - at least 0 mV
     - 23.9 mV (ss_cold)
     - 23.3 mV (ss_cold)
   * - sa_pm_reset
     - at least 45 degrees
     - 59.1 degrees (ss_125c_1v71_low)
     - 50.8 degrees (ss_125c_1v71_low)
   * - sa_pm_evaluation
     - at least 60 degrees
     - 82.9 degrees (ss_125c_1v71_low)
     - 79.1 degrees (ss_125c_1v71_low)

Every row of the cell passes in the extracted run. That run's verdict stayed open on the digit's own items, which waited for the assembled digit. The schematic run meets every row as well, but signoff lists each of the cell's rows there as failed with "summing_amp has no layout yet; met on the schematic", since that run leaves the layout out.

Extraction costs the reset loop 7.9 to 9.5 degrees of margin and the evaluation loop 3.5 to 4.1 degrees, corner by corner. In the loop model the wiring estimates of the Sizing section take 4.2 to 5.6 degrees off the reset margin, between half and two thirds of what the bench loses. The switches are off 0.3 to 0.4 ns later, because each clock phase carries its wiring. The offset at ff_cold grows from -1.32 mV to -2.08 mV and the 3-sigma offset from -6.94 mV to -9.05 mV. Their cause has not been isolated. The open-loop gains move by less than 0.03 dB.

The step bench also prints the error of both full-scale levels, which no row of the cell limits. In the same two runs it lies between -10.4 mV (ff_cold) and +5.9 mV (ss_m40c_1v80_low) on the extracted cell, and between -5.1 mV and +4.7 mV (both at ss_hot) on the schematic. At that commit the description's wiring estimate on the gates was below the extracted wiring, so Ce was sized too large by the difference on fg_minus. The annotation now sizes Ce with the extracted wiring, and the digit's level_error row judges the result on the extracted digit (the digit's guide, section Figures).

The open-loop gain with sum at the S = +3 level keeps 6.8 dB above its row at the hot crossing with high passives, its worst corner on both netlists. With M6 at 10 um the same row kept 1 dB at ff_cold on both netlists (``make test`` at commit 0a031e2 and the schematic run at commit 5767d63). The Design review records that case as finding R22 in its section Review at the crossings.

The schematic netlist carries no diffusion areas (the kit's xschem symbols write only W, L, nf and m for LVS), so the schematic leaves out the junction capacitance of every drain and of the switch terminals on the floating gates. The sizing counts them from the switch table, and the extracted netlist carries them.

After the annotation resized Cc, Rz and SW2 and the layout lifted reset (sections Sizing and Layout), every row of the redrawn cell still passes on its extraction in ``signoff run signoff/sd4_digit.toml`` at commit 46c20f7. Its rows nearest their limits read, at their worst corners:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Row
     - Limit
     - Extracted, commit 46c20f7
   * - sa_settling
     - 40 ns
     - 34.1 ns (ss_hot)
   * - sa_switches_off
     - 1 ns
     - 0.74 ns (ss_125c_1v71_low)
   * - sa_supply
     - 80 uA
     - 72.1 uA (ff_hot)
   * - sa_offset
     - +/-4 mV
     - -1.16 mV (ff_hot)
   * - sa_offset_3sigma
     - +/-13 mV
     - -8.27 mV (tt)
   * - sa_gain_high
     - at least 60 dB
     - 66.6 dB (ff_125c_1v71_high)
   * - sa_pm_reset
     - at least 45 degrees
     - 53.7 degrees (ss_125c_1v71_low)
   * - sa_pm_evaluation
     - at least 60 degrees
     - 79.2 degrees (ss_125c_1v71_low)

With wire resistance
~~~~~~~~~~~~~~~~~~~~

CI extracts capacitance only. Before the mend at the crossings, one run of the former design with wire resistance as well, ``signoff run signoff/sd4_digit.toml -D parasitics=rc --only pex,spec --out build/signoff_rc`` at commit 5767d63 (five corners, 31 minutes on eight cores), met every row of the cell. Against capacitance only it took the reset margin from 47.6 to 45.8 degrees at ff_hot and the gain at S = +3 from 61.0 to 60.2 dB at ff_cold, and it moved the residue on Cf from -0.51 to -0.74 mV and the worst offset from +1.95 mV (ff_hot) to -3.51 mV (ss_hot).

The mended cell was run once with wire resistance at the nine corners, ``signoff sim signoff/sd4_digit.toml sa_loop sa_reset sa_step sa_open_loop -D parasitics=rc --corner`` with all nine named, at commit 4f1d04f (about 35 minutes on eight cores shared with other runs). The mismatch bench sa_offset was not part of that run. Every row it judged was met, and the reset margin lost 1.3 degrees to the wire resistance:

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Row
     - Limit
     - Capacitance only
     - Resistance as well
   * - sa_pm_reset
     - at least 45 degrees
     - 50.8 degrees (ss_125c_1v71_low)
     - 49.6 degrees (ss_125c_1v71_low)
   * - sa_pm_evaluation
     - at least 60 degrees
     - 79.1 degrees (ss_125c_1v71_low)
     - 78.6 degrees (ss_125c_1v71_low)
   * - sa_settling
     - 40 ns
     - 34.5 ns (ss_hot)
     - 34.4 ns (ss_hot)
   * - sa_switches_off
     - 1 ns
     - 0.73 ns (ss_125c_1v71_low)
     - 0.79 ns (ss_125c_1v71_low)
   * - sa_reset_cf
     - +/-1 mV
     - +0.096 mV (ss_hot)
     - +0.111 mV (ss_hot)
   * - sa_offset
     - +/-4 mV
     - -2.08 mV (ff_cold)
     - -1.95 mV (ff_cold)
   * - sa_gain_high
     - at least 60 dB
     - 66.8 dB (ff_125c_1v71_high)
     - 66.6 dB (ff_125c_1v71_high)

The capacitance-only column is ``signoff run signoff/sd4_digit.toml`` at the same commit. With resistance the other rows read sa_switch_order 0.173 ns, sa_supply 71.9 uA, sa_reset_fg_plus -0.012 mV, sa_gain_low 70.6 dB and sa_headroom 23.0 mV, each far inside its limit.

At the crossings
----------------

The specification's five corners tie the passives to the process, high with ss and low with ff. They never put Cc and the poly Rz at their low corner beside slow transistors, or at their high corner beside fast ones, where the compensation no longer tracks the devices that it compensates. The four crossings of the specification's ranges do, and they are corners of the configuration beside the five, so every row runs at all nine. vref stays at vdd/2 and one level is vdd/15 of each corner's supply.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 16 22

   * - Corner
     - Process
     - Temperature
     - Supply
     - Passives
   * - ss_m40c_1v80_low
     - ss
     - -40 C
     - 1.8 V
     - low
   * - ss_125c_1v71_low
     - ss
     - 125 C
     - 1.71 V
     - low
   * - ff_125c_1v71_high
     - ff
     - 125 C
     - 1.71 V
     - high
   * - ff_m40c_1v80_high
     - ff
     - -40 C
     - 1.8 V
     - high

The extracted cell's rows at the crossings come from ``signoff run signoff/sd4_digit.toml`` at commit 4f1d04f, the run of the Results section. The loop model's margins, with the wiring estimates, come from the Loop by corner table of the sizing report at the same commit. sa_headroom runs at ss_cold only, whose transistors ss_m40c_1v80_low shares, and sa_offset_3sigma at tt only.

.. list-table::
   :header-rows: 1
   :widths: 24 14 16 16 16 14

   * - Row
     - Limit
     - ss_m40c_1v80_low
     - ss_125c_1v71_low
     - ff_125c_1v71_high
     - ff_m40c_1v80_high
   * - sa_settling
     - 40 ns
     - 22.6 ns
     - 24.0 ns
     - 34.3 ns
     - 30.8 ns
   * - sa_switch_order
     - at least 0 ns
     - 0.217 ns
     - 0.229 ns
     - 0.169 ns
     - 0.162 ns
   * - sa_switches_off
     - 1 ns
     - 0.67 ns
     - 0.73 ns
     - 0.57 ns
     - 0.52 ns
   * - sa_supply
     - 80 uA
     - 69.5 uA
     - 70.4 uA
     - 71.5 uA
     - 70.3 uA
   * - sa_reset_fg_plus
     - +/-1 mV
     - -0.0007 mV
     - -0.0061 mV
     - +0.0006 mV
     - -0.0002 mV
   * - sa_reset_cf
     - +/-1 mV
     - -0.006 mV
     - +0.057 mV
     - +0.037 mV
     - +0.010 mV
   * - sa_offset
     - +/-4 mV
     - -1.25 mV
     - +1.24 mV
     - +0.35 mV
     - -0.94 mV
   * - sa_gain_low
     - at least 60 dB
     - 73.2 dB
     - 72.2 dB
     - 70.8 dB
     - 71.6 dB
   * - sa_gain_high
     - at least 60 dB
     - 68.3 dB
     - 67.8 dB
     - 66.8 dB
     - 67.2 dB
   * - sa_pm_reset
     - at least 45 degrees
     - 52.0 degrees
     - 50.8 degrees
     - 72.4 degrees
     - 66.4 degrees
   * - reset margin, loop model
     -
     - 53.3 degrees
     - 54.0 degrees
     - 74.2 degrees
     - 66.9 degrees
   * - sa_pm_evaluation
     - at least 60 degrees
     - 81.9 degrees
     - 79.1 degrees
     - 90.2 degrees
     - 95.1 degrees
   * - evaluation margin, loop model
     -
     - 82.3 degrees
     - 79.0 degrees
     - 92.2 degrees
     - 98.2 degrees

The slow crossings with low passives hold the least reset margin of all nine corners, and the hot crossing at 1.71 V with high passives the least open-loop gain and the longest settling but one.

Loop model against the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/test_summing_amp_loop_model.py runs the loop bench at all nine corners on the schematic and on the extracted cell. At the corner where each netlist's bench margin is least, it compares the model with the bench and fails beyond 5 degrees. The model without wiring is held against the schematic, and the model with the wiring against the extraction. At commit 4f1d04f (``python3 -m pytest -q tests/test_summing_amp_loop_model.py -s``):

.. list-table::
   :header-rows: 1
   :widths: 20 28 16 16 20

   * - Netlist
     - Least corner
     - Bench
     - Model
     - Difference
   * - schematic
     - ss_125c_1v71_low
     - 59.02 degrees
     - 58.23 degrees
     - -0.78 degrees
   * - extracted
     - ss_125c_1v71_low
     - 50.93 degrees
     - 54.01 degrees
     - +3.08 degrees

The same run's bench margins at the other corners lie between 60.34 and 80.54 degrees on the schematic and between 52.12 and 72.23 degrees on the extracted cell. They differ from the sign-off runs' sa_pm_reset by up to 1.7 degrees on the schematic and 0.3 degrees on the extracted cell.

Skewed corners
~~~~~~~~~~~~~~

Skewed transistor corners (sf and fs) lie outside the specification's process range and are not corners of the configuration. signoff/skewed.toml holds four of them for a study of the gain at the top of the swing. make test does not run them; this command runs them on the extracted cell::

    signoff sim signoff/skewed.toml sa_open_loop --corner sf_27c_1v80,fs_27c_1v80,sf_m40c_1v80_low,fs_125c_1v71_high

At commit 4f1d04f it gives the figures below. The last column holds the former design's gain at S = +3 from the Design review (section Review at the crossings, finding R22).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Gain at S = +3
     - Gain at S = -3
     - Former design at S = +3
   * - sf_27c_1v80
     - 66.1 dB
     - 72.0 dB
     - 56.1 dB
   * - fs_27c_1v80
     - 69.7 dB
     - 73.0 dB
     - not run
   * - sf_m40c_1v80_low
     - 64.3 dB
     - 71.9 dB
     - 49.8 dB
   * - fs_125c_1v71_high
     - 68.5 dB
     - 72.0 dB
     - 56.9 dB

Every gain lies above 60 dB, so no miss is listed for these corners.

Comparisons with ngspice
------------------------

tests/test_summing_amp_compare.py and tests/test_summing_amp_benches.py compare each predicted figure of the sizing report with ngspice on the schematic at tt. The figures below are the ones printed by ``python3 -m pytest -q tests/test_summing_amp_compare.py tests/test_summing_amp_benches.py -s`` after ``make all`` at commit 4f1d04f, in which all 102 tests passed.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Figure
     - Sizing
     - ngspice
     - Tolerance
   * - C0+ without the wiring estimate
     - 22.29 fF
     - 20.77 fF
     - 10%, an .ac of the cell with both gates driven together
   * - C0- without the wiring estimate
     - 19.65 fF
     - 19.60 fF
     - 10%
   * - C0 of the pair alone
     - 17.88 fF
     - 18.27 fF
     - 10%, an .ac of the pair alone
   * - alpha, how far the common source follows the gates
     - 0.8365
     - 0.8305
     - 5%, the same .ac
   * - gamma
     - 0.96228
     - 0.96382
     - 1.5%, a .tran of the schematic
   * - closed-loop gain
     - 2.6656
     - 2.6692
     - 1%, the same .tran
   * - gain-bandwidth
     - 82.7 MHz
     - 77.8 MHz
     - ratio 0.7 to 1.4
   * - open-loop gain at rest
     - 73.8 dB
     - 71.6 dB
     - 6 dB
   * - supply current
     - 70 uA
     - 69.7 uA
     - ratio 0.7 to 1.4
   * - phase margin in reset
     - 70.2 degrees
     - 72.1 degrees
     - 15 degrees
   * - phase margin in evaluation
     - 90.1 degrees
     - 90.1 degrees
     - 15 degrees

C0+ lies 6.8% below the sizing, the widest gap in the table. Most of it is SW1's junction capacitance. The sizing counts 4.4 fF for the off switch, now 4.04 um wide, junctions included, and the schematic leaves the junctions out because it carries no diffusion areas.

The planted fault tests/faults/gamma_inverted.patch makes the sizing's gamma (C0+ + sum(Cin)) / sum(Cin). The gamma comparison then fails by 7% (0.96387 from ngspice against 1.0392, in ``python3 -m pytest -q tests/test_summing_amp_compare.py -s -k gamma`` on a copy with the patch at commit 4f1d04f), and signoff's faults check counts it as caught.
