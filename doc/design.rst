Design
======

Ocvolt characterises sky130_fd_sc_hd cells and their mixed-threshold variants with ngspice 45 and the kit's combined device models, and writes Liberty for each flavour and operating point. The method is the one of "Mixed-threshold and mixed-oxide gates", sections 4.1 and 4.3. This page describes the measurement as it is built. Where it departs from the plan, the reason is given and the finding is entered in the design review.

Sessions
--------

One ngspice control script is written for each cell, flavour and process from the templates under ``decks/``. The script loops over the operating points of its process, the arcs, their side states, the slews and the loads, and writes every figure with its key to ``results.txt``. Sources are changed with ``alter`` and the temperature with ``option temp``.

The deck includes the FET part of the process's section of ``libs.tech/combined/sky130.lib.spice``: its ``.param`` lines, the three parameter files, ``models_global.spice`` and ``models_fet.spice``. These define every device of the cells built so far, and the four FET models are defined nowhere else in the combined set. A deck loads in 0.2 s this way, against about 9 s for the whole section, with equal results (nor3_1 at ff_100C_1v95, every source current of two leakage states equal to six digits). A cell with a device from another file of the section (the special_nfet_01v8 of dfrtp_1) will need that file added.

Sessions are started longest first, by their count of points, so that a long session does not start last and run alone. Every run has its own folder under ``run/`` in the folder of its build, its own ``.spiceinit`` (a copy of ``decks/spiceinit``, with ``set num_threads=1``), and one worker. The number of workers is set with ``-jobs`` (default: the number of cores). A session whose key is in ``build/cache/`` is not run again. The key is the SHA-256 of everything that ngspice reads and that can change a result: the deck, the netlist, the ``.spiceinit``, the version lines that ``ngspice -v`` prints, and the path and text of each model file. A session that stops early, exits with an error, or prints an ngspice error other than a failed measure is kept under ``failed/`` in the folder of its build and never cached. The cache is shared by every build, so a session that one build ran is not run again by another.

Builds
------

Three builds run the same steps, each in its own folder under ``build/`` and each judged by its own ``signoff`` configuration, whose locked limits file sets its corners. The sample (nor3_1 and the support cells at tt_025C_1v80, ss_n40C_1v28 and ff_100C_1v95 in three flavours, with the four faults) keeps the corner machinery and the variant derivation in CI. The sample-tt build (a222oi_1 and mux2i_2 at tt_025C_1v80 in the kit and mvt flavours) keeps every cell kind and Liberty construct of the larger cells read and simulated again on each landing, within the CPU budget of two cores. Its mvt netlists are written with the device flavours of the committed claims, because the derivation of a larger cell costs more than the budget allows, and the lvt twin is left to the corners build. The corners build (every built cell at the three sample corners in three flavours, with the variants derived afresh) is run by ``make corners`` before a change to the decks or to the characterisation code lands. Every library of every build holds inv_1, buf_1 and nand2_1, so that ABC can map onto it. A cell listed in one configuration is judged at every corner of it, which is why the larger cells can't share the sample's configuration at tt_025C_1v80 only (design review R4-3).

A part left out of a build's libraries is named by a row of ``signoff/pending`` under the build's name (``corners:liberty:ocvolt_hd_lvt__a222oi_1/ff_100C_1v95/present``), and the Liberty writer of that build reads only those rows. The kit flavour is left out only at the corners of ``signoff/kit_left_out``, each with the kit median that ``signoff`` measured there, and never at tt_025C_1v80, so that the reference check always has the kit cells of the typical corner to compare (design review R4-5).

Delay, slew and energy
----------------------

