# made-up results of the mvt inv_1: 4 pA and 300 pA in its two states, junction current 0.1 pA in each
cell ocvolt_hd_mvt__inv_1
base inv_1
flavour mvt
corner tt_025C_1v80
vdd 1.8
temp 25
leakage {{when !A power 7.2e-12 current 4e-12 subthreshold 3.9e-12 gate 0 junction 1e-13} {when A power 5.4e-10 current 3e-10 subthreshold 2.999e-10 gate 0 junction 1e-13}}
