Results
=======

The figures below come from ``.ci/run`` on a fresh clone of commit c6bfd42, which runs every stage of ``make check`` on the sample (nor3_1, inv_1, buf_1 and nand2_1 in the kit, lvt and mvt flavours at tt_025C_1v80, ss_n40C_1v28 and ff_100C_1v95), run on 2026-12-20 with ngspice 45, Magic 8.3.629 and ``signoff`` 1.6c, unless a paragraph names another run. The variant figures are those of ``build/reports/variant_report.csv`` from that run.

Sign-off
--------

``signoff run signoff/sample.toml`` ends in SIGNOFF OPEN. Every delay, slew, capacitance, leakage and energy item of the arcs check passed (562 of 562), and so did logic (52 of 52), reference and faults (4 of 4: each of the four faults of the specification was caught). The liberty check is open on the eight rows of the kit flavour that is left out at ss_n40C_1v28 and ff_100C_1v95.

Median error of the kit cells' delays and slews against the kit's own tables, from ``signoff``'s reference check:

.. list-table::
   :header-rows: 1

   * - Corner
     - Median
     - Kit flavour
   * - tt_025C_1v80
     - 9.06%
     - written
   * - ss_n40C_1v28
     - 19.3%
     - left out
   * - ff_100C_1v95
     - 22.3%
     - left out

The tt_025C_1v80 figure is that of the sample run, the median of 6,980 entries, with buf_1 furthest from the kit's tables (9.85%). The other two come from ``signoff run --only reference`` on a configuration that lists the kit library at every corner (not committed), on a sample build of the code of commit 3ad8c2f, whose tables equal those of c6bfd42. At ss_n40C_1v28 inv_1 lies furthest from the kit's tables (32.1%), and at ff_100C_1v95 nor3_1 (23.0%). The earlier grid gave 8.9%, 22.57% and 22.75%.

Grids
-----

``make grids`` refined the four grids from the kit's 7 x 7 index in every flavour at the three sample corners. It ran 99 sessions over three passes (481, 1,000 and 1,402 CPU s as the runner printed them, 7 minutes 20 seconds on 8 workers), and left no miss.

.. list-table::
   :header-rows: 1

   * - Cell
     - Grid
     - Passes
     - Worst judged point of the last pass
   * - nor3_1
     - 15 x 21
     - 3
     - lvt B to Y fall_transition at ff_100C_1v95, 2.08% (0.76 ps)
   * - inv_1
     - 15 x 19
     - 3
     - lvt A to Y cell_fall at ff_100C_1v95, 3.24% (0.70 ps)
   * - buf_1
     - 9 x 11
     - 2
     - lvt A to X cell_rise at ff_100C_1v95, 2.33% (1.11 ps)
   * - nand2_1
     - 13 x 16
     - 3
     - kit A to Y rise_transition at tt_025C_1v80, 3.08% (0.81 ps)

The worst points lie past 2.5% but within 1 ps, so they pass the rule. Test refine-lvt-nor3-ff simulates lvt nor3_1 C to Y at ff_100C_1v95 at the quarter points of the grid over its last two slew intervals and every load from 24 fF up, where a draw outside the project had found misses of 5.02% and 5.06%. On the new grid the largest interpolation error there is 0.19 of the arc bound of 5% or 2 ps (cell_fall), against 1.10 of it (cell_fall, about 5.5%) on the earlier 11 x 7 grid, run by the same test.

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
     - 76.9 ps (ff_100C_1v95)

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

The variants leak within 3% of their twins, because the devices that set the worst edge of these cells are their PMOS, and pfet_01v8 at 0.15 um leaks far more than the kit's pfet_01v8_hvt. The NMOS that stay on nfet_01v8 save little, since the off PMOS carry most of the leakage.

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

``ocvolt check leakage`` ran every state of every cell written at the three sample corners (112 states of 28 cells and corners) from its own deck and found each within 5% or 10 pA of the written value. The two are the same device models solved at the same operating point, so they agree to the digits printed. The check is there to catch a state written under the wrong ``when``, at the wrong supply or temperature, or from a state that was not the one set.

Budget
------

``.ci/run`` on a fresh clone of commit c6bfd42 (8 cores, empty HOME) ended green in 8 minutes 41 seconds and printed "sample budget: 31.6 CPU minutes", the CPU time of every stage that it waited for. A run of commit 3ad8c2f, with the same decks and grids, printed 23.6 CPU minutes, and the sample on the earlier grids 26.0 to 28.4. The sessions of the sample build took, in CPU seconds as the runner printed them:

.. list-table::
   :header-rows: 1

   * - Step
     - Sessions
     - CPU s
   * - variant screening
     - 40
     - 98
   * - kit and lvt characterisation
     - 24
     - 750
   * - mvt characterisation, first candidates
     - 12
     - 347
   * - nor3_1 restore candidates, judged in part
     - 9
     - 42
   * - nor3_1 final candidate, in full
     - 3
     - 179
   * - direct leakage check
     - 28
     - 3

The rest is the tests (72 s of wall time), the extraction, ``ocvolt check grids`` (25 s), Yosys, and ``signoff`` with its four faults (104 s of wall time). The grid refinement runs only in ``make grids``, since the grids are committed.
