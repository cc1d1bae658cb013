Design review
=============

The design review of the architecture found ten faults, each shown by an ngspice run or computed from the budget figures, and the design now carries every fix listed below together with the test or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The variant was first judged against the fast twin. Moving one NMOS of the nor3_1 twin back to nfet_01v8 slowed its rise, the worst edge, by 0.8% to 4.4% at tt_025C_1v80, because nfet_01v8 has more junction capacitance. No device passed the 0.5% rule, so no variant existed and the mvt library had no inverter for ABC.
     - High
     - The kit cell is the original. A device sets the worst edge only when its move speeds that edge by at least 0.5% and by more than the other edge. A variant is accepted when each arc's worst delay is at most 1% above the kit cell's, and the change of each edge is reported as well.
     - Test variants-classify-nor3 in ``tests/variants.test`` asserts that nor3_1's PMOS devices set the worst edge and its NMOS devices do not. It fails, because the rule classes the NMOS as setting the worst edge too (DR-16), and it stands as the listed miss ``plan:miss:variants_classify_nor3``. The variant report ``build/reports/variant_report.csv`` at the sample corners shows the restore loop giving the NMOS back.
   * - DR-2
     - The leakage parts added the current of every device of a series stack and left out the well current. For nor3_1 at ff_100C_1v95 in state A&B&C, the three off PMOS summed to 10.19 pA against a supply current of 8.49 pA, and the balance check dropped nor3_1 from that corner.
     - High
     - Leakage is the power of every source, wells and inputs included. Subthreshold current is the supply current less the gate and junction currents, and the currents of the four pg_pins and the inputs must balance within 1% or 1 pA.
     - Tests in ``tests/characterise.test``: leakage-parts-junction (one nfet with drain, gate and source on VPWR and body on VNB, whose junction part must equal the whole current delivered, with 65% through the drain junction and 35% through the source junction, and subthreshold near zero), leakage-parts-input-ground and leakage-parts-input-supply (1 Gohm from A to VGND or VPWR, which draws vdd\ :sup:`2`/R through the input pin in one state and nothing in the other), leakage-balance-nor3-ff (the balance of states A&B&C and A&B&!C at ff_100C_1v95), and leakage-resistor.
   * - DR-3
     - A plain operating point loses the stored state of dfrtp_1. After a clocked transient to Q high, ``op`` settled with Q at 4.7 nV, and the Q-high state at ff_100C_1v95 read 0.726 nA against 0.400 nA with the latch held.
     - High
     - Each stored state is held by ``.nodeset`` on the latch nodes at the values the clocked transient left, Q is confirmed after the operating point, and states that the reset forbids are not listed.
     - The test comes with dfrtp_1, which is not built yet. It will check that the two stored states at ff_100C_1v95 give different leakage and the expected Q.
   * - DR-4
     - The disable edge of ebufn_4 into a capacitor has no 50% crossing. With A high, 9 fF and TE_B rising, Z stayed at 1.86 V after 80 ns, so the table could never be written and ebufn_4 would drop out of every library.
     - High
     - The disable delay is measured into a resistor to the opposite rail, to a 10% change of Z's swing, and written with a zero transition. Before an enable edge Z is held at the opposite rail. A bisection probe whose output does not switch is a valid result.
     - ebufn_4 is not built yet, and its disable table will be judged at the sample corners when it is. The test of a bisection with probes that do not switch comes with dfrtp_1.
   * - DR-5
     - The planted nor3_1 fault, one variant NMOS back on nfet_01v8_lvt, moved the mean leakage by 0.15% to 0.29%, well inside the 5% bound, and sped up the fall, so no check saw it.
     - Medium
     - The variant check reads the device flavours from the netlist that the mvt library was characterised from, and compares every state's leakage at ff_100C_1v95 with the claim (the !A&!B&!C state moved from 0.116 to 0.454 nA).
     - The fault nor3_nmos_twin, a ``[[fault]]`` entry in ``signoff/sample.toml``.
   * - DR-6
     - a222oi_1 has nine side states for each pin, not six. Running every state at every point brought the release to 275,000 transients before refinement, about 50 CPU hours.
     - High
     - Side states are screened at the five screening points. The full grid is run for the slowest state, and for every state only where the screen disagrees. The release budget is stated for each cell.
     - Tests sidestates-pick-* and sidestates-selection* in ``tests/sidestates.test``, and the sample's a222oi_1 sessions, whose CPU seconds doc/results.rst gives. The release run, which is not built yet, will report the transients and the CPU seconds per transient.
   * - DR-7
     - A time step tied to the input slew gave no speed-up at low supply. nor3_1 at ss_n40C_1v10 with a 10 ps input and 52 fF needs a 170 ns window and took 11.4 s at a 0.5 ps step.
     - Medium
     - The step is bounded by the expected output edge only, and ngspice's breakpoints at the ramp's corners handle the input. Each load has its own transient, because seven loads in one transient took 2.8 s against 0.43 s for one and gained nothing.
     - Test step-rule in ``tests/characterise.test``, which compares the step rule with a 0.5 ps step on nor3_1 at tt_025C_1v80 and ss_n40C_1v10.
   * - DR-8
     - The restore loop of the variant step had no bound. Judging each restore at every point cost 15,900 transients for fa_1, and 14 restores one at a time cost 222,000, more than the whole release.
     - Medium
     - Each candidate is judged at the screening points and at the points that failed, only the final candidate is characterised in full, and at most one restore a device is tried.
     - The variant report ``build/reports/variant_report.csv``, which lists the candidates and the restored devices of each cell, and the CPU seconds that the runner prints for each candidate.
   * - DR-9
     - The 1 C inversion check was not in the budget. A 166-point sweep of every arc and supply comes to as many as 590,000 transients.
     - Medium
     - CI sweeps the whole range for nor3_1 A to Y at 1.10 V and 1.80 V only. A release sweeps 10 C either side of each reported temperature, and the whole range for one arc a cell where the study reports no inversion.
     - ``ocvolt check inversion`` in CI, which is not built yet.
   * - DR-10
     - CI could not end within 60 minutes on 2 cores. Mapping every library at every sample corner made the sample all nine cells (25,000 to 46,000 transients), and the supply and header faults each ran whole sessions again.
     - High
     - The sample is nor3_1 and the three support cells at three corners, with ``designs/sample.v`` for the path check. The variant claim is checked at the sample corners. Each fault rebuilds one cell at one corner, and the header fault runs its session at 125 C itself.
     - ``.ci/run``, which prints the time of each stage and the CPU minutes of the whole run.

Findings of the build
---------------------

