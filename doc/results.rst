Results
=======

The project has three builds (README, Use). The sample (nor3_1 and the support cells at tt_025C_1v80, ss_n40C_1v28 and ff_100C_1v95 in the kit, lvt and mvt flavours) and sample-tt (a222oi_1, mux2i_2 and the support cells at tt_025C_1v80 in the kit and mvt flavours, the mvt netlists from the committed claims) run in CI. The corners build (every built cell at the three sample corners in three flavours, the variants derived afresh) is run by ``make corners``. The Sign-off, Grids and Budget sections give the runs of commit 753abb9, which brought the grids per arc at each corner, the tables without ``when`` written as the worst case and one simulation per netlist: ``.ci/run`` on a fresh clone with an empty HOME, held to two cores with ``taskset -c 0,1``, ``make grids``, and ``make corners`` and ``make kit-medians`` on the corners build, all on 2026-12-21 with ngspice 45, Magic 8.3.629 and ``signoff`` 1.6c. The other sections come from ``.ci/run`` on a fresh clone of commit eada283, whose sample held all six cells at the three corners, as the corners build does now, and whose variant figures are those of its ``build/reports/variant_report.csv``. The corners build of 753abb9 derived the same variant for every cell, as ``ocvolt check variants`` on it shows.

Sign-off
--------

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - Checks passed
     - Open
   * - signoff/sample.toml (CI)
     - SIGNOFF OPEN
     - lock, reference, logic (52 of 52), arcs (562 of 562), goals, faults (4 of 4)
     - liberty, 104 of 112 items, the four kit cells left out at ss_n40C_1v28 and ff_100C_1v95
   * - signoff/sample-tt.toml (CI)
     - SIGNOFF PASS
     - lock, liberty (39 of 39), reference, logic (15 of 15), arcs (534 of 534), goals
     - none
   * - signoff/corners.toml (``make corners``)
     - SIGNOFF OPEN
     - lock, reference, logic (78 of 78), arcs (2,131 of 2,131), goals
     - liberty, 150 of 162 items, the six kit cells left out at ss_n40C_1v28 and ff_100C_1v95

Every open item is a named row of ``signoff/pending``. lvt and mvt a222oi_1 are written at ss_n40C_1v28 and ff_100C_1v95 now, and ``signoff``'s arcs check passes them there (design review DR-74 and DR-75). The goal of each configuration bounds ``signoff``'s figure kit_median_error_tt_025C_1v80_extracted_pct, which is missing, and fails the goal, where the reference check compared nothing at the typical corner.

Median error of the kit cells' delays and slews against the kit's own tables, from ``signoff``'s reference check:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cells
     - Median
     - Entries
     - Furthest cell
     - Kit flavour
     - Run
   * - tt_025C_1v80
     - nor3_1, inv_1, buf_1, nand2_1
     - 9.17%
     - 4,108
     - buf_1, 10%
     - written
     - ``.ci/run`` of 753abb9, signoff/sample.toml
   * - tt_025C_1v80
     - a222oi_1, mux2i_2, inv_1, buf_1, nand2_1
     - 7.55%
     - 13,420
     - mux2i_2, 10%
     - written
     - ``.ci/run`` of 753abb9, signoff/sample-tt.toml
   * - tt_025C_1v80
     - all six
     - 7.58%
     - 15,196
     - mux2i_2, 10%
     - written
     - ``make kit-medians``
   * - ss_n40C_1v28
     - all six
     - 15.71%
     - 10,584
     - inv_1, 32%
     - left out
     - ``make kit-medians``
   * - ff_100C_1v95
     - all six
     - 13.36%
     - 19,360
     - nor3_1, 23.2%
     - left out
     - ``make kit-medians``

``make kit-medians`` writes the kit library of the corners build at every corner, runs ``signoff``'s reference check on a configuration that lists it everywhere (build/kit-medians.toml, generated from signoff/corners.toml), and writes the corners build's libraries again. ``signoff/kit_left_out`` takes the two left-out corners from that run. With one grid a cell (commit 25295d5) the medians were 7.10% at tt_025C_1v80 (33,440 entries), 15.71% at ss_n40C_1v28 (28,980) and 15.45% at ff_100C_1v95 (33,440). The entries are fewer now because the grids hold fewer points, and ss_n40C_1v28 is compared over the kit's own slews up to 5 ns. The sample's own median at tt_025C_1v80 is the highest of the three, because its cells are the small ones, and lies 0.83 points inside the 10% limit.

