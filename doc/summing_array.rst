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

``karsum size`` writes the cell's xschem schematic, symbol and sized description from the same description as the other cells, and xschem writes its netlist. The unit is the carry-in weight C/15, a 2.8 um square plate of 17.4 fF at tt. Cf is the description's 6 units. Ce comes from the amplifier's sizing, Ce = Cf (40 / (15 gamma) - 1) - C0-, as whole units and a square trim for the rest. The sizing report at commit 4f1d04f gives:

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
     - 8
     - fg_minus to vref
     - 139.2 fF
   * - CTRIM
     - 3.25 x 3.25 um
     - fg_minus to vref
     - 23.12 fF

The sizing report (doc/reports/summing_array_sizing.md, rebuilt and compared by signoff) also gives the capacitor area of the whole digit. Each grid cell takes the generator's unit with its 1.2 um spacing, 25.78 um2, and each grid counts its dummy ring and its spare cells. The summing array's 7 x 8 grid in its ring takes 2,321 um2, each of the carry detector's two arrays 1,160 um2, the trim 31 um2 and the amplifier's Cc, 15.18 um square, 306 um2. That is 4,978 um2 in all against the 5,000 um2 that the area budget gives the capacitor arrays (``karsum size designs/sd4_digit.yaml`` at commit 4f1d04f).

Layout
------

layout/summing_array.py draws the cell from its sized description, with the unit and the trim drawn by the kit's Magic generator (layout/devices.tcl)::

    make build/gds/summing_array.gds

The pattern is chosen from the counts by karsum/arrays.py. The gate with fewer units (fg_minus, 14) takes the middle columns and fg_plus (40) the columns on both sides, so that each gate's top plates join along whole columns. Within each gate's cells every group takes mirrored pairs of cells through the array's centre. The odd groups are paired, carry_in_a with carry_in_b and x with y, and each pair's odd units take mirrored cells as near the centre as the gate's cells allow. The grid with the fewest cells, ring included, wins, and the two spare cells go to opposite corners next to the ring. The drawn pattern, top row first, with d a dummy, E and F the units of Ce and Cf, X and Y those of x and y, a and b the carry-in lines and A and B the inverted carry-out lines, is::

    d d d d d d d d d d
    d Y X Y E F X Y d d
    d Y X B F E B Y X d
    d Y X A F E Y Y X d
    d X A a E E b A X d
    d X Y X E F A X Y d
    d X Y B E F B X Y d
    d d Y X F E Y X Y d
    d d d d d d d d d d

Every group of two or more units has its centroid on the array's centre, except x and y, whose odd units put them 0.10 of a column pitch and 0.07 of a row pitch off it. carry_in_a and carry_in_b sit on either side of the middle columns, each 1.5 column pitches from the centre (the common-centroid check in ``make test`` at commit 77992ea).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Feature
     - How it is drawn
   * - dummy ring
     - a unit on every cell of the ring and of the two spare cells, with its top plate joined to its bottom plate on met4. The ring's top and bottom rows and its right column drop onto the vss plate through via2. The left column, where the row lines pass under it, is joined on met4 to the corners, and each spare dummy to the ring beside it.
   * - top plates
     - met4 strips along each column over the units' top-plate landings. fg_plus's columns meet a spine in the gap under the ring's top row and fg_minus's a spine in the gap over its bottom row. The column whose top cell is spare runs down and is linked to its neighbour in the bottom gap, well away from fg_minus's spine. Each gate leaves the array between the two dummies nearest the middle, fg_plus upward and fg_minus downward.
   * - bottom plates
     - met2 lines under each row of units, up to five in a row, one per bottom-plate net in that row, reaching met1 trunks left of the array. Each trunk carries its port's label.
   * - shield
     - a met2 plate on vss under the whole array, cut only where the row lines run, so every gap that a top-plate strip or spine crosses, and both exits, lie over vss. No met3 can lie between the units, because the kit wants 1.34 um from a MIM plate to other met3.
   * - trim
     - hung below the ring, under fg_minus's exit, which joins its top plate. Its bottom plate reaches the vref trunk on its own met2 line. Nothing else lies below it, so a larger trim from a later annotation fits without moving the array.
   * - ports
     - fg_plus and fg_minus are labelled on their met4 exits, the inputs, sum and vref on their met1 trunks, and vss on the met2 plate.

The cell is 64.0 um by 45.3 um, 2,897 um2, with its trunks, the trim and the plate's margins (signoff's figure summing_array.area_um2 in ``make test`` at commit 77992ea).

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

A unit is a MIM plate of the most common size, so the trim and the amplifier's Cc are left out, and an array is a cluster of units whose plates lie within 4 um of each other. tests/test_layout_check.py moves a group one pitch off the centre, removes a single's mirror, removes an edge dummy and ties an edge dummy to vdd, on copies of the built layouts and on small arrays drawn by the test, and each copy fails. A missing or garbled GDS fails too. In ``make test`` at commit 77992ea both array checks pass on this cell with a 10 x 9 grid at 5.86 um by 4.40 um, 36 dummies and the groups above, and the shield check judges 1.3 um2 of fg_plus's met4 outside the array, all over vss.

Sign-off
--------

signoff's drc (the kit's KLayout deck and Magic's full rules), lvs and pex pass on the cell. The dummies are shorted devices, which LVS drops, and the units of each capacitor merge into one device of its size. Magic extracts 412 fF of wiring in all (summing_array.wiring_fF in ``make test`` at commit 77992ea), half of it from the plates and lines to vss and the substrate.