The runs that built the first sample found the faults below in the plan or in its first implementation. Each is fixed at its cause unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-11
     - Both edges from one pulse leave the internal nodes of a series stack where the first edge left them. For nor3_1 at tt_025C_1v80, 10 ps and 0.5 fF, the PMOS stack nodes stayed near the threshold voltage after the fall, and the following rise read 127.6 ps against 135.4 ps from a settled state, 6% fast. ``signoff`` starts its edges from a settled state too (its rise at 23 ps and 11.1 fF was 383.6 ps, against 389.0 ps from the settled transient here).
     - High
     - Each input edge is its own transient from the DC operating point of the state before it, with its own window and time step.
     - ``signoff`` arcs on the sample (every delay and slew item).
   * - DR-12
     - The trapezoidal method rings in the current of a capacitive branch, so the supply current at one instant is not the static current. For inv_1 at ss_n40C_1v28 with 181 fF, VPB read -1.27 uA at the window's end, and the static correction turned the rise energy into -205 fJ.
     - Medium
     - Superseded by DR-18. The fix took the static current as the mean over the last fifth of the window, which still carried the slow tail of the internal nodes.
     - ``signoff`` arcs, energy items of the sample.
   * - DR-13
     - The default charge tolerance is too loose for the small currents at 1.10 V and -40 C. nor3_1 A to Y rise at ss_n40C_1v10 read 12.874 ns under the step rule against 12.896 ns at a 0.5 ps step (-0.17%).
     - Medium
     - ``chgtol=1e-16``. The same point then reads 12.8952 ns against 12.8959 ns (-0.006%).
     - Test step-rule in ``tests/characterise.test``.
   * - DR-14
     - A first estimate of 100 ps fails where the edge is far slower. nor3_1's rise at ss_n40C_1v10 takes about 7.5 ns at 0.5 fF, so the first point of each row failed its retry and had no value. Scaling the previous point's delay by the load ratio made the screening points, which jump from 0.5 fF to 181 fF, run windows of several microseconds.
     - Medium
     - A coarse transient of 200 ns in 2,000 steps gives the first estimate at the first point of each arc and operating point, and wherever the slew or the load grows more than threefold from the point the estimate would come from.
     - The sample build (no point without a value at any sample corner or screening corner).
   * - DR-15
     - ABC's Liberty reader crashed (status B) on templates that carry no index, although OpenSTA and Yosys read them, so no library mapped.
     - High
     - Each cell's templates carry its grid's index.
     - ``ocvolt check mapping`` on every library written.
   * - DR-16
     - The screening rule classifies all six devices of nor3_1 as setting the worst edge. Moving an NMOS that is off in an arc lowers the junction capacitance on Y, which speeds the rise (the worst edge) by 0.5% to 1.6% and the fall by 0.3% to 1.1% at tt_025C_1v80. With its NMOS fast, the variant was 13% slower than the kit cell at ff_100C_1v95 and 1.5 ns input slew, because the lvt NMOS fights the pull-up longer.
     - Medium
     - None in the rule, which is the specification's. The restore loop gives the three NMOS back, and the accepted variant has the three PMOS fast, as the method expects.
     - Test variants-classify-nor3 in ``tests/variants.test``, kept as the listed miss ``plan:miss:variants_classify_nor3``.
   * - DR-17
     - The first restore loop characterised each candidate at every point of the run. nor3_1 needed three restores, and each full candidate cost about 140 CPU s at the three sample corners.
     - Low
     - Each candidate is judged at the screening points and at the points that failed, and only a candidate that holds there is characterised in full. nor3_1's two rejected candidates then cost 23 and 26 CPU s.
     - The variant report ``build/reports/variant_report.csv``, which gives the candidates and the restored devices of each cell.

Review of the built design
--------------------------

The design as built (doc/design.rst) changes the architecture in eight places: each edge its own transient, the FET part of the model section, the coarse first estimate, the static current for energy, the integration options, committed grids, the restore judgement and the direct leakage check. A second review, by a reader who had no part in those changes, examined all eight for faults in ordinary operation, at limits and errors, and against the budget, with ngspice runs of its own where a figure was needed. It found the faults below, and none in the other changes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-18
     - Energy depended on the window, because the current at the window's end, still carrying the slow tail of the internal nodes, was subtracted as static current. nor3_1's fall energy at tt_025C_1v80, 10 ps and 0.5 fF read 2.18, 2.47 and 2.76 fJ with windows of 0.21, 0.46 and 2.1 ns, against a state leakage of 0.06 pA, and row 0 of the table stepped 13% between its first two loads.
     - Medium
     - The charge is integrated from the ramp's start to five output slews past the output's threshold, and the leakage taken out is that of the state's own operating point after the edge. The same point then reads 2.296 fJ with window factors 1, 4 and 16, and the first three loads of the row read 2.296, 2.349 and 2.429 fJ.
     - Test energy-window in ``tests/review.test``, and test characterise-energy-switched-inverter in ``tests/characterise.test``, which compares rise and fall energy with hand figures (C2 V\ :sup:`2` = 3.24 fJ and C1 V\ :sup:`2` = 9.72 fJ) of a cell of two switches and two capacitors.
   * - DR-19
     - The restore loop could give back every fast device, so its last candidate was the kit cell, which passes at 0%, and a variant could never be rejected.
     - Medium
     - The last fast device is never given back. A variant whose last candidate still fails is rejected, its recipe says so, the Liberty writer leaves it out of the mvt library, and ``ocvolt variants`` prints the pending row to add.
     - Test variants-reject in ``tests/review.test``.
   * - DR-20
     - Stored and held states can't be expressed: an edge that starts from the DC operating point has no defined Q in dfrtp_1, and the direct leakage check knows input vectors only, with Z floating in ebufn_4.
     - Medium
     - None yet, since neither cell is built. Edge starts and the direct check will be keyed on a state list in the cell file (input vector, held outputs, nodesets), the direct deck setting stored states by its own clocked transient and holding Z at each rail.
     - The tests of DR-3 and R2-2, which come with dfrtp_1 and ebufn_4.
   * - DR-21
     - A committed grid records nothing of the decks it was refined from, so a change to a deck template, the netlist, the models or the kit's index leaves a stale grid without a warning.
     - Low
     - Each grid file records the keys of its refinement sessions, and ``ocvolt check grids`` (a stage of ``make check``) computes them again without simulating and fails with "run make grids" when they differ.
     - Test check-grids in ``tests/review.test``, and the check-grids stage of CI.
   * - DR-22
     - The first estimate kept its slew only above 1 ns, so after a jump in load the time step came from the small load's slew. nor3_1's fall at 52 fF after 0.5 fF ran with a 0.64 ps step over 2.4 ns (3,750 steps) instead of 8 ps.
     - Low
     - The first estimate's slew is used whenever it was measured. The reviewer measured delay and slew moving by at most 0.09% and the ss screening deck falling from 8 to 5.4 CPU s.
     - Test step-rule in ``tests/characterise.test`` and the sample build.

The tests of those fixes found one more fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-23
     - Magic writes the coupling capacitors of a cell in a different order on each extraction (nand2_1 extracted twice gave two netlists that differ in the order and numbering of their C lines only). Every session key and every grid's refinement keys then change with each extraction, so the cache missed after every re-extraction and ``ocvolt check grids`` failed at random.
     - Medium
     - The extraction sorts the capacitors by their nodes and numbers them again, so three extractions of nor3_1 give the same file.
     - Test extract-canonical in ``tests/extract.test``, and the check-grids stage of CI after the sample's own extraction.

Cases of the second review
--------------------------

The second review of the plan was done by reading it. Each case was checked against what is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Status
     - Rule
   * - R2-1
     - A table without ``when`` holds the slowest side state, and OpenSTA uses it for early paths too, so a hold path through a222oi_1 can pass while the real path is about a third faster.
     - Built with a222oi_1. Test sidestates-r2-1 in ``tests/sidestates.test`` times A1 to Y of a222oi_1 in OpenSTA on a written library and compares the min and max paths with ngspice's fastest and slowest of the nine states from a deck of the test's own. Test sidestates-sdf repeats the timing after an SDF round trip, and ``signoff``'s arcs check judges every group.
     - The fastest state of each arc is characterised as well and written as its own timing group with ``when`` and ``sdf_cond``, ahead of the group without ``when``. Path simulation uses the slowest state for late paths and the fastest for early paths.
   * - R2-2
     - ebufn_4's disabled states are solved with Z floating, where the weaker of the two off stages limits the current, although a bus holds Z at a rail.
     - Not built yet (ebufn_4).
     - Each state with TE_B high is solved with Z held at each rail, with Z's source counted in the power and the balance. The larger value is written, and the direct check does the same.
   * - R2-3
     - ABC does not choose multi-output or three-state cells, so fa_1 and ebufn_4 can be in no path while the path check passes.
     - Not built yet (paths).
     - designs/paths.v instances the six cells through wrappers bound to each flavour's names and kept through mapping, and ``ocvolt check paths`` fails when a cell of the library is in no simulated path.
   * - R2-4
     - A minimum pulse width taken where Q stops switching lies where clock-to-Q has already grown far beyond the delay tables.
     - Not built yet (dfrtp_1).
     - The shortest clock pulse at which clock-to-Q grows by at most 10% and Q keeps its new state, and the same for the reset pulse with reset-to-Q.

Findings of the checks and grids
--------------------------------

