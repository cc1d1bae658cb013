# made-up results of inv_1 on a 2 x 2 grid: rise worst at row 0 column 1, fall worst at row 1 column 1
cell sky130_fd_sc_hd__inv_1
base inv_1
flavour kit
corner ff_100C_1v95
vdd 1.95
temp 100
timing {{related_pin A pin Y timing_sense negative_unate timing_type combinational when {} index_1 {1e-11 1e-10} index_2 {1e-15 1e-14} cell_rise {{3e-11 1e-10} {4e-11 8e-11}} rise_transition {{2e-11 9e-11} {3e-11 9.5e-11}} cell_fall {{2.5e-11 8e-11} {4.5e-11 1e-10}} fall_transition {{1.5e-11 6e-11} {3e-11 7e-11}} missing {}}}
leakage {{when !A power 5e-11} {when A power 1e-07}}
missing {}
