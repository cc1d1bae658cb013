Design
======

Ocvolt characterises sky130_fd_sc_hd cells and their mixed-threshold variants with ngspice 45 and the kit's combined device models, and writes Liberty for each flavour and operating point. The method is the one of "Mixed-threshold and mixed-oxide gates", sections 4.1 and 4.3. This page describes the measurement as it is built. Where it departs from the plan, the reason is given and the finding is entered in the design review.

Sessions
--------

One ngspice control script is written for each cell, flavour and process from the templates under ``decks/``. The script loops over the operating points of its process, the arcs, their side states, the slews and the loads, and writes every figure with its key to ``results.txt``. Sources are changed with ``alter`` and the temperature with ``option temp``.

The deck includes the FET part of the process's section of ``libs.tech/combined/sky130.lib.spice``: its ``.param`` lines, the three parameter files, ``models_global.spice`` and ``models_fet.spice``. These define every device of the cells built so far, and the four FET models are defined nowhere else in the combined set. A deck loads in 0.2 s this way, against about 9 s for the whole section, with equal results (nor3_1 at ff_100C_1v95, every source current of two leakage states equal to six digits). A cell with a device from another file of the section (the special_nfet_01v8 of dfrtp_1) will need that file added.

Every run has its own folder under ``build/run/``, its own ``.spiceinit`` (a copy of ``decks/spiceinit``, with ``set num_threads=1``), and one worker. The number of workers is set with ``-jobs`` (default: the number of cores). A session whose key is in ``build/cache/`` is not run again. The key is the SHA-256 of everything that ngspice reads and that can change a result: the deck, the netlist, the ``.spiceinit``, the version lines that ``ngspice -v`` prints, and the path and text of each model file. A session that stops early, exits with an error, or prints an ngspice error other than a failed measure is kept under ``build/failed/`` and never cached.

Delay, slew and energy
----------------------

Each table point is two transients, one for each input edge. Each starts from the DC operating point of the state before its edge, with the input ramping over ``slew * derate / (upper - lower)`` (slew/0.6 on this kit), and runs for ten times the expected delay after the ramp. The time step is bounded by a thirtieth of the expected output slew of that edge. The expected delay is that of the previous point of the row scaled by the load ratio, and the expected slew is that point's slew unscaled. The first point of a row takes both from the first point of the previous row, and the first row from a first estimate. A first estimate is a coarse transient of 200 ns in 2,000 steps, run at the first point of each arc at each operating point, and wherever the slew grows more than threefold from the previous row's first point or the load more than threefold from the previous point of the row.

An edge is accepted when its delay and slew were measured and its output sat within 2% of the swing of the starting rail at the ramp's start and of the final rail at the window's end. Otherwise it is run once more with a window four times as long. An edge that still fails has no value, its tables are not written, and the cell is left out of that library. The integration method is trapezoidal with ``reltol=1e-4`` and ``trtol=1``.

The charge of an edge is integrated from the start of the input ramp to the later of the ramp's end and five output slews past the output's threshold. Energy is the charge drawn from VPWR and VPB over that time times the supply, less the leakage of the state after the edge (from its own operating point) over the same time, less the load's C V\ :sup:`2` on an output rise. Pin capacitance is the charge drawn from the input source over the same time divided by the swing, rise and fall apart, at the grid's centre point. The integral runs to the ramp's end at least, because a slow ramp into a fast output still charges the input and the first stage after the output has settled (design review DR-24).

Leakage
-------

Each input vector is a DC operating point with ``gmin=1e-15`` and ``abstol=1e-16``. Its power is the sum over every source (VPWR, VPB, VGND, VNB and the inputs) of voltage times the current it delivers. Gate current is the sum of each device's ``igs``, ``igd``, ``igcs``, ``igcd`` and ``igb``, junction current the sum of the magnitudes of ``ibd`` and ``ibs``, and subthreshold current the supply current (power over the supply) less those two. The currents of the four pg_pins and the inputs must sum to zero within 1% of the supply current or 1 pA, or the state fails and the cell is left out.

Grid
----

The grid starts from the kit's index of the cell and is refined in every flavour whose library can hold the cell (the kit cell, its twin, and the variant whose device flavours the committed claim under ``variants/`` gives) at every corner of the written libraries (tt_025C_1v80, ss_n40C_1v28 and ff_100C_1v95). The points judged are the midpoint of every interval along each axis on the first, middle and last rows and columns, and the centre of every cell that touches one of those rows or columns, the last cell of both axes among them. A centre is judged against the bilinear interpolation of its four corners, because at a centre the errors of both axes add. An index point is added wherever a judged point of a delay or slew table misses its interpolation by more than 2.5% and 1 ps. The tables are judged as the Liberty writer writes them, with the slowest side state at each point and edge and that state's transition. A midpoint adds its own axis's value, and a centre adds the values of both axes. Midpoints are rounded to six digits, as the Liberty index is written.

