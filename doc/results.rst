Results
=======

The figures below come from ``.ci/run`` on a fresh clone of commit 3ebd471, which runs every stage of ``make check`` on the sample (nor3_1, a222oi_1, inv_1, buf_1 and nand2_1 in the kit, lvt and mvt flavours at tt_025C_1v80, ss_n40C_1v28 and ff_100C_1v95), run on 2026-12-20 with ngspice 45, Magic 8.3.629 and ``signoff`` 1.6c, unless a paragraph names another run. The variant figures are those of ``build/reports/variant_report.csv`` from that run.

Sign-off
--------

``signoff run signoff/sample.toml`` ended in SIGNOFF FAIL on that run, on one item of the arcs check: the rise and fall energy of lvt a222oi_1 from A1 at tt_025C_1v80, 10 ps and 0.5 fF, written as 41.25 fJ against 24.21 to 30.43 fJ in ngspice (design review DR-46). The energy of a table without ``when`` is now the mean over the states run. The other 1,319 items of the arcs check passed, every delay and slew of every a222oi_1 group among them, and so did logic (61 of 61), reference and faults (4 of 4). The liberty check is open on the twelve rows of ``signoff/pending`` that leave a cell out: the kit flavour at ss_n40C_1v28 and ff_100C_1v95, and lvt and mvt a222oi_1 at ff_100C_1v95.

Median error of the kit cells' delays and slews against the kit's own tables, from ``signoff``'s reference check:

.. list-table::
   :header-rows: 1

   * - Corner
     - Median
     - Kit flavour
   * - tt_025C_1v80
     - 6.57%
     - written
   * - ss_n40C_1v28
     - 19.3%
     - left out
   * - ff_100C_1v95
     - 22.3%
     - left out

