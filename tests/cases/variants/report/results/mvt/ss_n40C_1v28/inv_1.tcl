# made-up mvt results of inv_1 at ss_n40C_1v28, for the variant report's tests
cell ocvolt_hd_mvt__inv_1
base inv_1
flavour mvt
corner ss_n40C_1v28
vdd 1.28
temp -40
timing {{related_pin A pin Y timing_sense negative_unate timing_type combinational when {} index_1 {1e-11 1.5e-09} index_2 {5e-16 6.8e-14} cell_rise {{2.8e-10 5.1e-10} {3.9e-10 8.5e-10}} cell_fall {{2.4e-10 6.9e-10} {3.4e-10 9.9e-10}} missing {}}}
leakage {{when !A power 9.0e-15} {when A power 1.1e-14}}
missing {}
