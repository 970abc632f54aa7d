Summing capacitor array
=======================

The summing array holds every capacitor of the digit's summing stage. Six inputs couple onto the summing gate fg_plus, Cf couples the inverting gate fg_minus to sum and Ce couples it to vref ("Multiple-Input Neuron MOS Operational Amplifier for Voltage-Mode Multivalued Full Adders", section II). The summing amplifier's gain is set by their ratios,

    dVout = gamma (1 + (Ce + C0-) / Cf) dV(weighted inputs),   gamma = sum(Cin) / (sum(Cin) + C0+),

so every capacitor that sets a ratio is a cap_mim_m3_1 unit of one size, and the kit's capacitor corners and edge bias move all of them alike. The one exception is the trim of Ce, a single capacitor of another size that takes up what whole units leave of Ce. The array is a cell of its own, so its ratios, its checks and its sign-off stand before the digit is assembled.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Use
   * - x, y
     - in
     - digit inputs, 15 units each onto fg_plus
   * - carry_in_a, carry_in_b
     - in
     - carry lines from the lower digit, 1 unit each onto fg_plus
   * - carry_out_a_n, carry_out_b_n
     - in
     - inverted carry lines of the carry detector, 4 units each onto fg_plus
   * - sum
     - in
     - the amplifier's output, the bottom plate of Cf
   * - vref
     - in
     - VDD/2, the bottom plate of Ce and of the trim
   * - fg_plus, fg_minus
     - inout
     - the amplifier's two floating gates, the top plates of every active unit
   * - vss
     - inout
     - ground of the dummy units and of the shield

Sizing
------