The tt_025C_1v80 figure is the median of |own - kit| / kit over the 26,948 entries of ``build/signoff/sample/models/reference.tt_025C_1v80.csv`` from the run of 3ebd471, which ``signoff`` passed. By cell it is 6.19% for a222oi_1 (19,968 entries, 5.02% over the 7,488 of its tables without ``when`` and 8.36% over the 12,480 of its fastest groups, which ``signoff`` compares with the kit's single table of each arc), 9.86% for buf_1, 9.52% for inv_1, 8.34% for nand2_1 and 9.56% for nor3_1. The other two figures come from ``signoff run --only reference`` on a configuration that lists the kit library at every corner (not committed), on a sample build of commit 3ad8c2f with the four earlier cells. At ss_n40C_1v28 inv_1 lies furthest from the kit's tables (32.1%), and at ff_100C_1v95 nor3_1 (23.0%). They were not measured again with a222oi_1 or with the present step bound.

Side states
-----------

The screen of a222oi_1 gave, at every sample corner and in every flavour, one or two slowest states an arc and, over the three corners together, the fastest states below. Test sidestates-r2-1 timed A1 to Y on a library written from a 3 x 3 grid at 122 ps and 5.74 fF: OpenSTA's max path was 409.9 ps and its min path 275.8 ps, against 409.9 ps and 275.7 ps for the slowest and the fastest of the nine states in the test's own deck. The same arrivals held after an SDF round trip (test sidestates-sdf). The ratio of the table without ``when`` to the fastest group for Y rising from A1 at 10 ps and 65.9 fF was 1.488, against 1.5 from the PMOS resistances (test sidestates-hand-ratio).

.. list-table::
   :header-rows: 1

   * - Arc
     - Fastest states (kit flavour)
   * - A1 to Y
     - A2&!B1&!B2&!C1&!C2, A2&!B1&B2&!C1&C2
   * - B1 to Y
     - !A1&!A2&B2&!C1&!C2, !A1&A2&B2&!C1&C2
   * - C1 to Y
     - !A1&!A2&!B1&!B2&C2

A2, B2 and C2 mirror A1, B1 and C1.

Grids
-----

The grids were refined again, because the step bound of the transients changed (a fifteenth of the output slew against a thirtieth). ``ocvolt characterise -regrid`` refined the four support and nor3_1 grids from the kit's 7 x 7 index in every flavour at the three sample corners, over three passes that the runner printed as 547, 1,376 and 2,149 CPU s (the first pass partly from the cache of a run that was stopped, and the machine shared with other runs). a222oi_1 was refined alone, with the claim of its variant, in 9 sessions a pass. Its last run printed 879 CPU s for the first pass (three sessions, six from the cache), 6,092 for the second (from the cache) and 12,853 for the third, about 1,400 CPU s a session of 10,000 points.

.. list-table::
   :header-rows: 1

   * - Cell
     - Grid
     - Passes
     - Worst judged point of the last pass
   * - nor3_1
     - 15 x 21
     - 3
     - kit A to Y fall_transition at ff_100C_1v95, 1.91% (0.76 ps)
   * - inv_1
     - 15 x 19
     - 3
     - lvt A to Y cell_fall at ff_100C_1v95, 3.43% (0.74 ps)
   * - buf_1
     - 9 x 11
     - 2
     - lvt A to X cell_rise at ff_100C_1v95, 2.32% (1.11 ps)
   * - nand2_1
     - 13 x 16
     - 3
     - kit A to Y rise_transition at tt_025C_1v80, 3.32% (0.81 ps)
   * - a222oi_1
     - 13 x 24
     - 3
     - lvt C1 to Y fall_transition at ff_100C_1v95, 6.87% (20.4 ps), a miss

The worst points of the support cells and nor3_1 lie past 2.5% but within 1 ps, so they pass the rule. a222oi_1 is left with 44 judged points that miss, all in the fall_transition tables of B1, B2, C1 and C2 to Y of the lvt and mvt flavours at ff_100C_1v95 (the two netlists have the same devices), near 1.4 ns input slew and 3.7 fF. Both flavours are left out of their ff_100C_1v95 libraries and listed in ``signoff/pending`` (design review DR-45). Test refine-lvt-nor3-ff simulates lvt nor3_1 C to Y at ff_100C_1v95 at the quarter points of the grid over its last two slew intervals and every load from 24 fF up, where a draw outside the project had found misses of 5.02% and 5.06%, and passes on the new grid.

Variants
--------

Every variant was accepted. The screening classified every device of nor3_1 as setting the worst edge (design review DR-16). The variant with all six fast failed step 4 at 80 table points, and the restore loop gave back X3, X2 and X5, the three NMOS, with 59, 33 and then no points failing. The accepted nor3_1 variant has its three PMOS on pfet_01v8 and its NMOS on the kit's nfet_01v8.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fast devices
     - Worst edge, most against the kit cell
     - Faster edge, most slowed
   * - nor3_1
     - X0 X1 X4 (PMOS)
     - -18.6% (ff_100C_1v95)
     - 41.7 ps (ff_100C_1v95)
   * - inv_1
     - X1 (PMOS)
     - -20.0% (tt_025C_1v80)
     - 65.0 ps (ff_100C_1v95)
   * - buf_1
     - all four
     - -3.0% (ff_100C_1v95)
     - none slowed
   * - nand2_1
     - X0 X3 (PMOS)
     - -20.1% (ff_100C_1v95)
     - 77.0 ps (ff_100C_1v95)
   * - a222oi_1
     - all twelve
     - -0.56% (ff_100C_1v95)
     - none slowed

The screening classified all twelve devices of a222oi_1 as setting the worst edge. Moved alone, each PMOS shortens an arc's worst edge by 28% to 32% at its best screening point, and each NMOS by 0.8% to 2.4%, in both cases by more than it shortens the other edge there. The variant with every device fast passed step 4 at the first candidate, so it equals the twin in every device and leaks as much. At every table point its worst edge lies at least 21.1% below the kit cell's at tt_025C_1v80, 40.6% at ss_n40C_1v28 and 0.56% at ff_100C_1v95.

The worst-edge column gives the largest change of an arc's worst delay over every table point and corner, so every variant is faster than its kit cell everywhere. The faster edge slows most at the slowest input slew into the smallest loads, where the kit cell's faster edge is a few picoseconds or negative (the output crosses 50% before the input does), so a percentage means little there.

Mean leakage over every input vector:

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Kit
     - Twin (lvt)
     - Variant (mvt)
     - Variant against kit
   * - nor3_1
     - tt_025C_1v80
     - 1.48 pW
     - 117.6 pW
     - 116.6 pW
     - 79 times
   * - nor3_1
     - ss_n40C_1v28
     - 9.6 fW
     - 10.4 fW
     - 10.2 fW
     - 1.07 times
   * - nor3_1
     - ff_100C_1v95
     - 143 pW
     - 40.6 nW
     - 40.3 nW
     - 281 times
   * - inv_1
     - ff_100C_1v95
     - 225 pW
     - 83.1 nW
     - 82.7 nW
     - 367 times
   * - nand2_1
     - ff_100C_1v95
     - 223 pW
     - 83.0 nW
     - 82.7 nW
     - 371 times
   * - a222oi_1
     - tt_025C_1v80
     - 2.21 pW
     - 254.9 pW
     - 254.9 pW
     - 115 times
   * - a222oi_1
     - ss_n40C_1v28
     - 16.3 fW
     - 18.7 fW
     - 18.7 fW
     - 1.15 times
   * - a222oi_1
     - ff_100C_1v95
     - 299 pW
     - 85.8 nW
     - 85.8 nW
     - 287 times

The variants of nor3_1, inv_1 and nand2_1 leak within 3% of their twins, because the devices that set the worst edge of these cells are their PMOS, and pfet_01v8 at 0.15 um leaks far more than the kit's pfet_01v8_hvt. The NMOS that stay on nfet_01v8 save little, since the off PMOS carry most of the leakage.

Leakage
-------

``build/reports/leakage.csv`` gives, for each cell, flavour and corner, the mean over every input vector of the total current (the power of every source over the supply), its subthreshold, gate and junction parts, and the variant's mean against the kit cell and the twin. The kit's device models do not model gate tunnelling (igcmod and igbmod are 0), so gate current reads zero on sky130.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Flavour
     - Total
     - Subthreshold
     - Junction
   * - nor3_1
     - ff_100C_1v95
     - kit
     - 73.5 pA
     - 71.0 pA
     - 2.44 pA
   * - nor3_1
     - ff_100C_1v95
     - lvt
     - 20.8 nA
     - 20.8 nA
     - 2.27 pA
   * - nor3_1
     - ff_100C_1v95
     - mvt
     - 20.7 nA
     - 20.7 nA
     - 2.26 pA
   * - nor3_1
     - tt_025C_1v80
     - kit
     - 0.82 pA
     - 0.82 pA
     - 4.7 fA
   * - nor3_1
     - ss_n40C_1v28
     - kit
     - 7.5 fA
     - 5.1 fA
     - 2.4 fA
   * - a222oi_1
     - ff_100C_1v95
     - kit
     - 153.5 pA
     - 148.4 pA
     - 5.03 pA
   * - a222oi_1
     - ff_100C_1v95
     - lvt
     - 44.0 nA
     - 44.0 nA
     - 4.86 pA

``ocvolt check leakage`` ran every state of every cell written at the three sample corners (112 states of 28 cells and corners) from its own deck and found each within 5% or 10 pA of the written value. The two are the same device models solved at the same operating point, so they agree to the digits printed. The check is there to catch a state written under the wrong ``when``, at the wrong supply or temperature, or from a state that was not the one set.

Budget
------

``.ci/run`` on a fresh clone of commit 3ebd471 (8 cores, empty HOME) took 49 minutes 57 seconds and printed "sample budget: 179.0 CPU minutes", against 31.6 for the four cells without a222oi_1 (commit c6bfd42). a222oi_1 alone took 7,711 CPU s (128.5 CPU minutes) in the sample build, as the runner printed it: 678 s in 26 sessions of variant screening, 521 s in 10 side-state screening sessions, and 6,512 s in 9 characterisation sessions of about 5,600 to 6,200 points (the kit and lvt flavours and the mvt candidate at the three corners). The four other cells took 1,412 CPU s of characterisation and 151 CPU s of variant screening. The stages took 250 s (tests), 2,336 s (sample), 239 s (check grids, of which about 180 s is a222oi_1's three passes keyed again) and 164 s (``signoff``) of wall time.

At 0.11 to 0.12 CPU s a table point of a222oi_1, its 18 series of side states on a 13 x 24 grid make the sample's largest cost, and the three cells still to come would take the sample past 240 CPU minutes at this rate.

