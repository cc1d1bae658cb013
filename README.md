# Ocvolt

Ocvolt characterises sky130_fd_sc_hd standard cells and their mixed-threshold variants with ngspice and writes Liberty for every released operating point. Each cell is extracted once from the kit's layout with Magic. Its fast twin (every device on the fastest flavour with a model bin) and its variant (the fast flavour only on the devices that set the worst edge) are made from that netlist by changing device models only. A variant is accepted only if its worst delay stays at that of the kit cell, and it is judged by its leakage over every input vector.

Ocvolt is a Tcl kit. It needs Tcl 8.6 with tcllib, ngspice, Magic, Yosys with ABC, OpenSTA (`sta`) and the `signoff` command, and it reads the kit from `$PDK_ROOT/sky130A`.

## Use

```
make          # builds the sample and sample-tt libraries
make check    # runs the tests, both sample builds, the project's checks and signoff on each
```

There are three builds, each in its own folder under build/ and each judged by its own `signoff` configuration. Every library holds the support cells inv_1, buf_1 and nand2_1, because ABC can't map onto a library without an inverter, a buffer and a two-input gate.

| build | folder | cells | corners and flavours | variants | configuration | run by |
|---|---|---|---|---|---|---|
| sample | build/sample | nor3_1 and the support cells | tt_025C_1v80, ss_n40C_1v28, ff_100C_1v95; kit, lvt, mvt | derived afresh | signoff/sample.toml, with the four faults | `make check` |
| sample-tt | build/sample-tt | a222oi_1, mux2i_2 and the support cells | tt_025C_1v80; kit, mvt | mvt netlists from the committed claims | signoff/sample-tt.toml | `make check` |
| corners | build/corners | every cell described under cells/ and built | the three sample corners; kit, lvt, mvt | derived afresh | signoff/corners.toml | `make corners` |

The kit flavour is left out only at the corners that signoff/kit_left_out lists, each with the median error of the kit cells against the kit's own tables that `signoff` measured there, and never at tt_025C_1v80. A change to decks/ or to the characterisation code runs `make corners` before it lands.

`make check` runs its stages in the order below and stops at the first one that fails. Each stage is also a target of its own, so it can be run alone. The checks of the variants, the leakage and the mapping run on both sample builds.