A review of the checks and tests that landed with the first sample found checks that could not fail and figures that had no hand calculation. The tests written for them found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-24
     - The charge of an edge was integrated to five output slews past the output's threshold, which can come before the input ramp ends when a slow ramp drives a fast output. A case of a switched capacitor on the input read 1.82 fF rising and 2.46 fF falling at a 1.5 ns slew against 2 fF and 3 fF by hand, and a case with a crowbar path read its energy 43% and 45% low. buf_1 at tt_025C_1v80, 1.5 ns and 0.5 fF read 6.48 fJ rising and 11.93 fJ falling, against 5.98 fJ and 13.09 fJ with the whole ramp.
     - Medium
     - The charge is integrated to the later of the ramp's end and five output slews past the output's threshold.
     - Tests characterise-pin-capacitance-slow-ramp and characterise-crowbar-slow-ramp in ``tests/characterise.test`` (both fail on the old deck).
   * - DR-25
     - The cache key left out the ``.spiceinit``, which ngspice reads before the deck, and the simulator's version, and it keyed each model file by its path and size. A ``.spiceinit`` with another option, a newer ngspice, or a model file edited in one digit reused the results of the old ones.
     - Medium
     - The ``.spiceinit`` is written from ``decks/spiceinit``, and the key holds its text, the lines that ``ngspice -v`` prints, and the text of each model file.
     - Tests cache-key-netlist, cache-key-model, cache-key-spiceinit and cache-key-simulator in ``tests/cache.test`` (the model, ``.spiceinit`` and version cases fail on the old key).
   * - DR-26
     - ``ocvolt check variants`` passed a claim that rejects the variant without reading the build, so a build that accepted it, or a claim left rejected after a build that accepted, went unseen. A missing or garbled claim ended the check with a Tcl error instead of its FAIL line.
     - Medium
     - The check compares the accepted flag of the build's recipe with the claim's and fails on a difference either way. Every claim, recipe, netlist and results file that can't be read fails the check with its FAIL line.
     - The tests of ``tests/checkvariants.test``, one for each way the check can fail, on a claim and build of their own under ``tests/cases/checkvariants/``.
   * - DR-27
     - No output pin carried ``max_capacitance`` and no pin ``max_transition``, so OpenSTA extrapolated past the tables without a word.
     - Medium
     - Each output pin carries ``max_capacitance`` (the largest load of the grid) and every pin ``max_transition`` (the largest slew).
     - Tests liberty-2.11, liberty-7.3 and liberty-7.4 in ``tests/liberty.test``. OpenSTA reports 0.0521 pF on a 0.052 pF pin as violated and 0.0519 pF as met, and the same for a slew of 1.51 ns against 1.49 ns.
   * - DR-28
     - An operating point with a node held only by capacitors makes ngspice warn of a singular matrix and fall back to a transient operating point, which it reports as a success. The runner accepted such a session, and a test cell with a floating output read a leakage power of -505 nW with its currents balanced.
     - Medium
     - A session whose log shows a singular matrix or the transient fallback fails and is not cached.
     - Test runner-op-singular in ``tests/runner.test`` (passes the session on the old runner).
   * - DR-29
     - Three figures were compared only with themselves. The leakage parts were checked against their own definitions, energy against itself with a four times longer window, and pin capacitance on a plain capacitor, which draws the same charge on both edges.
     - Medium
     - The self-comparisons are dropped. Each part is compared with a hand calculation on a cell whose edges or states differ.
     - The leakage, energy and pin capacitance tests named in DR-2, DR-18 and DR-24.

Cases of the third review
-------------------------

The third review read the plan after its grid refinement, Liberty paragraph, inversion section and budgets were changed, and checked each case against the text and the code.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - The refinement ran the kit flavour at tt_025C_1v80 and ss_n40C_1v10 only, and judged midpoints on rows and columns only. At a cell's centre the errors of both axes add, so in the last cell of lvt nor3_1 C to Y fall at ff_100C_1v95 a load midpoint 2.46% off and a slew midpoint 2.47% off both passed while the centre lay about 7% off. A draw of 1176 random off-grid points over the seven sample libraries, simulated outside the project, found misses of 5.02% and 5.06% in that cell.
     - High
     - Every flavour is refined at every corner of the written libraries. The centre of the last cell and of every cell touching a checked row or column is judged as well, and both intervals split where a centre misses. Passes repeat until the whole grid is judged clean, at most three times, and a table that still misses leaves its cell out at that corner with its error.
     - Tests refine-layout-centres, refine-centre-miss, refine-centre-inside, refine-fast-corner, refine-plan-flavours and refine-lvt-nor3-ff in ``tests/refine.test``, and ``make grids``. The draw is not a gate of the project and is run again with a new seed at the next review.
   * - R3-2
     - The budget ran one full grid a pin for a222oi_1, but the Liberty asks for the fastest side state under its own ``when`` as well, which would have had the five screening points only, so a222oi_1 would have been left out of every library.
     - High
     - The fastest state of an arc with more than one sensitising state is run on the full grid and budgeted (858 transients a flavour and point for a222oi_1). An arc with one sensitising state gets no such group.
     - ``signoff``'s arcs check on the sample's a222oi_1 libraries, which judges the group without ``when`` and every fastest group, and test sidestates-r2-1.
   * - R3-3
     - An area taken from the layout's bounding box would be 23% to 50% large. nor3_1's geometry spans 2.22 um by 3.20 um against an abutment box of 1.84 um by 2.72 um.
     - Low
     - None needed in the code, which reads the FIXED_BBOX and writes 5.0048 for nor3_1, the kit's area.
     - Tests extract-1.1 and liberty-2.9, which compare with the literal areas.
   * - R3-4
     - An inversion study that follows the global least delay reports "none" for a curve whose -40 C end is lowest although it has a minimum near 80 C, and a check that follows the same least delay agrees with it.
     - Medium
     - Every local minimum of the 15 C spline is a candidate with its own 1 C window, and the check compares interior minima deeper than 10 ppm both ways.
     - Not built yet. It belongs to the inversion step and its check (``plan:step:inversion`` and ``plan:check:inversion``), which come with a test of that curve.
   * - R3-5
     - The release check widened every "none" to a full sweep (about 518,000 short transients), and the release was budgeted at a guessed 0.1 s a transient with no line for refinement.
     - Medium
     - Windows stop widening at the ends of the range, a "none" is confirmed by the knots and a 1 C window at its end, and the release is budgeted at the measured 0.07 CPU s an edge with refinement.
     - Not built yet. It belongs to the release build and the inversion check (``plan:step:release`` and ``plan:check:inversion``).
   * - R3-6
     - A pull resistor sets the disable delay of ebufn_4. Its output stage is weak (0.24 mA pull-up at tt, 20 uA at ss), so 1 to 20 kohm drag Z off its rail before TE_B rises, and where Z does move 10% the delay follows the resistor and the load (35 to 169 ps over 1 to 50 kohm at one point), while the kit's disable rows are flat across load.
     - High
     - Z is held by a source at the opposite rail, and the delay runs to that source's current falling to 10% of its enabled value, one value a slew. The resistor of DR-4 is superseded.
     - Not built yet. It comes with ebufn_4 (``plan:cell:ebufn_4``), with its disable tests and a second simulation from the output devices' drain currents.
   * - R3-7
     - The flip-flop's constraints at their limits: every hold and recovery of dfrtp_1 is negative, so 70% of the value is a looser point where the cell still works; removal and slow low clock pulses pass and fail within 1 ps; a bracket of 0 to 2 ns misses values up to 3.1 ns at ss; and the FET-only model include lacks special_nfet_01v8.
     - Medium
     - Brackets scaled by corner, "30% short" of a negative value taken as the value less 30% of its size, a stated margin where the failure is abrupt, one pulse convention shared with ``signoff``, and the special_nfet_01v8 files in the deck and the key.
     - Not built yet. It comes with dfrtp_1 (``plan:cell:dfrtp_1``), with its bisection, pulse and setup tests.

Review of the refinement, key and check changes
-----------------------------------------------