On the run of eada283, the tt_025C_1v80 median of the six cells was 7.10%, by cell 6.27% for a222oi_1, 9.72% for mux2i_2 (7,072 entries), 9.93% for buf_1, 9.68% for inv_1, 8.45% for nand2_1 and 9.62% for nor3_1. Each group of mux2i_2 is compared with the kit's table of its pin pair. Its tables without ``when`` lie 9.12% (A0) and 7.24% (A1) from the kit's, its fastest groups 7.95% to 12.94%, and the S to Y groups 8.69% under ``!A0&A1`` (negative) and 12.58% under ``A0&!A1`` (positive). The S to Y rise delays lie a median 11.1% below the kit's and the fall delays 0.2% above.

Side states
-----------

The screen of a222oi_1 gave, at every sample corner and in every flavour, one or two slowest states an arc and, over the three corners together, the fastest states below. Test sidestates-r2-1 timed A1 to Y on a library written from a 3 x 3 grid at 122 ps and 5.74 fF: OpenSTA's max path was 409.9 ps and its min path 275.8 ps, against 409.9 ps and 275.7 ps for the slowest and the fastest of the nine states in the test's own deck. The same arrivals held after an SDF round trip (test sidestates-sdf). These tests printed the same figures when run on their own with the decks of eada283. The ratio of the table without ``when`` to the fastest group for Y rising from A1 at 10 ps and 65.9 fF was 1.488, against 1.5 from the PMOS resistances (test sidestates-hand-ratio).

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

Non-unate arcs
--------------

The screen of mux2i_2 gave the same states at every corner and in every flavour. A0 to Y and A1 to Y have two side states each, and both are slowest somewhere and fastest on one edge, so each arc has its table without ``when`` and a group under each full ``when``. S to Y has one state a sense and is written as two groups, ``positive_unate`` under ``A0&!A1`` and ``negative_unate`` under ``!A0&A1``, with no fastest group. In ``signoff``'s arcs check at tt_025C_1v80 the lvt S to Y groups read, for example, 198.1 ps against 198.1 ps in ngspice (Y falling under ``A0&!A1`` at 282 ps and 10.0 fF) and 402.1 ps against 402.1 ps (Y rising under ``!A0&A1`` at 863 ps and 18.0 fF).

fa_1 is not in the sample. Test nonunate-fa-second-delay builds it in the kit flavour at tt_025C_1v80 on a 3 x 3 grid of its kit index and times A to SUM with a deck of its own, at 122 ps and 8.85 fF with nothing on COUT:

.. list-table::
   :header-rows: 1

   * - Group (sense, ``when``)
     - Table cell_rise
     - ngspice
   * - positive, ``(!B&!CIN)|(B&CIN)``
     - 243.7 ps
     - 243.7 ps (the slower state, B&CIN)
   * - positive, ``!B&!CIN``
     - 212.0 ps
     - 212.0 ps
   * - positive, ``B&CIN``
     - 243.7 ps
     - 243.7 ps
   * - negative, ``(!B&CIN)|(B&!CIN)``
     - 670.9 ps
     - 670.9 ps (A falling)
   * - negative, ``B&!CIN``
     - 663.7 ps
     - 663.6 ps (A falling)

A table written under the other sense would read 670.9 ps where ngspice gives 243.7 ps for A rising, so the test catches it.

Grids
-----

Each arc has its own grid at each sample corner, shared by the three flavours. ``ocvolt characterise -regrid`` (``make grids``) refined the grids of the six cells of the builds from the kit's index of each arc at each corner, with the committed claims, on 2026-12-21 on six cores. The runner printed these figures.

.. list-table::
   :header-rows: 1

   * - Step
     - Sessions
     - Points simulated
     - CPU
   * - side-state screen
     - 15
     - 1,890
     - 310 CPU s
   * - pass 1
     - 39
     - 34,398
     - 3,466 CPU s
   * - pass 2
     - 39
     - 32,137
     - 2,988 CPU s
   * - pass 3
     - 33
     - 15,537
     - 1,128 CPU s
   * - pass 4
     - 13
     - 1,466
     - 113 CPU s

The refinement took 8,005 CPU s in all, against 27,045 CPU s for the one-grid-a-cell refinement of c516817. A pass simulates only the points that no earlier pass simulated, so the later passes are short. The screen ran the 18 flavour and process requests of a222oi_1 and mux2i_2 in 15 sessions, because the variant of a222oi_1 has the devices of its twin. Every grid met the rule of 2.5% or 1 ps after four passes, with no miss left. The points counts of a pass count a session that serves two flavours twice.