The planted fault tests/faults/mim_spacing_cut.patch pushes one dummy of the bottom row 1.1 um up, so that its MIM plate stands 0.5 um from the unit of y above it, with a real gap between them (finding R9 of the design review). Only the placement is re-run. The planted copy fails capm.2a and capm.11 in both decks (``make test`` at commit 77992ea). signoff counts the entry that names drc:summing_array, caught by summing_array/capm.2a (``signoff run signoff/sd4_digit.toml`` at commit 83a88cb). It could not while the digit's layout was only missing, because signoff counts a cell's new drc items only when no item of the clean drc run errs, and the digit's item erred until the digit's cell was declared without a layout.

Gain from the layout
--------------------

The stage's gain depends on capacitance ratios only, so it can be recomputed from the extracted array and compared with the sizing. karsum/layout_gain.py reads the extracted netlist of summing_array, adds up the capacitance between every pair of nets, and forms

    ratio = (Ce + C0- of the array + C0- of the amplifier) / Cf
    gamma = sum(Cin) / (sum(Cin) + C0+ of the array + C0+ of the amplifier)

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Term
     - Capacitance
   * - Cf
     - every capacitance between fg_minus and sum
   * - Ce
     - every capacitance between fg_minus and vref
   * - C0- of the array
     - fg_minus to every other net (vss, fg_plus, the inputs and the substrate)
   * - sum(Cin)
     - fg_plus to the six inputs
   * - C0+ of the array
     - fg_plus to every other net
   * - C0- and C0+ of the amplifier
     - the pair and the off switch from the gm/ID and switch tables, without any wiring (19.65 fF and 22.29 fF in the sizing at commit 4f1d04f)

Each MIM device counts with the kit's area formula at tt, 2 fF/um2 times (w + 0.15 um)(l + 0.15 um). Dummy units have both plates on one net and add nothing. The wiring that Magic extracts between the plates' nets is added to the same pairs. To run the comparison, extract the array and pass the netlist to the command::

    signoff extract signoff/sd4_digit.toml summing_array
    python3 -m karsum.layout_gain build/extracted/summing_array.spice

``make test`` makes the netlist the same way before pytest. The command prints each capacitance in fF and in units, the ratio and gamma from the layout and from the sizing, and a last line ``layout_gain: summing_array PASS`` or ``FAIL`` with the reason, and it exits with status 0 only on PASS. The ratio must lie within half a unit of Ce over Cf (0.083) of the sizing's, so one unit more or less in Ce (0.167) or in Cf (0.25 to 0.34) fails. gamma must lie within 1%, about 8 fF on fg_plus.

The figures at commit 4f1d04f (``signoff extract signoff/sd4_digit.toml summing_array``, then ``python3 -m karsum.layout_gain build/extracted/summing_array.spice``, after ``make all``):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Layout
     - Sizing
     - Difference
   * - Cf
     - 111.43 fF
     - 104.43 fF
     - +6.7%
   * - Ce
     - 172.84 fF
     - 162.36 fF
     - +6.5%
   * - C0- of the array
     - 5.62 fF
     - 3 fF (estimate)
     -
   * - sum(Cin)
     - 743.87 fF
     - 696.20 fF
     - +6.8%
   * - C0+ of the array
     - 15.77 fF
     - 5 fF (estimate)
     -
   * - (Ce + C0-) / Cf
     - 1.7778
     - 1.7716
     - +0.0062, within 0.083
   * - gamma
     - 0.9513
     - 0.9623
     - -1.14%, past 1%

Every plate pair carries about 1.2 fF per unit (7%) of extracted capacitance on top of the model's area formula, on the carry detector's units as well. It scales every capacitor alike, so the ratios keep it out. The ratio holds. gamma lies 1.14% low, 0.14% past its tolerance, because the array alone puts 15.8 fF of wiring on fg_plus, 12.2 fF of it to the shield and the dummies, where the description estimates 5 fF for all of fg_plus's wiring. The miss is listed in signoff/pending. The annotation, which re-solves Ce with the extracted wiring of both the array and the amplifier, is not written yet, and until then the digit's level error carries this gain error, -0.9% at the array alone (gamma (1 + ratio) is 2.643 against the sizing's 2.667).

tests/test_layout_gain.py runs the comparison on netlists in the extracted form (tests/cases/summing_array_*.spice). The matching case passes, and the cases with one unit more or less in Ce or in Cf fail. An ngspice .ac run at 5 MHz drives each gate of the matching case with every other port held at 0 V, and the capacitances from its currents agree with the parsed Cf, Ce, sum(Cin), C0- and C0+ within 1%. A garbled line, a negative value, an empty file and a missing file each fail.

At the crossings
----------------

The four crossings of the specification's ranges, slow transistors with low passives and fast ones with high passives at either end of the temperature range (the summing amplifier's guide, section At the crossings, lists them), are corners of the sign-off configuration. The array has no bench of its own, and its drc, lvs and pex items do not depend on corners, so no figure of this cell changes with them. Every capacitor that sets a ratio is a cap_mim_m3_1 unit of one size, so the passive corners move them together and the ratios hold. The trim, a plate of another size, and the extracted wiring do not scale exactly with the units. The gain at each corner will be judged by the digit's level_error row once the codes bench exists.
