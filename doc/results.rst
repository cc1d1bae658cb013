Results
=======

The figures below come from ``make check`` on the sample (nor3_1, inv_1, buf_1 and nand2_1 in the kit, lvt and mvt flavours at tt_025C_1v80, ss_n40C_1v28 and ff_100C_1v95), run on 2026-12-19 with ngspice 45, Magic 8.3.629 and ``signoff`` 1.6c. The variant figures are those of ``build/reports/variant_report.csv`` from that run.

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
     - 8.9%
     - written
   * - ss_n40C_1v28
     - 22.5%
     - left out
   * - ff_100C_1v95
     - 22.7%
     - left out

The tt_025C_1v80 figure is that of the sample run. The other two come from a ``signoff`` run on the same build with the kit library listed at every corner, before the kit flavour was left out there. At ss_n40C_1v28 inv_1 lies furthest from the kit's tables (33.4%), and at ff_100C_1v95 nand2_1 (23.8%).

Variants
--------

Every variant was accepted. The screening classified every device of nor3_1 as setting the worst edge (design review DR-16), the variant with all six fast was 13% slower than the kit cell at ff_100C_1v95 and slow input slews, and the restore loop gave back X3, X2 and X5, the three NMOS. The accepted nor3_1 variant has its three PMOS on pfet_01v8 and its NMOS on the kit's nfet_01v8.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fast devices
     - Worst edge, most against the kit cell
     - Faster edge, most slowed
   * - nor3_1
     - X0 X1 X4 (PMOS)
     - -18.6% (ff_100C_1v95)
     - 41.6 ps (ff_100C_1v95)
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

``.ci/run`` on a fresh clone on 2026-12-20 (8 cores, empty HOME) ended green in 7 minutes and printed "sample budget: 28.4 CPU minutes", the CPU time of every stage that it waited for. The sessions of the sample build took, in CPU seconds as the runner printed them:

.. list-table::
   :header-rows: 1

   * - Step
     - Sessions
     - CPU s
   * - variant screening
     - 40
     - 155
   * - kit and lvt characterisation
     - 24
     - 618
   * - mvt characterisation, first candidates
     - 12
     - 297
   * - nor3_1 restore candidates, judged in part
     - 9
     - 56
   * - nor3_1 final candidate, in full
     - 3
     - 120
   * - direct leakage check
     - 28
     - 5

The rest is the tests (73 s of wall time), the extraction, Yosys, and ``signoff`` with its four faults (94 s of wall time). The grid refinement, 214 CPU s for the four cells, runs only in ``make grids``, since the grids are committed.