The index points of each grid, counted from the committed grid files, against the grid of c516817, which held one index for every arc and corner of a cell. The three flavours share each grid, so each flavour's tables hold these points.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - c516817 grid
     - tt_025C_1v80, points an arc
     - ss_n40C_1v28
     - ff_100C_1v95
     - All arcs and corners against c516817
     - Passes
   * - nor3_1
     - 3
     - 16 x 21
     - 132 to 169
     - 77 to 84
     - 182 to 240
     - 1,286 against 3,024 (43%)
     - 4
   * - inv_1
     - 1
     - 15 x 19
     - 208
     - 143
     - 238
     - 589 against 855 (69%)
     - 4
   * - buf_1
     - 1
     - 9 x 11
     - 63
     - 63
     - 72
     - 198 against 297 (67%)
     - 3
   * - nand2_1
     - 2
     - 13 x 16
     - 143 to 169
     - 130 to 140
     - 154 to 169
     - 905 against 1,248 (73%)
     - 3
   * - a222oi_1
     - 6
     - 13 x 23
     - 90 to 143
     - 77
     - 132 to 182
     - 2,048 against 5,382 (38%)
     - 4
   * - mux2i_2
     - 3
     - 13 x 17
     - 121 to 132
     - 77 to 91
     - 143 to 156
     - 1,099 against 1,989 (55%)
     - 4

In all the grids hold 6,125 index points against 12,795, 48%. ss_n40C_1v28 needs the fewest points, although its index reaches 5 ns, and ff_100C_1v95 the most. The single-output cells gain least, because their one grid a cell already served a single arc.

The worst judged point of each cell's last pass lies within the rule: nor3_1 lvt C to Y cell_fall at ff_100C_1v95, 3.23% (0.99 ps); inv_1 lvt A to Y cell_fall at tt_025C_1v80, 14.88% (0.99 ps) of a 6.7 ps delay; buf_1 lvt A to X cell_rise at ff_100C_1v95, 2.43% (1.19 ps); nand2_1 lvt A to Y cell_fall at ff_100C_1v95, 2.50% (3.91 ps); a222oi_1 kit C1 to Y fall_transition at ss_n40C_1v28, 2.47% (2.60 ps); mux2i_2 mvt A1 to Y cell_fall at ff_100C_1v95, 2.37% (0.96 ps). lvt and mvt a222oi_1 at ff_100C_1v95, which missed by up to 6.88% (20.4 ps) with one state through each table, meet the rule with the table without ``when`` written as the worst case (design review DR-74). Test refine-lvt-nor3-ff simulates lvt nor3_1 C to Y at ff_100C_1v95 at the quarter points of its grid over the last two slew intervals and every load from 24 fF up, and passes.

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
     - 65.1 ps (ff_100C_1v95)
   * - buf_1
     - all four
     - -3.0% (ff_100C_1v95)
     - none slowed
   * - nand2_1
     - X0 X3 (PMOS)
     - -20.1% (ff_100C_1v95)
     - 77.1 ps (ff_100C_1v95)
   * - a222oi_1
     - all twelve
     - -0.58% (ff_100C_1v95)
     - none slowed
   * - mux2i_2
     - 14 of 18 (nine PMOS, X0 X9 X12 X14 X17)
     - -8.01% (ff_100C_1v95)
     - none slowed

The screening classified all twelve devices of a222oi_1 as setting the worst edge. Moved alone, each PMOS shortens an arc's worst edge by 28% to 32% at its best screening point, and each NMOS by 0.8% to 2.4%, in both cases by more than it shortens the other edge there. The variant with every device fast passed step 4 at the first candidate, so it equals the twin in every device and leaks as much. At every table point its worst edge lies at least 21.1% below the kit cell's at tt_025C_1v80, 40.6% at ss_n40C_1v28 and 0.58% at ff_100C_1v95.

Of the 18 devices of mux2i_2, the screening classified all nine PMOS (32% to 36% gains at their best screening point) and seven NMOS (1.0% to 4.5%) as setting a worst edge, and left X8 and X13 (0.43%) on nfet_01v8. The variant with those sixteen fast failed step 4 at four table points, and the restore loop gave back X15 and then X5, the NMOS of least gain, after which no point failed. The accepted variant leaks within 0.7% of the twin, because its fast PMOS carry most of the leakage.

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
   * - mux2i_2
     - tt_025C_1v80
     - 5.89 pW
     - 872.4 pW
     - 870.4 pW
     - 148 times
   * - mux2i_2
     - ss_n40C_1v28
     - 36.5 fW
     - 43.2 fW
     - 42.9 fW
     - 1.18 times
   * - mux2i_2
     - ff_100C_1v95
     - 838 pW
     - 288.6 nW
     - 288.1 nW
     - 344 times

The variants of nor3_1, inv_1 and nand2_1 leak within 3% of their twins, because the devices that set the worst edge of these cells are their PMOS, and pfet_01v8 at 0.15 um leaks far more than the kit's pfet_01v8_hvt. The NMOS that stay on nfet_01v8 save little, since the off PMOS carry most of the leakage.

