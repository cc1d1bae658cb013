# made-up results of inv_1 on a 2 x 2 grid: state A 4.9% below the claim
cell ocvolt_hd_mvt__inv_1
base inv_1
flavour mvt
corner ff_100C_1v95
vdd 1.95
temp 100
timing {{related_pin A pin Y timing_sense negative_unate timing_type combinational when {} index_1 {1e-11 1e-10} index_2 {1e-15 1e-14} cell_rise {{2.4e-11 8e-11} {3.2e-11 6.4e-11}} rise_transition {{2e-11 9e-11} {3e-11 9.5e-11}} cell_fall {{2.5e-11 8e-11} {4.5e-11 1e-10}} fall_transition {{1.5e-11 6e-11} {3e-11 7e-11}} missing {}}}
leakage {{when !A power 1e-10} {when A power 9.51e-08}}
missing {}
