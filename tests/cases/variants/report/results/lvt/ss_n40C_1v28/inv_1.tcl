# made-up lvt results of inv_1 at ss_n40C_1v28, for the variant report's tests
cell ocvolt_hd_lvt__inv_1
base inv_1
flavour lvt
corner ss_n40C_1v28
vdd 1.28
temp -40
timing {{related_pin A pin Y timing_sense negative_unate timing_type combinational when {} index_1 {1e-11 1.5e-09} index_2 {5e-16 6.8e-14} cell_rise {{2.5e-10 4.2e-10} {3.3e-10 7.8e-10}} cell_fall {{1.8e-10 6.1e-10} {3.0e-10 8.9e-10}} missing {}}}
leakage {{when !A power 1.1e-14} {when A power 1.3e-14}}
missing {}
