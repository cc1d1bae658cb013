# made-up kit results of inv_1 at tt_025C_1v80, for the variant report's tests
cell sky130_fd_sc_hd__inv_1
base inv_1
flavour kit
corner tt_025C_1v80
vdd 1.8
temp 25
timing {{related_pin A pin Y timing_sense negative_unate timing_type combinational when {} index_1 {1e-11 1.5e-09} index_2 {5e-16 6.8e-14} cell_rise {{1.0e-10 2.0e-10} {1.5e-10 4.0e-10}} cell_fall {{6.0e-11 3.0e-10} {1.2e-10 5.0e-10}} missing {}}}
leakage {{when !A power 2.0e-11} {when A power 4.0e-11}}
missing {}