Each table point is two transients, one for each input edge. Each starts from the DC operating point of the state before its edge, with the input ramping over ``slew * derate / (upper - lower)`` (slew/0.6 on this kit), and runs on after the ramp for three times the expected delay and ten times the expected slew. The time step is bounded by a fifteenth of the expected output slew of that edge, but never below a fiftieth of the input ramp, and within that bound ngspice's truncation-error control sets it. On lvt a222oi_1 at tt_025C_1v80 over 931 points of its 7 by 7 kit index, a fifteenth moved no delay by more than 0.10% (0.06 ps), no slew by more than 0.30%, no energy by more than 1.7% and no pin capacitance by more than 1.9% against the thirtieth used before, and took 145 CPU s against 210 CPU s. A tenth took 100 CPU s, but the crowbar energy of test characterise-crowbar-fast-ramp then read 3% off its hand calculation, outside the test's 2%. The floor of a fiftieth of the ramp acts at slow inputs into small loads, where a fast output edge would otherwise hold the step small over the whole ramp. On the kit nor3_1 at tt_025C_1v80 over the 49 points of its kit index, it moved no delay by more than 0.16%, no slew by more than 0.40%, no energy by more than 0.23% and no pin capacitance by more than 0.07%, and the session took 3.4 CPU s against 6.5 CPU s (a deck written by the flow and run by hand, not kept as a test). At fast inputs the fifteenth of the output slew is the larger bound, so test characterise-crowbar-fast-ramp is unchanged. At 1.5 ns the floor sets the step of characterise-crowbar-slow-ramp, whose rise energy moved from 57.24 to 56.30 fJ (1.6%, within the test's 2%) and fall energy from 53.99 to 53.56 fJ, in a run of the test with and without the floor. On lvt mux2i_2 and fa_1 at ff_100C_1v95, over every slew and the three smallest loads of the kit's index, the floor moved no delay by more than 0.17%, no slew by more than 0.26%, no energy by more than 0.29% and no pin capacitance by more than 0.14% against a 0.5 ps step (runs made for the design review, not kept as tests). The expected delay is that of the previous point of the row scaled by the load ratio, and the expected slew is that point's slew unscaled. The first point of a row takes both from the first point of the previous row, and the first row from a first estimate. A first estimate is a coarse transient of 200 ns with its step bounded by 1 ns, run at the first point of each arc at each operating point, and wherever the slew grows more than threefold from the previous row's first point or the load more than threefold from the previous point of the row. The window ran for ten times the expected delay after the ramp before. A transient's points before its end do not depend on where it ends, so the shorter window changes a figure only where a measure or the charge integral reached past it. On the kit fa_1 from A to SUM at tt_025C_1v80 over the 49 points of its kit index, every delay, slew, energy and pin capacitance came out the same to the six digits written, and the session took 22.0 CPU s against 38.3 CPU s, because the SUM output's delay is long against its slew. A first estimate only sets the window and the step bound of the transient that follows. With a bound of 0.1 ns the estimates took half of a screening session of fa_1 at ss_n40C_1v10 (15 points, 22.8 CPU s against 12.5 CPU s with 1 ns), and the delays measured after them moved by no more than 0.005%.

An edge is accepted when its delay and slew were measured and its output sat within 2% of the swing of the starting rail at the ramp's start and of the final rail at the window's end. Otherwise it is run once more with a window four times as long. An edge that still fails has no value, its tables are not written, and the cell is left out of that library. The integration method is trapezoidal with ``reltol=1e-4`` and ``trtol=1``.

The charge of an edge is integrated from the start of the input ramp to the later of the ramp's end and five output slews past the output's threshold. Energy is the charge drawn from VPWR and VPB over that time times the supply, less the leakage of the state after the edge (from its own operating point) over the same time, less the load's C V\ :sup:`2` on an output rise. Pin capacitance is the charge drawn from the input source over the same time divided by the swing, rise and fall apart, at the centre point of the grid of the pin's first arc. The integral runs to the ramp's end at least, because a slow ramp into a fast output still charges the input and the first stage after the output has settled (design review DR-24).

Leakage
-------

Each input vector is a DC operating point with ``gmin=1e-15`` and ``abstol=1e-16``. Its power is the sum over every source (VPWR, VPB, VGND, VNB and the inputs) of voltage times the current it delivers. Gate current is the sum of each device's ``igs``, ``igd``, ``igcs``, ``igcd`` and ``igb``, junction current the sum of the magnitudes of ``ibd`` and ``ibs``, and subthreshold current the supply current (power over the supply) less those two, so it also holds the devices' gate-induced drain leakage (igidl and igisl), which is in neither ibd nor ibs. The currents of the four pg_pins and the inputs must sum to zero within 1% of the supply current or 1 pA, or the state fails and the cell is left out.

Grid
----

Each arc (a pin pair, both senses of a non-unate arc together) has a grid of its own at each corner, and the three flavours share it. The grid starts from the index of that arc's table in the kit's Liberty of that corner (ss_n40C_1v28's slews reach 5 ns, tt_025C_1v80's and ff_100C_1v95's 1.5 ns, and the loads follow each output's drive), and the two added supplies take ss_n40C_1v28's. It is refined in every flavour whose library can hold the cell (the kit cell, its twin, and the variant whose device flavours the committed claim under ``variants/`` gives) at every corner of the written libraries (tt_025C_1v80, ss_n40C_1v28 and ff_100C_1v95), and an index value that any flavour needs is added to the grid of all three. The variant's acceptance therefore compares the kit cell and the variant at the same points (design review R4-1). One grid for a whole cell took the union of every table's needs, and a study outside the project of the c516817 build's results found that grids per arc need about 40% of the 78,828 points written with one grid a cell.

The points judged are the midpoint of every interval along each axis on the first, middle and last rows and columns, and the centre of every cell that touches one of those rows or columns, the last cell of both axes among them. A centre is judged against the bilinear interpolation of its four corners, because at a centre the errors of both axes add. An index value is added wherever a judged point of a delay or transition table misses its interpolation by more than 2.5% and 1 ps. The tables judged are the tables as written (see Side states), computed by the same procedure as the Liberty writer's. A midpoint adds its own axis's value. A centre adds the axis whose own midpoints in that cell carry the larger part of its error, the mean of the judged midpoints' signed errors on each axis, and where one axis's midpoints were not judged its part is the centre's error less the other's. A tie goes to the slew axis. Adding both axes for every centre miss put 35 of the 65 load values of the c516817 grids there for nothing. Midpoints are rounded to six digits, as the Liberty index is written, and points are keyed in the results by their slew and load to six digits.

Refinement runs in passes, at most five. Each pass judges every arc's grid whole and simulates only the points that no earlier pass simulated in that flavour, at that corner and on that arc, and the next pass judges the grid with the values that the last one added. A table that still misses after the fifth pass is recorded in the grid file with its error, and its cell is left out of that flavour's library at that corner with the error given as the reason.

The grids of a cell are committed as ``cells/grids/CELL.tcl``, every corner in one file, with its generator named in its first line. It records each pass's grids and the keys of its sessions, the worst judged point of the last pass, any miss left, the screens, and a digest of the code that refines the grids, judges the tables and writes them, with its limits. Procedure bodies are hashed with their argument defaults and without their comment lines. ``ocvolt check grids`` computes the keys of each pass again without simulating, from the pass's grids and the points of the passes before it, and fails when one differs, when the first pass did not start from the kit's index, when a pass holds an index value that is not a midpoint of the pass before, when misses are recorded after fewer than five passes, when the digest is not that of the code it runs, or when a cell of a build has no grid. Grids are compared by value. ``make grids`` refines the grids of the cells of every build again from the kit's index, and each file is replaced only when its refinement is done. The grids are judged at the sample corners only, and the release must judge them at each of its operating points before it writes a library (design review DR-30). A cell without a grid file is refined before its first characterisation, without the variant if it has no claim yet, so a cell's grid must be refined again once its first claim is committed.

Every flavour's netlist is simulated under one subcircuit name, ``ocvolt_cell``, and the deck's title names the cell and the purpose but not the flavour, so two flavours whose device models are equal (the variants of a222oi_1 and buf_1 equal their twins) give one deck and one key, and one session serves both libraries.

Side states
-----------

An arc with one sensitising side state (every arc of inv_1, buf_1, nand2_1 and nor3_1) is run in that state. An arc with more (a222oi_1 has nine for each pin) is screened first. Every state is simulated at the five screening points of each operating point, which are the four corners and the centre of the kit's index of that arc at that corner. The kit's index is used, not the refined grid, so that the refinement and the characterisation screen with the same decks and share their results in the cache. The full grid is then run in these states:

- the slowest states, which are the fewest states such that at every screening point and edge one of them lies within 0.5% of the greatest delay there and one within 0.5% of the greatest transition, chosen greedily, the state near the greatest at the most places first;
- for each edge the fastest state, which is the one whose delay summed over the five points of every operating point of the run is least, or among the states within 0.5% of that sum one already chosen.

A tie goes to the state listed first, in the order of the side inputs' binary count. The 0.5% is there because below it the order of the states follows the simulator's noise and the time step. On a222oi_1 the C1 and C2 fall delays of all nine states lie within 0.03% to 0.26% of each other, and without the tolerance the set of states changed with the time step and took up to 22 series a flavour and operating point. The fastest states are picked once for all operating points of a run, so that the libraries of a cell hold the same timing groups at every operating point (OpenSTA warns when the groups of a cell differ between the libraries of its corners), and the slowest states at each operating point apart.

The table without ``when`` holds, at each point and in each of its four timing tables apart, the greatest value over the states run: the longest delay and the longest transition, which can come from different states. An STA tool takes that group for every state of the arc, and OpenSTA merges the slews at a pin by taking the greatest. Its energy is the mean over the states run (the slowest and the fastest of each edge), which is not the mean over every sensitising state. Choosing the states by delay alone missed transitions: at ss_n40C_1v28 all nine states' fall delays of B1 and B2 of a222oi_1 lie within 0.5% of each other at the screening points, the screen ran one state, and its fall_transition tables lay 10 to 11 ps below the slowest state's. Writing one state through the table, the state nearest the slowest at most points, made the transition tables jump with no width where another state's delay overtook it by a few ps while its transition was 35 to 43 ps shorter (lvt and mvt a222oi_1 at ff_100C_1v95), and no refinement could close that. Each fastest state is written again as a timing group of its own under its full ``when`` (the side inputs only, as ``A2&!B1&!B2&!C1&!C2`` for A1 of a222oi_1) with the matching ``sdf_cond``, and these groups are written before the one without ``when``. OpenSTA takes the least delay of the groups of an arc on a minimum path and the greatest on a maximum path, so without these groups hold analysis would use the slowest state (design review R2-1). OpenSTA writes one SDF IOPATH for every group and, reading it back, annotates an IOPATH without COND to every arc of the pin pair, so without ``sdf_cond``, or with the table without ``when`` written first, the fastest state's delay is lost on a read-back. A fastest state's group has no internal power, because OpenSTA averages the internal power groups of a pin pair. An arc with one sensitising state gets no such group, since it would repeat the table without ``when``. Pin capacitance is read at the centre of the grid of the pin's first arc, in the first state run.

An arc whose screen has a point without a value is run in every state and its cell is left out at that operating point with the reason, and no other cell is affected.

Within a session the states of an arc are run point by point, each state in turn, so that every state after the first starts from the delay and slew that the state before it gave at the same point. Run state by state, nearly every screening point needed a first-estimate transient, and a screening session of a222oi_1 took 205 CPU s against 59 CPU s this way (tt_025C_1v80, kit flavour). For a cell with one state an arc the order and the decks are the same as before.

The screen of each flavour and operating point is recorded in the results (``side_states``: the states run, the slowest and the fastest, by their ``when``), and a grid file records the screen that its refinement used, with the keys of the screening sessions, which ``ocvolt check grids`` computes again. A screen also records a digest of the code and the 0.5% tolerance that pick the states from its delays and transitions, and of the screen itself, because the keys cover the decks and not that rule. ``ocvolt characterise`` takes a flavour's screen from the grid file, without running it, where the keys of the screening sessions it would write at the grid's corners are the recorded ones, every corner of its run is one of the grid's and the digest is that of the code it runs. A run at fewer corners than the grid's (the sample-tt build at tt_025C_1v80) therefore takes the fastest states that the three corners chose together, and its libraries hold the same timing groups as those of the corners build. ``ocvolt check grids`` fails on a screen recorded under another digest. The refinement judges the table without ``when`` and each fastest state's group, each as its own series.

Non-unate arcs
--------------

An arc whose output follows its input in some side states and inverts it in others (S to Y of mux2i_2, every input to SUM of fa_1) is written as two timing groups, ``positive_unate`` and ``negative_unate``. Each is written under the ``when`` of the side states that give its sense: a single product where one state does (``A0&!A1`` for S of mux2i_2, positive), and otherwise a sum of full products (``(!B&!CIN)|(B&CIN)`` for A to SUM of fa_1, positive). Its ``sdf_cond`` is the same condition in SDF form. Within one sense the states are screened and written as for a unate arc: the sense's group holds the slowest of its states, and where the sense has more than one state the fastest of each edge is written again under its own full ``when``. A state of the other sense never enters a sense's tables, so each group holds only edges that its sense can give. The deck takes each state's direction from the function, so the input edge that makes the output rise differs from one sense to the other.

``ocvolt liberty`` fails on a timing group whose ``when`` allows a state in which the related pin does not switch the output, allows states of both senses, or gives a sense other than the one written, and on a non-unate arc written without ``when``. The Verilog ``specify`` of a non-unate pin pair is one path with the slower of the two senses on each edge. The variant's acceptance takes the slower of the two senses on each edge as well, so the worst delay of the arc is judged as for a unate arc.

Two outputs
-----------

A cell with two outputs (fa_1, COUT and SUM) has arcs to each. An arc is measured with the table's load on its own output and no load on the other, which then carries only the cell's extracted capacitance. The other output's load is set to zero at the start of every row. Both functions are written, and the Verilog model assigns both outputs.

The tables are those of an unloaded other output. A load on COUT shortens B to SUM of lvt fa_1 at ff_100C_1v95 by up to 5.6% (7.3 ps) at 10 fF and 8.1% (10.7 ps) at 157 fF, so a loaded COUT makes the SUM tables slightly pessimistic for setup and optimistic for hold. An edge that switches both outputs draws the charge of both from the supplies, and that charge is in the energy of the arcs to each output. For B of lvt fa_1 at ff_100C_1v95 (10 ps, 0.5 fF, A low and CIN high) the same two edges gave 73.6 fJ to COUT and 86.7 fJ to SUM, and OpenSTA's ``report_power`` adds the internal power of both pins, so it counts such an edge twice. The split of that energy between the outputs is not built yet (design review DR-54), and fa_1 is not in the sample.

Variants
--------

``ocvolt variants`` writes the twin (every device on the fastest flavour with a model bin at its size) and, for each device that has a faster flavour, a netlist with that device alone moved. All of them, with the kit cell, are run at the five screening points of each arc (the four corners and the centre of the kit's index at that corner) at tt_025C_1v80 and ss_n40C_1v10, in the side states that the kit cell's screen at those two corners finds slowest somewhere. The fastest states are left out there, because a device is judged by the worst edge. A device sets a worst edge when, at some screening point, moving it shortens that arc's worst-edge delay by at least 0.5% and by a larger fraction than it shortens the other edge. Those devices take the fast flavour in the variant, and all others keep the kit's.

The variant is accepted when, for every arc and at every table point of every operating point of the run, the larger of its rise and fall delay is at most 1% above the kit cell's. A rejected variant gives back its fast devices one at a time, the one whose move helped least first. Each candidate is judged at the screening points and at the points that failed, each failed point in the states that the kit cell's table there was written from, and only a candidate that holds there is characterised at every point of the run. Points are matched by their slew and load, and the step fails where the kit cell and the variant do not have the same points. A cell whose last candidate still fails is rejected and left out of the mvt library. The claim (``variants/CELL.tcl``) holds each device's kit, twin and variant flavour, the screening figures, the acceptance figures, the variant's mean leakage at each corner and its leakage in every state at ff_100C_1v95.

Liberty limits
--------------

Every table carries its own ``index_1`` and ``index_2``, as the kit's Liberty does, with one template of each kind a table size. Each output pin carries ``max_capacitance``, the largest load that every one of its tables reaches, and every pin carries ``max_transition``, the largest slew that every table related to it (an input) or of it (an output) reaches, so that OpenSTA reports a load or a slew past the tables instead of extrapolating without a word. Note that OpenSTA 3.1.0's ``report_check_types -max_capacitance -violators`` printed no row for loads of 0.0521 to 0.0529 pF against a limit of 0.052 pF, while the report without ``-violators`` gave them as violated (test liberty-7.3 reads that report).

Parts not built yet
-------------------

The cells, steps and checks that are not built yet stand in ``signoff/pending``. Rules found for them so far:

- ebufn_4: each state with TE_B high is solved with Z held at each rail, Z's source counted in the power and the balance, and the larger value written.
- dfrtp_1: the minimum pulse width of clock and reset is the shortest pulse at which the clock-to-Q (or reset-to-Q) delay grows by at most 10% and Q keeps its new state.
- paths: designs/paths.v instances the six cells through wrappers bound to each flavour's names and kept through mapping, and the check fails when a cell of the library is in no simulated path.

Checks of the project
---------------------

``ocvolt check leakage`` runs every input vector of every cell written at each corner from a deck of its own (``decks/leakage_direct.sp``), with DC sources, ``gmin=1e-15`` and the output confirmed within 10% of the supply of the level that the cell's function gives. Its power is again the sum over every source of voltage times current. Each state's written value must lie within 5% of the direct value or 10 pA times the supply, whichever is larger. The states are matched as input vectors, so a ``when`` written with its pins in another order still matches, and one that names no input vector fails.

``ocvolt check variants`` first compares the accepted flag of the build's recipe (``variants/CELL.tcl`` in the folder of the build) with the committed claim, and fails on a difference either way. Where both reject the variant, nothing else is compared. A build that takes its mvt netlists from the claims copies each claim as its recipe, so there the flag is the claim's and is not compared, and a claim that rejects the variant must leave no mvt netlist or results in the build. Otherwise it reads the device models of the netlist the mvt library was characterised from and compares them with the claim, judges step 4 again from the kit and mvt results of each corner of the build, and compares each state's leakage at ff_100C_1v95 with the claim within 5% or 10 pA times the supply. A build without ff_100C_1v95 (sample-tt) runs each claimed state there from a deck of its own on the mvt netlist (the deck of ``ocvolt check leakage``), because a wrong device moves a state's leakage far more than any delay (design review DR-5 and R4-4). A claimed state with no result, or whose output the direct run can't confirm, fails, and so does a missing or unreadable claim, recipe, netlist or results file.

``ocvolt check pending`` reads ``signoff/pending``, the committed list ``signoff/kit_left_out`` and the three configurations. A row fails when it names an accuracy figure, holds a wildcard (``*``, ``?`` or ``[``), names a whole check of a configuration or a whole corner, has no reason, or leaves a kit cell out at a corner that the list does not name. A line of the list fails when it names tt_025C_1v80 or a median within the limit of a configuration that has the corner, or can't be read. A build's configuration must give, at every corner of its limits file, the library of each flavour that the build writes and nothing else, the kit library excepted at the corners of the list. Without the kit library at a corner that the list does not name, ``signoff``'s reference check would compare nothing there and count as not applicable (design review R4-3, R4-5 and DR-60).
