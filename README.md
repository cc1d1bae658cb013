# Ocvolt

Ocvolt characterises sky130_fd_sc_hd standard cells and their mixed-threshold variants with ngspice and writes Liberty for every released operating point. Each cell is extracted once from the kit's layout with Magic. Its fast twin (every device on the fastest flavour with a model bin) and its variant (the fast flavour only on the devices that set the worst edge) are made from that netlist by changing device models only. A variant is accepted only if its worst delay stays at that of the kit cell, and it is judged by its leakage over every input vector.

Ocvolt is a Tcl kit. It needs Tcl 8.6 with tcllib, ngspice, Magic, Yosys with ABC, OpenSTA (`sta`) and the `signoff` command, and it reads the kit from `$PDK_ROOT/sky130A`.

## Use

```
make          # builds the sample library
make check    # runs the tests, the sample build, the project's checks and signoff
```

The sample is sky130_fd_sc_hd__nor3_1, sky130_fd_sc_hd__a222oi_1 and sky130_fd_sc_hd__mux2i_2 with the support cells inv_1, buf_1 and nand2_1, in the kit, lvt and mvt flavours, at tt_025C_1v80, ss_n40C_1v28 and ff_100C_1v95. `make check` runs its stages in the order below and stops at the first one that fails. Each stage is also a target of its own, so it can be run alone.

| target | runs |
|---|---|
| `all`, `sample` | `bin/ocvolt sample` |
| `test` | `tclsh tests/all.tcl` |
| `check-grids` | `bin/ocvolt check grids` |
| `check-variants` | `bin/ocvolt check variants` |
| `check-leakage` | `bin/ocvolt check leakage` |
| `check-mapping` | `bin/ocvolt check mapping` |
| `check-pending` | `bin/ocvolt check pending` |
| `signoff` | `signoff run signoff/sample.toml` |
| `grids` | refines the grid of every cell under cells/ again from the kit's index into cells/grids, in the kit, lvt and claimed mvt flavours at the sample corners |
| `claims` | copies build/variants/*.tcl to the committed claims under variants/ |
| `clean` | removes build/ |

`.ci/run` installs what is missing, prints the pending list, runs every stage of `make check` with its time, and ends with the CPU minutes of the whole run.

## Flow

Every step reads and writes plain files under build/, so a step can be run again alone.

| step | command | reads | writes |
|---|---|---|---|
| extract | `ocvolt extract CELL` | the kit's .mag, Magic's sky130A tech | build/netlists/sky130_fd_sc_hd__CELL.spice |
| variants | `ocvolt variants CELL` | the kit netlist | build/netlists/ocvolt_hd_lvt__CELL.spice, build/netlists/ocvolt_hd_mvt__CELL.spice, build/variants/CELL.tcl, build/reports/variant_report.csv |
| characterise | `ocvolt characterise CELL` | netlists, deck templates, operating points | cells/grids/CELL.tcl (the refined grid, made once and committed; `make grids` renews it), build/cache/KEY/, build/results/FLAVOUR/CORNER/CELL.tcl |
| liberty | `ocvolt liberty` | results | build/lib/CORNER/ocvolt_hd_FLAVOUR__CORNER.lib, build/verilog/ |
| report | `ocvolt report leakage` | results | build/reports/leakage.csv (mean leakage and its parts) |
| checks | `ocvolt check NAME` | the above | a PASS or FAIL line, and build/reports/NAME.csv (leakage_check.csv for the leakage check) |

`ocvolt sample` runs extract, variants, characterise, liberty and the leakage report for the sample. Long steps print a line for each finished session (cell, process, purpose, points), and `-jobs N` sets the number of ngspice workers (default: the number of cores). The committed claims of the variants are under variants/, copies of build/variants/CELL.tcl, renewed with `make claims` after a run that changes them; `ocvolt check variants` compares the build with them.

Each check prints one closing line, `check NAME: PASS` or `check NAME: FAIL`, with its figures, and exits with 0 or 1.

| check | fails when |
|---|---|
| variants | the build's recipe accepts the variant where the committed claim rejects it or the other way round, the device flavours of the mvt netlist differ from the claim, the variant's worst delay is more than 1% above the kit cell's, a state's leakage at ff_100C_1v95 differs from the claim by more than 5% or 10 pA, or a claim, recipe, netlist or results file is missing or unreadable |
| grids | a committed grid under cells/grids was not refined from the kit's index, or one of its passes ran other decks, netlists or models than the flow writes now (run `make grids`), or a grid file is unreadable |
| leakage | a state's leakage in a written library differs from a direct ngspice run of that state, from a deck of its own with its output confirmed, by more than 5% or 10 pA, whichever is larger, or a state can't be run or is missing |
| mapping | Yosys and ABC can't map designs/sample.v onto a library under build/lib, a cell of the result is not from that library, or no library is found |
| pending | a row of signoff/pending names an accuracy figure or has no reason, or the file is missing |

## Sign-off

The command `signoff` judges what the project has built. It is a tool that the project needs and is not part of the project. It reads the libraries in OpenSTA and Yosys, compares them with the kit's tables and simulates them again in ngspice. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` means that the run did not pass.

## Not served yet

The parts of the specification that are not built yet are listed in signoff/pending, a row each with its reason, and `.ci/run` prints that list. A missed figure is listed by name with its measured error. `ocvolt check pending` fails when a row names an accuracy figure, because a missed delay, slew or kit median can't be pending.

Of the packages that the specification names, Python with numpy and matplotlib is not used yet, because the error histograms (plots/histograms.py) are not drawn yet, and nothing stands in for them. The temperature inversion study, the path correlation with OpenSTA's SPEF and SDF views and the release build are not built either. sky130_fd_sc_hd__fa_1 is described under cells/ and its two outputs and non-unate arcs are built and tested, but it is not in the sample yet (the pending list gives the reason). The kit flavour is left out of the libraries at ss_n40C_1v28 and ff_100C_1v95, where the kit's own tables lie more than 10% from the kit's models (the pending list gives the figures). The lvt and mvt libraries of those corners are written and judged by `signoff` against ngspice. The lvt and mvt a222oi_1 are left out at ff_100C_1v95, where four of its fall_transition tables still miss interpolation between grid points after the refinement (the pending list gives the figure).