``karsum size`` writes the cell's xschem schematic, symbol and sized description from the same description as the other cells, and xschem writes its netlist. The unit is the carry-in weight C/15, a 2.8 um square plate of 17.4 fF at tt. Cf is the description's 6 units. Ce comes from the amplifier's sizing, Ce = Cf (40 / (15 gamma) - 1) - C0-, as whole units and a square trim for the rest. There Cf, C0- and gamma hold the floating gates' wiring from the annotation of the extracted digit (the digit's guide, section Annotation). The sizing report at commit 46c20f7 gives:

.. list-table::
   :header-rows: 1
   :widths: 24 16 30 30

   * - Capacitor
     - Units
     - Plates
     - At tt
   * - CX, CY
     - 15 each
     - fg_plus to x, y
     - 261.1 fF each
   * - CCARRY_IN_A, CCARRY_IN_B
     - 1 each
     - fg_plus to carry_in_a, carry_in_b
     - 17.4 fF each
   * - CCARRY_OUT_A_N, CCARRY_OUT_B_N
     - 4 each
     - fg_plus to carry_out_a_n, carry_out_b_n
     - 69.6 fF each
   * - CF
     - 6
     - fg_minus to sum
     - 104.4 fF
   * - CE
     - 7
     - fg_minus to vref
     - 121.8 fF
   * - CTRIM
     - 3.38 x 3.38 um
     - fg_minus to vref
     - 24.92 fF

The sizing report (doc/reports/summing_array_sizing.md, rebuilt and compared by signoff) also gives the capacitor area of the whole digit. Each grid cell takes the generator's unit with its 1.2 um spacing, 25.78 um2, and each grid counts its dummy ring and its spare cells. The summing array's 7 x 8 grid in its ring takes 2,321 um2, each of the carry detector's two arrays 1,160 um2, the trim 32 um2 and the amplifier's Cc, 15.61 um square, 321 um2. That is 4,995 um2 in all against the 5,000 um2 that the area budget gives the capacitor arrays (``karsum size designs/sd4_digit.yaml`` at commit 46c20f7).

Layout
------

layout/summing_array.py draws the cell from its sized description, with the unit and the trim drawn by the kit's Magic generator (layout/devices.tcl)::

    make build/gds/summing_array.gds

The pattern is chosen from the counts by karsum/arrays.py. The gate with fewer units (fg_minus, 13) takes the middle columns and fg_plus (40) the columns on both sides, so that each gate's top plates join along whole columns. Within each gate's cells every group takes mirrored pairs of cells through the array's centre. The odd groups are paired, carry_in_a with carry_in_b and x with y, and each pair's odd units take mirrored cells as near the centre as the gate's cells allow. The grid with the fewest cells, ring included, wins, and fg_plus's two spare cells go to opposite corners next to the ring.

fg_minus's 13 units leave one of its 14 cells free. Ce, the odd group on that gate, is placed as if it had 8 units, and its cell nearest the centre is freed (row 3, column 3 of the 7 x 8 grid, counted from 0 at the lower left). No vss reaches a cell between the two halves of fg_plus, so the free cell's unit is joined like a dummy and fg_minus's column strip runs over it, which puts both its plates on fg_minus. LVS drops it as it drops the dummies. When two middle cells are free, as in the planted fault with Cf at 5 units, the two smallest odd groups are padded by one unit each.

The drawn pattern, top row first, with d a dummy, f the free cell, E and F the units of Ce and Cf, X and Y those of x and y, a and b the carry-in lines and A and B the inverted carry-out lines, is::

    d d d d d d d d d d
    d Y X Y E F X Y d d
    d Y X B F E B Y X d
    d Y X A F E Y Y X d
    d X A a f E b A X d
    d X Y X E F A X Y d
    d X Y B E F B X Y d
    d d Y X F E Y X Y d
    d d d d d d d d d d

Every group of two or more units has its centroid on the array's centre, except x and y, whose odd units put them 0.10 of a column pitch and 0.07 of a row pitch off it, and Ce, which the free cell puts 0.07 of a column pitch off it. carry_in_a and carry_in_b sit on either side of the middle columns, each 1.5 column pitches from the centre (the pattern that karsum/arrays.py gives for the sized array at commit b98a364).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Feature
     - How it is drawn
   * - dummy ring
     - a unit on every cell of the ring and of the two spare cells, with its top plate joined to its bottom plate on met4. The ring's top and bottom rows and its right column drop onto the vss plate through via2. The left column, where the row lines pass under it, is joined on met4 to the corners, and each spare dummy to the ring beside it.
   * - top plates
     - met4 strips along each column over the units' top-plate landings, and over the free cell in fg_minus's column. fg_plus's columns meet a spine in the gap under the ring's top row and fg_minus's a spine in the gap over its bottom row. The column whose top cell is spare runs down and is linked to its neighbour in the bottom gap, well away from fg_minus's spine. Each gate leaves the array between the two dummies nearest the middle, fg_plus upward and fg_minus downward.
   * - bottom plates
     - met2 lines under each row of units, up to five in a row, one per bottom-plate net in that row, reaching met1 trunks left of the array. Each trunk carries its port's label.
   * - shield
     - a met2 plate on vss under the whole array, cut only where the row lines run, so every gap that a top-plate strip or spine crosses, and both exits, lie over vss. No met3 can lie between the units, because the kit wants 1.34 um from a MIM plate to other met3.
   * - trim
     - hung below the ring beside fg_minus's exit, 2.2 um to its right, and joined to it by a met4 stub onto its top plate. The exit runs on down past the trim to the cell's lower edge, where the digit's shield can rise under it clear of the trim's plates. The trim's bottom plate reaches the vref trunk on its own met2 line.
   * - ports
     - fg_plus and fg_minus are labelled on their met4 exits, the inputs, sum and vref on their met1 trunks, and vss on the met2 plate.

The cell is 64.00 um by 45.39 um, 2,905 um2, with its trunks, the trim and the plate's margins (signoff's figure summing_array.area_um2 in ``signoff run signoff/sd4_digit.toml`` at commit 46c20f7).

Layout checks
-------------

