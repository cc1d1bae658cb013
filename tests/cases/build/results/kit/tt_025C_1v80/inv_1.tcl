# made-up results of the kit inv_1: 1.5 pA and 2.5 pA in its two states, junction current 0.1 pA in each
cell sky130_fd_sc_hd__inv_1
base inv_1
flavour kit
corner tt_025C_1v80
vdd 1.8
temp 25
leakage {{when !A power 2.7e-12 current 1.5e-12 subthreshold 1.4e-12 gate 0 junction 1e-13} {when A power 4.5e-12 current 2.5e-12 subthreshold 2.4e-12 gate 0 junction 1e-13}}