A reader who had no part in the changes above (refinement in every flavour and at every sample corner, the session key, the singular operating point, the charge window, the accepted flag of ``check variants`` and the Liberty limits) read the code of the refinement, the key, the runner, the decks and ``check variants`` in full and the Liberty writer's limits and ``left_out`` only, and ran the project's own procedures on a copy of the tree. It found no fault in the key, the singular operating point or the charge window.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-30
     - The grids are judged at the three sample corners, but a release writes libraries at eighteen operating points. Judged with the refinement's own procedures at the ff corners of the release, the committed grid of lvt inv_1 missed in cell_fall at ff_n40C_1v95 by 2.97% (1.21 ps) and 2.76% (1.38 ps) in the last interval of both axes, with no cell left out.
     - Medium
     - None yet, because the release is not built. The release must judge every grid in every flavour at every one of its operating points before it writes a library, and leave out and list what misses. One judging pass of the four sample cells at fifteen more corners in three flavours is about 2.5 CPU hours.
     - The release build (``plan:step:release``).
   * - DR-31
     - The refinement judged each side state's table alone, but the Liberty table without ``when`` holds the slowest state at each point. Two states, each exactly bilinear, that cross at a load midpoint passed unjudged, while the table as written bent there by 8.3% (10 ps).
     - Medium
     - The judged tables are built as the writer builds them: at each point and edge the slowest state, with that state's transition.
     - Test refine-side-states in ``tests/refine.test``.
   * - DR-32
     - ``max_capacitance`` is the largest load of the grid at every corner. At ss_n40C_1v28, lvt nor3_1's rise transition reaches 5.95 ns at 52.2 fF, and 105 of its 315 values lie above the 1.5 ns ``max_transition``.
     - Medium
     - None in the limits, which are the largest index of the tables. OpenSTA reports such an output against its ``max_transition`` (lvt nor3_1 at ss_n40C_1v28 with 40 fF on Y: slew 4.63 ns against a limit of 1.50 ns, violated), so nothing is extrapolated without a word. The kit's own ss_n40C_1v28 library ends its slew index at 5 ns, which a grid of each corner would allow.
     - Test liberty-7.4 in ``tests/liberty.test``, and a one-off OpenSTA run on the sample's ss_n40C_1v28 lvt library.
   * - DR-33
     - The cost of ``make grids`` and the sample's new budget line were not stated.
     - Low
     - Both are given in doc/results.rst. Each pass simulates its whole plan again, including the points of earlier passes, and that reuse is not built.
     - ``make grids`` and ``.ci/run``, as doc/results.rst gives them.
   * - DR-34
     - ``check variants`` compared the accepted flags of a claim judged at other corners than the run. A claim rejected at ss_n40C_1v10, beside a build accepted at ff_100C_1v95, failed the check on every run.
     - Low
     - A claim that rejects the variant and was judged at a corner the run does not judge is reported as not compared, and fails as before when the run judges all its corners.
     - Tests checkvariants-claim-rejected-elsewhere and checkvariants-claim-rejected-elsewhere-seen in ``tests/checkvariants.test``.
   * - DR-35
     - A new cell is refined before it has a claim, so its grid goes stale once its first claim is committed, and ``make grids`` renewed the four sample cells only. ``-regrid`` also deleted the committed grids before it started, so a run that stopped early left no grid.
     - Low
     - ``make grids`` renews the grid of every cell under ``cells/``, and a grid file is written only when its refinement is done. The second refinement of a new cell remains, and doc/design.rst says so.
     - ``make grids``, and the check-grids stage of CI.
   * - DR-36
     - An SDF written by OpenSTA and read back took the slowest state on early paths again. On a library with a default A to Y arc of 0.300 ns and ``when`` arcs of 0.100 and 0.120 ns, the minimum path read 0.100 ns before ``write_sdf`` and ``read_sdf`` and 0.300 ns after, with no warning, because an IOPATH without COND is annotated to every arc of the pin pair in the order written.
     - High
     - Every ``when`` group carries the matching ``sdf_cond``, and the groups under ``when`` are written before the one without.
     - Test sidestates-sdf in ``tests/sidestates.test``. The same test run on a copy of the writer without ``sdf_cond`` fails.
   * - DR-37
     - A screening point of a222oi_1 without a value stopped the whole characterisation, since the screen runs before any job is built, so the other cells of the run were not written either.
     - Medium
     - An arc whose screen has a point without a value is run in every state, and its cell is left out at that operating point with the reason.
     - Tests sidestates-selection-bad and sidestates-assemble-failed in ``tests/sidestates.test``.
   * - DR-38
     - States within the simulator's noise decided the selection. The C1 and C2 fall delays of a222oi_1 spread over 0.03% to 0.26% across all nine states, a change of the time step moved the kit flavour's choice at ss_n40C_1v28 from one slowest state to two or three, and a flavour and operating point ran 18 to 22 series of states against the 12 budgeted.
     - Medium
     - A state within 0.5% of the slowest counts as near the slowest, the fewest states that cover every screening point and edge are run, and among fastest states within 0.5% one already chosen is taken.
     - Tests sidestates-pick-near, sidestates-pick-past, sidestates-pick-past-reversed and sidestates-pick-chosen in ``tests/sidestates.test``.
   * - DR-39
     - The grid file of a222oi_1 was a scratch copy of the kit's index with no pass, which ``characterise`` accepted, so the tables would not have been judged between points.
     - Medium
     - ``make grids`` refined it in every flavour at the sample corners, and ``ocvolt check grids`` fails on a grid without a recorded pass.
     - The check-grids stage of CI.
   * - DR-40
     - The fastest states of a cell differed between operating points (a222oi_1 C1 fastest in two states at tt_025C_1v80 and one at ss_n40C_1v28), and OpenSTA reading the libraries of two corners with ``define_corners`` warned that a timing group was not found.
     - Low
     - The fastest state of each edge is picked from the screens of every operating point of the run together, and every operating point is characterised and written with it.
     - Test sidestates-joint-fastest in ``tests/sidestates.test``.
   * - DR-41
     - The variant acceptance and the Verilog ``specify`` lines left out every timing group with a ``when``, which would drop the two senses of a non-unate arc, each under its ``when``, once mux2i_2 and fa_1 are built.
     - Low
     - A timing entry of the results names its group (slowest or fastest), and only the fastest groups are left out.
     - Tests variants-full-delays-senses and variants-full-delays-senses-reversed in ``tests/variants.test`` (DR-49), and the Verilog ``specify`` tests of ``tests/nonunate.test``.
   * - DR-42
     - OpenSTA averages the internal power groups of a pin pair, so an internal power group under a fastest state's ``when`` lowered the power of every switching (a library with one such group went from 1.0e-4 W to 7.0e-5 W in ``report_power``).
     - Low
     - The fastest groups carry no internal power.
     - An OpenSTA run on a hand-written library during the review, which is not kept as a test. The writer's rule is in doc/design.rst.
   * - DR-43
     - The table without ``when`` took the slowest state at each point, with that state's transition. Where the fall delays of two states of a222oi_1 lay within noise of each other and crossed between points, the fall_transition table jumped from one state's transition to the other's, and after three passes of refinement lvt and mvt a222oi_1 still missed at ff_100C_1v95 in the fall_transition of B1, B2, C1 and C2, by up to 8.3% (21.8 ps), which would have left both flavours out there.
     - High
     - The table without ``when`` held one state for each edge, the one within 0.5% of the slowest at the most points, and another state only where it was slower by more than 0.5%. That rule is superseded by the worst case at each point (DR-74).
     - The tests of that rule were replaced by those that DR-74 gives.
   * - DR-44
     - Screening the side states state by state ran a first-estimate transient at nearly every screening point. A screening session of a222oi_1 (270 points, kit flavour, tt_025C_1v80) took 205 CPU s.
     - Low
     - The states of an arc run point by point, each state in turn, so that each state after the first starts from the estimate of the state before it at the same point. The same session took 59 CPU s.
     - The sample's side-state sessions, whose CPU seconds doc/results.rst gives.
   * - DR-45
     - After three passes of refinement the fall_transition tables of B1, B2, C1 and C2 to Y of lvt and mvt a222oi_1 at ff_100C_1v95 still miss bilinear interpolation between grid points, by up to 6.87% (20.4 ps), near 1.4 ns input slew and 3.7 fF, on a 13 x 24 grid. Refined again with the decks of DR-47, DR-48 and DR-52, they miss by up to 6.88% (20.41 ps) at the same place, on a 13 x 23 grid. The first refinement, with the slowest state at each point, missed there by up to 8.3%.
     - Medium
     - The miss was no bend but a jump between two states' transitions. With the table without ``when`` written as the worst case at each point (DR-74), ``make grids`` refined a222oi_1 with no miss left, and both flavours are written at ff_100C_1v95.
     - ``make grids`` (cells/grids/a222oi_1.tcl records no miss), and ``signoff run signoff/corners.toml``.
   * - DR-46
     - The energy tables of a table without ``when`` came from the state written for each edge, so the rise and the fall could come from two states. ``signoff``'s arcs check on the run of commit 3ebd471 found the rise and fall energy of lvt a222oi_1 from A1 at tt_025C_1v80 at 10 ps and 0.5 fF to be 41.25 fJ, where the supplies gave 24.21 to 30.43 fJ in each of the nine states, outside its factor of 1.35.
     - Medium
     - The energy of a table without ``when`` is the mean over the states run, at each point and edge, so the sum of rise and fall is the mean of the states' sums.
     - Tests characterise-slowest-state-0 and characterise-slowest-state-1 in ``tests/characterise.test``, and ``signoff``'s arcs check.
   * - DR-47
     - The step bound of a fifteenth of the output slew held for the whole window, so a slow input ramp into a small load, whose output edge is fast, was stepped at a picosecond or two over the whole 2.5 ns ramp. Such points made most of the cost of the sample, which stood at 191.7 CPU minutes with five cells, too high to add mux2i_2 and fa_1.
     - Medium
     - The step bound is never below a fiftieth of the input ramp. On the kit nor3_1 at tt_025C_1v80 over its 49 kit-index points it moved no delay by more than 0.16% and no slew by more than 0.40%, and halved the session's CPU seconds.
     - Tests characterise-crowbar-fast-ramp and characterise-crowbar-slow-ramp (energy and pin capacitance against a hand calculation) and step-rule in ``tests/characterise.test``, and the grids refined again with the new decks (``make grids``).
   * - DR-48
     - The first-estimate transient ran 200 ns at a 0.1 ns step bound. At the screening points, where nearly every point needs one, it took half the CPU seconds of a screening session of fa_1 at ss_n40C_1v10 (22.8 against 12.5 CPU s for 15 points with a 1 ns bound).
     - Low
     - The first estimate's step bound is 1 ns. It only sets the window and step bound of the transient that follows, whose delays moved by no more than 0.005%.
     - The same tests as DR-47.
   * - DR-49
     - The variant's acceptance read the kit's and the candidate's delays by timing entry, and a non-unate arc has two entries, so the candidate step of mux2i_2 stopped with an unknown key (``ff_100C_1v95 3 6 0``).
     - Medium
     - Delays are keyed by the arc, and the two senses of a non-unate arc give the slower of each edge.
     - Tests variants-full-delays-senses and variants-full-delays-senses-reversed in ``tests/variants.test``.
   * - DR-50
     - ``ocvolt characterise`` screened the side states of a222oi_1 again in every run, although the grid file records the same screen under the keys of the same decks, which cost 524 CPU s in CI.
     - Low
     - A flavour's screen is taken from the grid file where the keys of the screening decks written now equal the recorded ones, the corners are the grid's and the selection rule is the same (DR-56), and run otherwise.
     - Tests sidestates-recorded, sidestates-recorded-keys, sidestates-recorded-corners and sidestates-recorded-rule in ``tests/sidestates.test``.
   * - DR-51
     - The runner started sessions in the order given, so the nine sessions of a222oi_1, each about five times longer than any other, started last and ran alone at the end of the sample.
     - Low
     - Sessions start longest first, by their count of points.
     - Test runner-longest-first in ``tests/runner.test``.
   * - DR-52
     - The window of an edge ran ten times the expected delay past the ramp, at the step bound of the output slew. For a cell whose delay is long against its slew (the SUM output of fa_1) most of the time points came after the output had settled, and fa_1 took 0.78 CPU s a table point at tt_025C_1v80.
     - Medium
     - The window runs three times the expected delay and ten times the expected slew past the ramp. The points before a transient's end do not depend on where it ends, so every figure of fa_1 A to SUM over its 49 kit-index points at tt_025C_1v80 came out the same to six digits, in 22.0 CPU s against 38.3 CPU s. An edge whose output has not settled by the window's end is run again with a window four times as long, as before.
     - The same tests as DR-47, and the grids refined again with the new decks.
   * - DR-53
     - The change listed fa_1 among the sample's cells (``lib/ocvolt/sample.tcl``, ``lib/ocvolt/report.tcl`` and ``signoff/sample.toml``), although it has no grid, no claim and no kit-flavour rows in ``signoff/pending``. CI would have refined fa_1 inside the sample without its variant, and ``signoff`` would have failed on its kit flavour at ss_n40C_1v28 and ff_100C_1v95.
     - High
     - fa_1 is taken out of the three lists. Its row in ``signoff/pending`` gives the CPU figures that keep it out.
     - The sample build and ``signoff`` of the final CI run.
   * - DR-54
     - An edge that switches both outputs of fa_1 is in the energy of the arcs to each output. For B of lvt fa_1 at ff_100C_1v95 (10 ps, 0.5 fF, A low and CIN high) the same two edges gave 73.6 fJ to COUT and 86.7 fJ to SUM, and OpenSTA's ``report_power``, which adds the internal power of the pins, counted the edge twice on a library written this way.
     - Medium
     - None yet. The tables keep the supply charge of each arc, which ``signoff`` compares each pin's energy with. The split between the outputs is to be built with fa_1's characterisation, which is not in the sample.
     - None yet (``plan:cell:fa_1``).
   * - DR-55
     - doc/design.rst said that the step floor of DR-47 left both crowbar tests unchanged. At 1.5 ns the floor sets the step of characterise-crowbar-slow-ramp, and its rise energy moved from 57.24 to 56.30 fJ (1.6%, within the test's 2%).
     - Low
     - The sentence gives the measured figures.
     - Test characterise-crowbar-slow-ramp in ``tests/characterise.test``.
   * - DR-56
     - A screen taken from the grid file (DR-50) was trusted whenever the keys of the screening decks matched, but the keys cover the decks and not the code that picks the states from their results. A change of ``pick`` or of the 0.5% tolerance would have left the old selection in force, and ``ocvolt check grids`` would not have seen it.
     - Low
     - A screen records a digest of the selection code and the tolerance (``selection_rule``). A screen with another digest is run again by ``ocvolt characterise``, and ``ocvolt check grids`` fails on it.
     - Test sidestates-recorded-rule in ``tests/sidestates.test``, and ``ocvolt check grids``.
   * - DR-57
     - The variant report merges the two senses of a non-unate arc by the slower of each edge before comparing the variant with the kit cell, so the faster-edge figures cannot show one sense slowing down while the other does not.
     - Low
     - None yet. The acceptance is on the worst delay of the arc, which the merge keeps. mux2i_2 has one state a sense, and the report's figures for S to Y are those of the slower sense.
     - Tests variants-full-delays-senses and variants-full-delays-senses-reversed in ``tests/variants.test`` cover the merge.
   * - DR-58
     - The one-bit adder added to designs/sample.v does not place fa_1. On the kit's Liberty, ABC reported fa_1 among the multi-output cells it does not use and mapped the adder to maj3_1 and xor3_1.
     - Low
     - None needed for the mapping check, which maps logic and reports the cells chosen. The path correlation must instance fa_1 by name in designs/paths.v to keep it in a simulated path (review case R2-3).
     - ``ocvolt check mapping`` (build/reports/mapping.csv lists the cells of each mapping).
   * - DR-59
     - The grid of mux2i_2 was first the kit's bare index, with no pass and no screen, which ``ocvolt check grids`` fails (as in DR-39).
     - Medium
     - The grid of mux2i_2 was refined with its claim by ``ocvolt characterise -regrid`` with the other cells.
     - ``ocvolt check grids``.

Cases of the fourth review
--------------------------

The fourth review read the plan after its grid, side-state table, cache, budget and build paragraphs changed (grids per arc, the worst case in tables without ``when``, one simulation per netlist, two cores and three builds), and checked each case against the text and the code.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - Grids refined apart for each flavour leave the variant's acceptance without common points. nor3_1 C to Y fall at ff_100C_1v95 gains slew and load values in the last interval of the lvt and mvt grids and none in the kit's, so step 4 has no kit value at those points, and interpolating the kit table carries the refinement's own 2.5% or 1 ps.
     - High
     - One grid for each arc at each corner, shared by the three flavours as the union of their refinements. The variant step and ``ocvolt check variants`` key every point by its slew and load, and fail where the variant lacks a point that the kit cell has.
     - Tests refine-shared-grid (an lvt-only centre miss adds its slew to the grid of that corner and arc, and the next plan judges it in the kit, lvt and mvt flavours), refine-shared-judge (kit and mvt results on that grid are judged at the same keys, and an mvt result without the added slew fails), variants-judge-lacks-point in ``tests/variants.test`` and checkvariants-other-grid in ``tests/checkvariants.test``.
   * - R4-2
     - The larger cells at tt do not fit 100 CPU minutes as planned. From the c516817 figures, fa_1 at 0.45 CPU s a point over 18 series in three flavours takes about 75 CPU minutes, and a sample of every cell about 140 to 160 CPU minutes, 70 to 80 minutes on two cores.
     - High
     - The larger cells enter CI in the sample-tt build, at tt_025C_1v80 in the kit and mvt flavours only, with the mvt netlists from the committed claims; the lvt twin and the other corners go to ``make corners``. A cell enters sample-tt only when its measured line keeps ``.ci/run`` under 100 CPU minutes.
     - The budget line of ``.ci/run`` and its CPU seconds by stage, which doc/results.rst (Budget) gives for the run of this change on two cores.
   * - R4-3
     - One configuration can't judge cells at two sets of corners, and wildcard rows hide a cell that drops out. A cell listed in sample.toml but built at tt only fails its presence at ss_n40C_1v28 and ff_100C_1v95 (30 items), the wildcard ``sample:liberty:*`` in the project's pending list would cover them, and a real drop-out, such as mvt nor3_1 missing at ff_100C_1v95 for want of one point, would pass unseen.
     - High
     - signoff/sample-tt.toml with its own locked limits (tt_025C_1v80 only) and signoff/corners.toml, each with its own build folder and its own rows (``sample-tt:liberty:`` and ``corners:liberty:``). The project's pending list holds named rows only, and ``ocvolt check pending`` fails on a row with ``*``, ``?`` or ``[``.
     - Tests check-pending-wildcard-locked, -miss, -tail, -one and -set, check-pending-whole-check-check, -empty and -release, check-pending-corner-listed, check-pending-configuration-corner-missing and -corner-empty in ``tests/check.test``, and ``signoff run`` on each configuration.
   * - R4-4
     - The variant check had nothing to compare at ff_100C_1v95 for a cell built at tt only. It skipped a corner that the run lacked, so for the larger cells in CI it judged step 4 at tt and nothing of the leakage claim, while a wrong device moves a state's leakage from 0.116 to 0.454 nA and barely moves a delay (DR-5).
     - Medium
     - For a build without ff_100C_1v95, ``ocvolt check variants`` runs each claimed state there from a deck of its own on the mvt netlist and compares it with the claim within 5% or 10 pA. A claimed state with no result is a failing row, never a skip.
     - Tests checkvariants-direct-leakage-inside (the direct run 4.43% of the claim below it, passes), -past (5.25%, fails), -six (6.0%, fails), -unconfirmed, -no-deck, -cut-short and -garbled in ``tests/checkvariants.test``, on an inv_1 built at tt_025C_1v80 only.
   * - R4-5
     - A kit median that misses could remove its own gate. Had the larger cells pushed the tt_025C_1v80 median past 10%, leaving the kit flavour out where its median misses would remove the kit library at tt as well, ``signoff``'s reference check would compare nothing and count as not applicable, and CI would stay green with no kit median judged.
     - Medium
     - The kit flavour is left out only at the corners of the committed list ``signoff/kit_left_out``, each with the median that ``signoff`` measured there, and never at tt_025C_1v80. ``ocvolt check pending`` fails on a row that leaves a kit cell or a whole corner out elsewhere, on a list that names tt_025C_1v80 or a median within the limit, and on a configuration that lacks the kit library at a corner the list does not name, where the reference check would compare nothing.
     - Tests check-pending-kit-tt, -kit-unlisted, -corner-tt, -kit-list-tt, -kit-list-at-limit (10.00%, fails), -kit-list-past-limit (10.01%, passes), -kit-list-garbled, -configuration-no-kit and -configuration-kit-listed in ``tests/check.test``. Each configuration also bounds ``signoff``'s figure kit_median_error_tt_025C_1v80_extracted_pct by a ``[[goal]]``, which fails where the reference check compared nothing at the typical corner (a run with the kit library taken out of sample-tt.toml printed "this run measured no figure kit_median_error_tt_025C_1v80_extracted_pct" and SIGNOFF FAIL).

Review of the three builds
--------------------------

A reader who had no part in the change read its whole diff, the plan's budget, sign-off and pending paragraphs, the fourth review and the issue, and the procedures that the change touches or calls. It ran the test suite and the project's checks and ``signoff`` on copies of the built tree, and did not run ``.ci/run``, ``make corners`` or ``make grids``. It found twelve faults, all taken.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-60
     - A whole-corner row took every lvt and mvt cell of a listed corner out of ``signoff`` unseen. With the ff_100C_1v95 table removed from sample.toml and the row ``sample:liberty:ff_100C_1v95/present`` in the pending list, ``ocvolt check pending`` passed, ``signoff``'s lock passed under the locked ``sample:liberty:*``, and the liberty check was open with no row naming the cells.
     - High
     - A row that leaves a whole corner out fails. Each configuration is compared with its build: at every corner of the build's limits file it must give the library of each flavour that the build writes, the kit library only where the committed list does not name the corner, and nothing else.
     - Tests check-pending-corner-tt, check-pending-corner-listed, check-pending-configuration-corner-missing, -corner-empty and -glob in ``tests/check.test``.
   * - DR-61
     - A claim that rejects its variant broke the claim-mode build: on a clean tree the leakage report stopped on the missing mvt results, and on a tree with an earlier run the old mvt netlist and results stayed in the build while ``ocvolt check variants`` passed.
     - Medium
     - The claim-mode variant step deletes the mvt netlist and results of a cell whose claim rejects the variant, the leakage report leaves out the mvt cell of a rejected variant, and ``ocvolt check variants`` fails where a rejecting claim's cell still has an mvt netlist or results in the build.
     - Tests build-claimed-rejected and build-report-rejected in ``tests/build.test``, and checkvariants-claim-rejected-stale and -clean in ``tests/checkvariants.test``.
   * - DR-62
     - The build layer had no test. ``tests/common.tcl`` gives every test root the folder build/, so every test took the fallback settings, and nothing ran ``ocvolt::build::get``, the ``-build`` option, the claim-mode variant step, the choice of pending rows by build or the leakage report without the lvt flavour.
     - Medium
     - Tests that run as a build of the project on a root of their own.
     - Tests build-get, build-get-unknown, build-path, build-setting, build-option-unknown, build-option-sets, build-claimed-accepted, build-pending-rows, build-liberty-other-folder and build-report-two-flavours (the variant's 76 times the kit cell's mean current, by hand) in ``tests/build.test``.
   * - DR-63
     - doc/results.rst still gave 19.3% and 22.3% as the kit medians of the left-out corners, against 15.71% and 15.45% in ``signoff/kit_left_out``, and gave no budget of the new CI.
     - Medium
     - doc/results.rst gives the budget of a ``.ci/run`` of this change by stage and build, and the kit medians with the run that made them.
     - doc/results.rst (Sign-off and Budget).
   * - DR-64
     - The refinement and the variant step printed ``sample:liberty:`` keys for a cell to leave out, which the writers of the corners and sample-tt builds ignore.
     - Low
     - The variant step prints the key of its own build, and the refinement the keys of every build that holds the cell, flavour and corner.
     - None beyond reading the printed lines, which gate nothing.
   * - DR-65
     - ``ocvolt liberty -build build/corners`` applied the sample build's rows, flavours and corners to the corners build's folder, and wrote a kit library at ss_n40C_1v28 against the ``corners:`` rows.
     - Low
     - The writer's folder option is ``-folder``, and it refuses the folder of another build than the current one.
     - Test build-liberty-other-folder in ``tests/build.test``.
   * - DR-66
     - The reader of the configurations cut a multi-line array at a comment inside it, and so failed a valid configuration.
     - Low
     - Comments are stripped line by line before an array is joined. A library given by a pattern fails, because the kit library can't be told apart in it.
     - Tests check-pending-configuration-comment and -glob in ``tests/check.test``.
   * - DR-67
     - A row keyed ``sample-tt:liberty`` passed ``ocvolt check pending`` and covered every missing cell of the build, the kit cells at tt_025C_1v80 among them. Only ``signoff``'s lock stopped it.
     - Low
     - A row of a configuration's name must name an item, and a liberty row must name a cell as CELL/CORNER/present.
     - Tests check-pending-whole-check-check, -empty and -release, and check-pending-liberty-item in ``tests/check.test``.
   * - DR-68
     - Two builds storing the same session at once collided in the shared cache, because each staged its copy in the same folder. Two processes storing one key 300 times each failed 272 and 137 times.
     - Low
     - A store stages in a folder of its own process, renames it into place with ``mv -T``, which fails where an entry is already there, and keeps a complete entry that another store wrote.
     - Test cache-store-concurrent in ``tests/cache.test`` (two processes storing the same 200 sessions at once). The former store failed it in one of two runs here, because a collision depends on timing.
   * - DR-69
     - The digest of a model file was kept under its path, size and modification time, which has a resolution of one second, so a file rewritten within the second kept its old digest.
     - Low
     - Only the files of the installed kit, which do not change during a run, keep their digest for the process.
     - Test cache-key-model-same-time in ``tests/cache.test``, which rewrites a model file outside the kit at its size and modification time, and which the former memo fails.
   * - DR-70
     - The R4-4 tests gave their margins as excesses over the direct run, while the bound is a share of the claimed value, and the test of a missing netlist failed at the device flavours before the direct run was reached, so the direct run's own failures were never tested.
     - Low
     - The tests give their margins as shares of the claim, and a missing deck template and a direct result cut short in the cache are tested.
     - Tests checkvariants-direct-leakage-inside, -past, -six, -no-deck and -cut-short in ``tests/checkvariants.test``.
   * - DR-71
     - The README said that ``make`` builds one library and did not list ``make kit-medians``, ``doc/design.rst`` and the README disagreed on whether a claim-mode build has a recipe, ``make grids`` extracted every described cell into the sample build, and ``make kit-medians`` passed where its configuration listed no kit library at a left-out corner.
     - Low
     - The texts are corrected, ``make grids`` no longer extracts into a build, and ``make kit-medians`` fails where a corner of the committed list has no median in its report.
     - ``make kit-medians`` on the corners build, which printed the three medians.


Review of the grids per arc
---------------------------

The findings below led to the grids per arc at each corner, the tables without ``when`` written as the worst case, and one simulation per netlist. Each was measured outside the project or read from the code, and each is covered by the test or run given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-72
     - One grid for a whole cell takes the union of every table's needs. ``make grids`` took 27,045 CPU s for six cells at three corners, too long to refine again after a deck change on two cores, and a study outside the project of the c516817 build's 78,828 written points found that grids per arc would need about 40% of them. Each pass also simulated again every point that an earlier pass had simulated.
     - High
     - A grid for each arc at each corner, starting from the kit's index of that corner's shipped table, shared by the three flavours. A pass simulates only the points that no earlier pass simulated in that flavour, at that corner and on that arc.
     - Tests refine-plan-done (a second pass given the first's points simulates 30 points, against 249 without them), refine-plan-nothing-new and refine-kit-start in ``tests/refine.test``, check-grids-done-again in ``tests/check.test``. ``make grids`` took 8,005 CPU s for the six cells (doc/results.rst, Grids).
   * - DR-73
     - A centre miss added both axes, and 35 of the 65 load values added in the c516817 grids came only from a centre miss, where the slew axis alone carried the error.
     - Medium
     - A centre adds the axis whose own midpoints in its cell carry the larger part of its error; where one axis's midpoints were not judged, its part is the centre's error less the other's.
     - Tests refine-centre-slew, refine-centre-load, refine-centre-misses-alone, refine-centre-one-axis-judged, refine-centre-axis-absent, refine-centre-past and refine-centre-just-inside in ``tests/refine.test``.
   * - DR-74
     - The table without ``when`` held one state through the table, with that state's transition. In lvt and mvt a222oi_1 at ff_100C_1v95, state 0 overtakes the held state's cell_fall by 0.1 to 6 ps near 1.3 to 1.5 ns and 3 to 9 fF while its fall_transition is 35 to 43 ps shorter, so the written transition jumped by up to 42 ps with no width, and refining to 50 ps and 0.5 fF still left 7.97% (measured outside the project).
     - High
     - At each point and in each of its four timing tables apart, the table without ``when`` holds the greatest value over the states run, as OpenSTA merges slews at a pin by taking the greatest.
     - Tests sidestates-worst-tables and -reversed (a slower-delay state with the shorter transition, each edge apart, in both orders of the states), sidestates-written, -reversed, -bad-edge and -no-figure in ``tests/sidestates.test``. ``make grids`` refined a222oi_1 with no miss left, and ``make corners`` writes lvt and mvt a222oi_1 at ff_100C_1v95.
   * - DR-75
     - The screen chose states by delay only. At ss_n40C_1v28 all nine states' fall delays of B1 and B2 of a222oi_1 lie within 0.5% at the screening points, so one state was run while the states' transitions differ by 10 ps, and the fall_transition tables without ``when`` lay 10.0 to 11.1 ps (up to 15.6%) below the slowest state's (a draw outside the project, seed 20261221).
     - High
     - The slowest states are the fewest such that at every screening point and edge one lies within 0.5% of the greatest delay and one within 0.5% of the greatest transition.
     - Tests sidestates-pick-transition (in both orders of the states), sidestates-pick-transition-limit (0.4% against 0.6%) and sidestates-selection-transition in ``tests/sidestates.test``, and ``signoff run signoff/corners.toml`` at ss_n40C_1v28.
   * - DR-76
     - The refinement chose the held state by counting over its judged points (index points, midpoints and centres), while the writer counted over the index points only, so a probe case judged 70 ps where 40 ps was written at the same index point.
     - Medium
     - The refinement and the writer take their tables from one procedure, ``ocvolt::characterise::written``, which needs no count.
     - Test refine-probe-writer in ``tests/refine.test`` (the refinement's values and the written tables agree at all 36 index-point values of a two-state case whose states tie within 0.5% on one row).
   * - DR-77
     - mvt a222oi_1 has the same devices as lvt a222oi_1, but its decks were simulated apart, because the deck's title and the netlist's subcircuit carried the flavour's name.
     - Low
     - Every flavour's netlist is simulated under the subcircuit name ``ocvolt_cell``, and the title names the cell, the process and the purpose.
     - Tests characterise-fixed-subcircuit and characterise-equal-models in ``tests/characterise.test`` and refine-equal-models in ``tests/refine.test``. The refinement screened 18 flavour and process requests of a222oi_1 and mux2i_2 in 15 sessions.
   * - DR-78
     - ``make grids`` refined every cell described under ``cells/``, fa_1 among them, after which ``ocvolt check grids`` failed on a fresh clone, and a cell of a build without a grid file was not checked.
     - Medium
     - ``make grids`` refines the cells of every build, and ``ocvolt check grids`` fails on a cell of a build without a grid.
     - Tests check-grids-build-cells, check-grids-none and check-grids-missing in ``tests/check.test``.
   * - DR-79
     - The keys of a grid's sessions cover the decks and not the code that reads their results, so a change to the rule that judges or writes the tables, or to the screen, left a committed grid looking current.
     - Medium
     - A grid records a digest of the code that judges and writes the tables and of its limits, and each screen a digest of the screen and the code that picks its states. Procedure bodies are hashed without their comment lines.
     - Tests check-grids-screened-rule, check-grids-screened-key, check-grids-screened-flavour, check-grids-screened-screen-rule and check-grids-no-rule in ``tests/check.test``.
   * - DR-80
     - The pick took its screening points from the state listed first, so a point that only a later state had was never judged, and a point missing from the first state passed without a word.
     - Low
     - The pick takes its points from every state, and a state without a point fails.
     - Test sidestates-pick-absent-first in ``tests/sidestates.test``.
   * - DR-81
     - With the grid of each arc starting from the kit's index of its own corner, inv_1 at ff_100C_1v95 still missed after three passes (kit A to Y cell_fall 4.39%, 1.01 ps, and lvt 3.51%, 1.21 ps), because the ff index starts from larger loads than the tt index that every corner used before.
     - Medium
     - Refinement runs at most five passes, a limit by count. Every grid met the rule after four.
     - ``make grids`` (doc/results.rst, Grids).
   * - DR-94
     - The two deck faults of signoff/sample.toml (the 125 C tables under the -40 C header, and the supply scaled in the deck only) chose nor3_1 by its netlist's subcircuit name, which every session now replaces with ``ocvolt_cell``, so the patched decks equalled the correct ones and ``signoff``'s faults check printed "no item of arcs went from pass to fail" for both on the first CI run of this change.
     - High
     - The patches choose the cell by its name.
     - ``signoff run signoff/sample.toml``, whose faults check passes all four.

Review of the grids per arc, by a reviewer with no part in the change
----------------------------------------------------------------------

A reviewer who had no part in the change read the issue, the architecture's Characterisation section, the new sidestates, refine and characterise code in full and the diffs of the check, corners, deck, liberty, variants and checkvariants code, and probed the library in tclsh without ngspice. It did not recompute the pass keys of the committed grids, which needs ngspice's version lines, and read only the names of most tests. It found twelve faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-82
     - The candidate step of the variant's restore loop built its failed points with ``dict lappend`` under two keys, and the deck writer failed on them before any simulation. ``make corners`` stopped there on nor3_1's first candidate.
     - High
     - The failed points are built by corner and by arc and state.
     - Test variants-candidate-failed-points in ``tests/variants.test``, and ``make corners``, whose restore loop gave back X3, X2 and X5 of nor3_1 and X15 and X5 of mux2i_2.
   * - DR-83
     - A failed point of a candidate ran in the states that the screen chose at the screening corners, while the kit value it was compared with came from the states run at the failed point's corner (kit a222oi_1 A2 runs four states at ff_100C_1v95 and three at tt_025C_1v80), which could reject a candidate that holds.
     - Medium
     - A failed point runs in the states that the kit cell's table at that corner was written from, which its results record.
     - Tests variants-candidate-failed-points (the ff job holds the two failed points in the kit's three states there and nothing else) and variants-simulated-states, -other-arc, -none, -no-arc and -missing in ``tests/variants.test``.
   * - DR-84
     - The fastest state of each edge is chosen by least summed delay only. Three states with fall delay and transition of 60 and 80 ps, 40 and 80 ps, and 50 and 40 ps give the second, so the least fall slew that a minimum path sees is 80 ps where the third state gives 40 ps.
     - Medium
     - None in this change. Covering the least transition needs a further timing group wherever it comes from another state than the least delay, which changes the screens of a222oi_1 and mux2i_2 and the sessions of every build, and the pending list can take no new row. The case stands here until the fastest groups are chosen by transition as well.
     - The case above, reasoned from ``ocvolt::sidestates::pick``.
   * - DR-85
     - The 0.5% tolerance of the screen has no absolute floor, so near a delay of 2 ps a difference of 0.02 ps adds a state, and the set of states can change with the simulator's noise where ff delays cross zero at slow slews.
     - Medium
     - None. A floor of 1 ps would let the table without ``when`` lie up to 1 ps below a state that was not run, while an extra state costs time only, because the table holds the greatest value over the states run.
     - None needed.
   * - DR-86
     - The grid's rule digest covered the judging code but not the refinement's own loop (the union over flavours, the stop rule) or the writer's choice of states, it ignored argument defaults, and ``ocvolt check grids`` did not check that a pass adds only midpoints of the pass before, or that a grid with misses ran every pass.
     - Medium
     - The digest covers the refinement's loop, its plan, the judged points, the additions and the writer (``written``, ``arc_tables``, ``simulated`` and ``assemble``) with their argument defaults. The check fails on a pass that holds a value that is not a midpoint of the pass before, and on misses recorded after fewer passes than the refinement runs. A recorded selection is still taken on its keys and digests, because a fresh clone has no screening results to derive it from again.
     - Tests check-grids-misses-short, -misses-all-passes, -short-no-misses, check-midpoints-added, -digits, -dropped, -corner and -arc, check-grids-not-midpoint-750ps, -sixth-digit and -quarter, check-digest-default and check-digest-comment in ``tests/check.test``.
   * - DR-87
     - The energy of the table without ``when`` is the mean over the states that the screen ran, so it can differ between flavours and corners whose screens chose different states for equal figures.
     - Low
     - None. It is the rule as the design states it, the mean over the states run and not over every sensitising state.
     - None needed.
   * - DR-88
     - At ss_n40C_1v28 the kit's index reaches 5 ns, where the step floor of a fiftieth of the ramp is 167 ps against output edges of about 0.5 ns, and the step test compares delays only.
     - Low
     - None in this change. ``signoff`` simulates the ss_n40C_1v28 libraries again at off-grid points and compares delays and transitions.
     - ``signoff run signoff/corners.toml``.
   * - DR-89
     - The screen runs each state at five points only, so a state that is slower only between them is never run.
     - Low
     - None. The screen is the design's, and ``signoff`` compares the tables without ``when`` with ngspice at points of its own.
     - ``signoff run`` on each configuration.
   * - DR-90
     - A derived mvt netlist that differs from the claim takes the misses that the grid recorded for the claimed mvt flavour by name.
     - Low
     - None needed now, because no committed grid records a miss. A derived variant that differs from its claim fails ``ocvolt check variants``.
     - ``ocvolt check variants``.
   * - DR-91
     - Step 4 checked only the kit cell's points, so a variant with points that the kit cell lacks passed.
     - Low
     - The step fails where either has a point that the other lacks.
     - Tests variants-judge-lacks-point and variants-judge-extra-point in ``tests/variants.test``.
   * - DR-92
     - The index points are simulated again in the characterisation sessions, so the refinement judges values from other sessions than those written, which differ by the first estimates of their decks.
     - Low
     - None. The refinement's sessions judge its own points, and the written tables are compared with ngspice by ``signoff``.
     - ``signoff run`` on each configuration.
   * - DR-93
     - ``ocvolt check grids`` compared grids as strings, so corners listed in another order, or a value written with other digits, failed a current grid.
     - Low
     - Grids are compared by value, corner by corner and arc by arc.
     - Tests check-grids-other-order, check-grids-other-order-corners and check-same-grids-by-value in ``tests/check.test``.

Leakage parts
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-95
     - The subthreshold part also holds the devices' gate-induced drain leakage, which is in neither ibd nor ibs, and the documents did not say so.
     - Low
     - The documents say so.
     - None, as only documents changed.
