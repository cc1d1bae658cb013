# made-up kit results of inv_1 at ss_n40C_1v28, for the variant report's tests
cell sky130_fd_sc_hd__inv_1
base inv_1
flavour kit
corner ss_n40C_1v28
vdd 1.28
temp -40
timing {{related_pin A pin Y timing_sense negative_unate timing_type combinational when {} index_1 {1e-11 1.5e-09} index_2 {5e-16 6.8e-14} cell_rise {{3.0e-10 5.0e-10} {4.0e-10 9.0e-10}} cell_fall {{2.0e-10 7.0e-10} {3.5e-10 1.0e-09}} missing {}}}
leakage {{when !A power 6.0e-15} {when A power 1.0e-14}}
missing {}
