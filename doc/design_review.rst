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
     - Test variants-classify-nor3 in ``tests/variants.test`` (nor3_1's PMOS devices set the worst edge and its NMOS devices do not), and the variant report ``build/reports/variants.csv`` at the sample corners.
   * - DR-2
     - The leakage parts added the current of every device of a series stack and left out the well current. For nor3_1 at ff_100C_1v95 in state A&B&C, the three off PMOS summed to 10.19 pA against a supply current of 8.49 pA, and the balance check dropped nor3_1 from that corner.
     - High
     - Leakage is the power of every source, wells and inputs included. Subthreshold current is the supply current less the gate and junction currents, and the currents of the four pg_pins and the inputs must balance within 1% or 1 pA.
     - Test leakage-balance-nor3-ff in ``tests/characterise.test`` (states A&B&C and A&B&!C at ff_100C_1v95), and test leakage-resistor, which puts a resistor in place of the cell and compares with a hand calculation.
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
     - The release run, which is not built yet. It reports the transients and the CPU seconds per transient.
   * - DR-7
     - A time step tied to the input slew gave no speed-up at low supply. nor3_1 at ss_n40C_1v10 with a 10 ps input and 52 fF needs a 170 ns window and took 11.4 s at a 0.5 ps step.
     - Medium
     - The step is bounded by the expected output edge only, and ngspice's breakpoints at the ramp's corners handle the input. Each load has its own transient, because seven loads in one transient took 2.8 s against 0.43 s for one and gained nothing.
     - Test step-rule in ``tests/characterise.test``, which compares the step rule with a 0.5 ps step on nor3_1 at tt_025C_1v80 and ss_n40C_1v10.
   * - DR-8
     - The restore loop of the variant step had no bound. Judging each restore at every point cost 15,900 transients for fa_1, and 14 restores one at a time cost 222,000, more than the whole release.
     - Medium
     - Each candidate is judged at the screening points and at the points that failed, only the final candidate is characterised in full, and at most one restore a device is tried.
     - The variant report ``build/reports/variants.csv``, which lists the restores tried and their cost.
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