Refinement runs in passes. Each pass simulates the judged points of the whole grid, and the next pass judges the grid with the points that the last one added, for at most three passes. A table that still misses after the third pass is recorded in the grid file with its error, and its cell is left out of that flavour's library at that corner with the error given as the reason.

The refined grid is committed as ``cells/grids/CELL.tcl``, with its generator named in its first line, and used for every flavour and operating point. It records each pass's index and the keys of its sessions, the worst judged point of the last pass, and any miss left. ``ocvolt check grids`` computes the keys of each pass again without simulating, and fails when one differs or when the first pass did not start from the kit's index. ``make grids`` refines the grid of every cell under ``cells/`` again from the kit's index, and each file is replaced only when its refinement is done. The grids are judged at the sample corners only, and the release must judge them at each of its operating points before it writes a library (design review DR-30). A cell without a grid file is refined before its first characterisation, without the variant if it has no claim yet, so a cell's grid must be refined again once its first claim is committed.

Side states
-----------

Every side state that sensitises an arc is run on the full grid, and a table without ``when`` holds the slowest state at each point, for each edge apart. The cells built so far have one side state for each arc. The screening of side states at the five screening points, which keeps the full grid to the slowest state, comes with a222oi_1, and so do ``when`` groups for the fastest state, which early paths need (a table of the slowest state alone makes hold analysis optimistic). Non-unate arcs, split by ``when``, come with mux2i_2 and fa_1.

Variants
--------

``ocvolt variants`` writes the twin (every device on the fastest flavour with a model bin at its size) and, for each device that has a faster flavour, a netlist with that device alone moved. All of them, with the kit cell, are run at the five screening points (the four corners and the centre of the refined grid) at tt_025C_1v80 and ss_n40C_1v10. A device sets a worst edge when, at some screening point, moving it shortens that arc's worst-edge delay by at least 0.5% and by a larger fraction than it shortens the other edge. Those devices take the fast flavour in the variant, and all others keep the kit's.

The variant is accepted when, for every arc and at every table point of every operating point of the run, the larger of its rise and fall delay is at most 1% above the kit cell's. A rejected variant gives back its fast devices one at a time, the one whose move helped least first. Each candidate is judged at the screening points and at the points that failed, and only a candidate that holds there is characterised at every point of the run. A cell whose last candidate still fails is rejected and left out of the mvt library. The claim (``variants/CELL.tcl``) holds each device's kit, twin and variant flavour, the screening figures, the acceptance figures, the variant's mean leakage at each corner and its leakage in every state at ff_100C_1v95.

Liberty limits
--------------

Each output pin carries ``max_capacitance``, the largest load of its cell's grid, and every pin carries ``max_transition``, the largest input slew of the grid, so that OpenSTA reports a load or a slew past the tables instead of extrapolating without a word. Note that OpenSTA 3.1.0's ``report_check_types -max_capacitance -violators`` printed no row for loads of 0.0521 to 0.0529 pF against a limit of 0.052 pF, while the report without ``-violators`` gave them as violated (test liberty-7.3 reads that report).

Parts not built yet
-------------------

The cells, steps and checks that are not built yet stand in ``signoff/pending``. Rules found for them so far:

- a222oi_1: the fastest side state of each arc is characterised as well and written as its own timing group with ``when``, because early paths need it.
- ebufn_4: each state with TE_B high is solved with Z held at each rail, Z's source counted in the power and the balance, and the larger value written.
- dfrtp_1: the minimum pulse width of clock and reset is the shortest pulse at which the clock-to-Q (or reset-to-Q) delay grows by at most 10% and Q keeps its new state.
- paths: designs/paths.v instances the six cells through wrappers bound to each flavour's names and kept through mapping, and the check fails when a cell of the library is in no simulated path.

Checks of the project
---------------------

``ocvolt check leakage`` runs every input vector of every cell written at each corner from a deck of its own (``decks/leakage_direct.sp``), with DC sources, ``gmin=1e-15`` and the output confirmed within 10% of the supply of the level that the cell's function gives. Its power is again the sum over every source of voltage times current. Each state's written value must lie within 5% of the direct value or 10 pA times the supply, whichever is larger. The states are matched as input vectors, so a ``when`` written with its pins in another order still matches, and one that names no input vector fails.

``ocvolt check variants`` first compares the accepted flag of the build's recipe (``build/variants/CELL.tcl``) with the committed claim, and fails on a difference either way. Where both reject the variant, nothing else is compared. Otherwise it reads the device models of the netlist the mvt library was characterised from and compares them with the claim, judges step 4 again from the kit and mvt results of each corner of the run, and compares each state's leakage at ff_100C_1v95 with the claim within 5% or 10 pA times the supply. A missing or unreadable claim, recipe, netlist or results file fails the check.