Leakage
-------

``build/reports/leakage.csv`` gives, for each cell, flavour and corner, the mean over every input vector of the total current (the power of every source over the supply), its subthreshold (gate-induced drain leakage included), gate and junction parts, and the variant's mean against the kit cell and the twin. The kit's device models do not model gate tunnelling (igcmod and igbmod are 0), so gate current reads zero on sky130.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Flavour
     - Total
     - Subthreshold and GIDL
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
   * - mux2i_2
     - ff_100C_1v95
     - kit
     - 429.6 pA
     - 422.3 pA
     - 7.28 pA
   * - mux2i_2
     - ff_100C_1v95
     - mvt
     - 147.7 nA
     - 147.7 nA
     - 7.04 pA

``ocvolt check leakage`` ran every state of every cell written at the three sample corners (488 states of 40 cells and corners) from its own deck and found each within 5% or 10 pA of the written value. The two are the same device models solved at the same operating point, so they agree to the digits printed. The check is there to catch a state written under the wrong ``when``, at the wrong supply or temperature, or from a state that was not the one set.

Budget
------

``.ci/run`` on a fresh clone of commit 753abb9, held to two cores, took 23 minutes 52 seconds and printed "sample budget: 35.4 CPU minutes", against 61.7 for commit 4a7c768 with one grid a cell. By stage, as ``.ci/run`` printed them:

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time
     - CPU
     - With one grid a cell (4a7c768)
   * - test
     - 466 s
     - 455 CPU s
     - 330 CPU s
   * - sample
     - 300 s
     - 544 CPU s
     - 1,055 CPU s
   * - sample-tt
     - 366 s
     - 692 CPU s
     - 1,636 CPU s
   * - check-grids
     - 97 s
     - 97 CPU s
     - 319 CPU s
   * - check-variants, check-leakage, check-mapping and check-pending
     - 10 s
     - 12 CPU s
     - 12 CPU s
   * - signoff (signoff/sample.toml, the four faults among it)
     - 157 s
     - 256 CPU s
     - 304 CPU s
   * - signoff-tt (signoff/sample-tt.toml)
     - 35 s
     - 64 CPU s
     - 47 CPU s

By cell, as the runner printed the sessions of the two builds in that run:

.. list-table::
   :header-rows: 1

   * - Build
     - Cell
     - Variant screening and candidates
     - Characterisation
   * - sample
     - nor3_1
     - 47 CPU s (14 screening and 9 candidate sessions)
     - 237 CPU s (9 sessions, 3,858 points)
   * - sample
     - nand2_1
     - 11 CPU s (10 sessions)
     - 136 CPU s (9 sessions, 2,715 points)
   * - sample
     - inv_1
     - 3 CPU s (6 sessions)
     - 46 CPU s (9 sessions, 1,767 points)
   * - sample
     - buf_1
     - 7 CPU s (10 sessions)
     - 19 CPU s (6 sessions, 396 points)
   * - sample-tt
     - a222oi_1
     - none (from the claim)
     - 430 CPU s (2 sessions, 4,264 points)
   * - sample-tt
     - mux2i_2
     - none (from the claim)
     - 241 CPU s (2 sessions, 1,540 points)

buf_1 runs six characterisation sessions for its nine libraries, because its variant has the devices of its twin. sample-tt took its support cells from the sample's sessions and its side states from the grids' recorded screens. The tests grew by 112 cases with this change. The serial stages took 765 s, and the two builds 666 s on two cores.

fa_1 is not in either build. Its table points took 0.45 CPU s each with the decks of c516817 (A to SUM at tt_025C_1v80, 22.0 CPU s for the 49 points of its kit index), so its 18 series of side states at tt_025C_1v80 in the kit and mvt flavours would add about 13 CPU minutes on its kit index alone, before refinement, to the 35.4 of this run.

The eada283 run on eight cores, with all six cells at three corners in one build, took 51 minutes 47 seconds and printed "sample budget: 215.0 CPU minutes". As the runner printed them in that sample build:

.. list-table::
   :header-rows: 1

   * - Cell
     - Variant screening
     - Side-state screening
     - Characterisation
     - Candidates
   * - mux2i_2
     - 298 CPU s (38 sessions)
     - 36 CPU s (5 sessions)
     - 2,899 CPU s (12 sessions of 1,326 points)
     - 37 CPU s (6 sessions)
   * - a222oi_1
     - 285 CPU s (26 sessions)
     - 57 CPU s (2 sessions)
     - 6,397 CPU s (9 sessions of 4,784 to 5,980 points)
     - none
   * - nor3_1, inv_1, buf_1 and nand2_1
     - 46 CPU s
     - none
     - 1,122 CPU s
     - 30 CPU s