Three checks of the project's own read the GDS alone and trace nets from the labelled ports with KLayout's LayoutToNetlist (karsum/layout_check.py). ``make checks`` runs them on this cell and on both arrays of the carry detector.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Check
     - Passes when
   * - common centroid
     - in every array, each group of two or more units (units with one pair of top-plate and bottom-plate nets) has its centroid within a quarter of a pitch of the array's centre along each axis, and every single unit lies within 1.5 pitches of the centre with a single unit of the same gate on its mirrored cell
   * - dummies
     - every edge cell of every array holds a unit whose two plates are on vss
   * - shield
     - every routing shape of fg_plus and fg_minus outside the arrays lies over a vss shape on a lower layer (the amplifier's guide gives the rule in full)

A unit is a MIM plate of the most common size, so the trim and the amplifier's Cc are left out, and an array is a cluster of units whose plates lie within 4 um of each other. A unit with both plates on one net other than vss, such as the free cell, belongs to no group, and the check counts it in its note. tests/test_layout_check.py moves a group one pitch off the centre, removes a single's mirror, mirrors a single with a shorted unit, removes an edge dummy, ties an edge dummy to vdd and puts a shorted unit on the edge, on copies of the built layouts and on small arrays drawn by the test, and each copy fails. A shorted unit in the middle that mirrors the odd unit of a group of 7 passes both array checks. A missing or garbled GDS fails too. At commit b98a364 (``python3 -m karsum.layout_check`` with common-centroid, dummies and shield on build/gds/summing_array.gds) both array checks pass on this cell with a 10 x 9 grid at 5.86 um by 4.40 um, 36 dummies, one unit shorted to fg_minus and the groups above, and the shield check judges 1.32 um2 of fg_plus's met4 outside the array, all over vss.

Sign-off
--------

signoff's drc (the kit's KLayout deck and Magic's full rules), lvs and pex pass on the cell. The dummies and the free cell are shorted devices, which LVS drops, and the units of each capacitor merge into one device of its size. Magic extracts 412 fF of wiring in all (summing_array.wiring_fF in ``make test`` at commit 77992ea), half of it from the plates and lines to vss and the substrate.

The planted fault tests/faults/mim_spacing_cut.patch pushes one dummy of the bottom row 1.1 um up, so that its MIM plate stands 0.5 um from the unit of y above it, with a real gap between them (finding R9 of the design review). Only the placement is re-run. The planted copy fails capm.2a and capm.11 in both decks (``make test`` at commit 77992ea). signoff counts the entry that names drc:summing_array, caught by summing_array/capm.2a (``signoff run signoff/sd4_digit.toml`` at commit 83a88cb). It could not while the digit's layout was only missing, because signoff counts a cell's new drc items only when no item of the clean drc run errs, and the digit's item erred until the digit's cell was declared without a layout.

Gain from the layout
--------------------

The stage's gain depends on capacitance ratios only, so it can be recomputed from the extraction and compared with the sizing. The comparison reads the extracted netlist of the whole digit, because the sizing takes the gates' wiring from the digit's annotation, and the amplifier and the routes to it load the gates as well as the array. karsum/layout_gain.py adds up the capacitance between every pair of nets and forms

    ratio = (Ce + C0- of the layout + C0- of the amplifier) / Cf
    gamma = sum(Cin) / (sum(Cin) + C0+ of the layout + C0+ of the amplifier)

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Term
     - Capacitance
   * - Cf
     - every capacitance between fg_minus and sum, units and wiring
   * - Ce
     - the units and the trim between fg_minus and vref
   * - C0- of the layout
     - fg_minus to every other net (vss, the substrate, fg_plus, the inputs and the amplifier's inner nets), with its wiring to vref
   * - sum(Cin)
     - fg_plus to the six inputs, units and wiring
   * - C0+ of the layout
     - fg_plus to every other net
   * - C0- and C0+ of the amplifier
     - the pair and the off switch from the gm/ID and switch tables, without any wiring (19.77 fF and 22.29 fF in the run below)

Each MIM device counts with the kit's area formula at tt, 2 fF/um2 times (w + 0.15 um)(l + 0.15 um). A unit with both plates on one net adds nothing, which covers the dummies and the free cell. The carry detector's MIMs and the transistors add nothing either, because the tables carry the devices on the gates. The command also counts the MIMs between each pair of nets by size and fails when a count differs from the sizing's, so that an exchange that keeps sum(Cin), such as x's 15 units on carry_in_a, is still caught. To run the comparison, extract the digit and pass the netlist to the command::

    make build/extracted/sd4_digit.spice
    python3 -m karsum.layout_gain build/extracted/sd4_digit.spice

``make test`` makes the netlist the same way before pytest. The command prints each capacitance in fF and in units beside the sizing's, the ratio and gamma from the layout and from the sizing, and a last line ``layout_gain: sd4_digit PASS`` or ``FAIL`` with the reason, and it exits with status 0 only on PASS. The ratio must lie within half a unit of Ce over Cf (0.077) of the sizing's, so one unit more or less in Ce (0.154) or in Cf (0.26 to 0.35) fails. gamma must lie within 1%, about 8 fF on fg_plus.

The figures at commit b98a364 (``make build/extracted/sd4_digit.spice``, then ``python3 -m karsum.layout_gain build/extracted/sd4_digit.spice``):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Layout
     - Sizing
     - Difference
   * - Cf
     - 113.07 fF
     - 113.07 fF
     - 0
   * - Ce
     - 146.76 fF
     - 146.76 fF
     - 0
   * - C0- of the layout
     - 51.21 fF
     - 51.21 fF
     - 0
   * - sum(Cin)
     - 744.12 fF
     - 744.12 fF
     - 0
   * - C0+ of the layout
     - 50.03 fF
     - 50.03 fF
     - 0
   * - (Ce + C0-) / Cf
     - 1.9257
     - 1.9257
     - +0.0000, within 0.077
   * - gamma
     - 0.9114
     - 0.9114
     - -0.00%, within 1%

The 54 MIMs on the gates, 53 units and the trim, match the sizing's count. The two columns agree because the sizing reads its wiring from the annotation of this same extraction, so the comparison mainly holds the drawn units and the trim to the sizing. A redraw that moves a gate's wiring by more than one grid step of the trim fails the annotation's own check (the digit's guide, section Annotation). Every unit of fg_plus carries about 1.2 fF of extracted wiring to its input on top of the area formula, 18.0 fF on x's 15 units. The sizing now counts that wiring in sum(Cin) and the 8.64 fF from fg_minus to sum in Cf. Against the array alone at commit 4f1d04f, with the description's wiring estimates, gamma lay 1.14% low. That miss closed with the annotation.

tests/test_layout_gain.py runs the comparison on a netlist in the form of Magic's flat extraction of the digit (tests/cases/layout_gain_digit.spice), against a sizing from its own description and annotation in the same folder. The matching case passes. One unit more or less in Ce or in Cf fails on the ratio and on the count, wiring that moves the ratio or gamma to 0.98 of its tolerance passes and to 1.02 fails on either side, and a trim one grid step larger, a missing trim, a unit of x on carry_in_a and a unit between the gates each fail on the count. An ngspice .ac run at 5 MHz drives each gate of the matching case with every other net held at 0 V, and the capacitances from its currents agree with the parsed Cf, sum(Cin) and both gates' totals within 1%. A garbled line, a negative value, a plate that nothing drives, an empty file and a missing file each fail.

At the crossings
----------------

The four crossings of the specification's ranges, slow transistors with low passives and fast ones with high passives at either end of the temperature range (the summing amplifier's guide, section At the crossings, lists them), are corners of the sign-off configuration. The array has no bench of its own, and its drc, lvs and pex items do not depend on corners, so no figure of this cell changes with them. Every capacitor that sets a ratio is a cap_mim_m3_1 unit of one size, so the passive corners move them together and the ratios hold. The trim, a plate of another size, and the extracted wiring do not scale exactly with the units. The digit's level_error row judges the gain at every corner on the extracted digit (the digit's guide, section Figures).