| target | runs |
|---|---|
| `all` | `sample` and `sample-tt` |
| `test` | `tclsh tests/all.tcl` |
| `sample`, `sample-tt` | `bin/ocvolt build sample`, `bin/ocvolt build sample-tt` |
| `check-grids` | `bin/ocvolt check grids` |
| `check-variants` | `bin/ocvolt -build BUILD check variants` |
| `check-leakage` | `bin/ocvolt -build BUILD check leakage` |
| `check-mapping` | `bin/ocvolt -build BUILD check mapping` |
| `check-pending` | `bin/ocvolt check pending` |
| `signoff`, `signoff-tt` | `signoff run signoff/sample.toml`, `signoff run signoff/sample-tt.toml` |
| `corners` | `bin/ocvolt build corners`, its checks of the variants, the leakage and the mapping, and `signoff run signoff/corners.toml` |
| `kit-medians` | writes the kit library of the corners build at every corner and runs `signoff`'s reference check on it, which gives the kit median of each corner, the left-out ones too |
| `grids` | refines the grids of the cells of every build again from the kit's index into cells/grids, a grid for each arc at each sample corner, shared by the kit, lvt and claimed mvt flavours |
| `claims` | copies build/corners/variants/*.tcl to the committed claims under variants/ |
| `clean` | removes build/ |

`.ci/run` installs what is missing, prints the pending list, runs every stage of `make check` with its wall time and CPU seconds, and ends with the CPU minutes of the whole run.

## Flow

Every step reads and writes plain files in the folder of its build (BUILD below, build/sample unless `-build NAME` comes before the command), so a step can be run again alone. The session cache build/cache is shared by every build.

| step | command | reads | writes |
|---|---|---|---|
| extract | `ocvolt extract CELL` | the kit's .mag, Magic's sky130A tech | BUILD/netlists/sky130_fd_sc_hd__CELL.spice |
| variants | `ocvolt variants CELL` | the kit netlist | BUILD/netlists/ocvolt_hd_lvt__CELL.spice, BUILD/netlists/ocvolt_hd_mvt__CELL.spice, BUILD/variants/CELL.tcl, BUILD/reports/variant_report.csv |
| characterise | `ocvolt characterise CELL` | netlists, deck templates, operating points | cells/grids/CELL.tcl (the refined grid of each arc at each corner, made once and committed; `make grids` renews it), build/cache/KEY/, BUILD/results/FLAVOUR/CORNER/CELL.tcl |
| liberty | `ocvolt liberty` | results | BUILD/lib/CORNER/ocvolt_hd_FLAVOUR__CORNER.lib, BUILD/verilog/ |
| report | `ocvolt report leakage` | results | BUILD/reports/leakage.csv (mean leakage and its parts) |
| checks | `ocvolt check NAME` | the above | a PASS or FAIL line, and BUILD/reports/NAME.csv (leakage_check.csv for the leakage check; build/reports for grids and pending) |

`ocvolt build NAME` runs extract, variants, characterise, liberty and the leakage report for a build. A build that takes its variants from the claims writes each mvt netlist with the device flavours of the committed claim and copies the claim as its recipe. Long steps print a line for each finished session (cell, process, purpose, points), and `-jobs N` sets the number of ngspice workers (default: the number of cores). The committed claims of the variants are under variants/, copies of build/corners/variants/CELL.tcl, renewed with `make claims` after a corners build that changes them; `ocvolt check variants` compares each build with them.

Each check prints one closing line, `check NAME: PASS` or `check NAME: FAIL`, with its figures, and exits with 0 or 1.

| check | fails when |
|---|---|
| variants | the build's recipe accepts the variant where the committed claim rejects it or the other way round (a build that takes the claims copies each claim as its recipe, so there the flag is not compared, and a rejecting claim fails where the build still holds an mvt netlist or results of the cell), the device flavours of the mvt netlist differ from the claim, the variant's worst delay is more than 1% above the kit cell's at a corner of the build, a state's leakage at ff_100C_1v95 differs from the claim by more than 5% or 10 pA (for a build without that corner, each claimed state is run there from a deck of its own), a claimed state has no result, or a claim, recipe, netlist or results file is missing or unreadable |
| grids | a committed grid under cells/grids was not refined from the kit's index of each arc and corner, one of its passes ran other decks, netlists or models than the flow writes now, its screens or its tables were judged by other code or limits than the flow's (run `make grids`), a cell of a build has no grid, or a grid file is unreadable |
| leakage | a state's leakage in a written library differs from a direct ngspice run of that state, from a deck of its own with its output confirmed, by more than 5% or 10 pA, whichever is larger, or a state can't be run or is missing |
| mapping | Yosys and ABC can't map designs/sample.v onto a library of the build, a cell of the result is not from that library, or no library is found |
| pending | a row of signoff/pending names an accuracy figure, holds a wildcard, names a whole check or a whole corner, or has no reason; a row leaves a kit cell out at a corner that signoff/kit_left_out does not list; that list names tt_025C_1v80 or a median within the configuration's limit, or is unreadable; a build's configuration does not give, at every corner of the build, the library of each flavour that the build writes, the kit library only where the list does not name the corner (its reference check would otherwise compare nothing there); or a file is missing |

## Sign-off

The command `signoff` judges what the project has built. It is a tool that the project needs and is not part of the project. It reads the libraries in OpenSTA and Yosys, compares them with the kit's tables and simulates them again in ngspice. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` means that the run did not pass.

## Not served yet

The parts of the specification that are not built yet are listed in signoff/pending, a row each with its reason, and `.ci/run` prints that list. A missed figure is listed by name with its measured error. `ocvolt check pending` fails when a row names an accuracy figure, because a missed delay, slew or kit median can't be pending.

Of the packages that the specification names, Python with numpy and matplotlib is not used yet, because the error histograms (plots/histograms.py) are not drawn yet, and nothing stands in for them. The temperature inversion study, the path correlation with OpenSTA's SPEF and SDF views and the release build are not built either. sky130_fd_sc_hd__fa_1 is described under cells/ and its two outputs and non-unate arcs are built and tested, but it is in no build yet (the pending list gives the reason). The kit flavour is left out of the libraries at ss_n40C_1v28 and ff_100C_1v95, where the kit's own tables lie more than 10% from the kit's models (signoff/kit_left_out gives the figures). The lvt and mvt libraries of those corners are written and judged by `signoff` against ngspice.
