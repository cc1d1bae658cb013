# made-up lvt results of inv_1 at tt_025C_1v80, for the variant report's tests
cell ocvolt_hd_lvt__inv_1
base inv_1
flavour lvt
corner tt_025C_1v80
vdd 1.8
temp 25
timing {{related_pin A pin Y timing_sense negative_unate timing_type combinational when {} index_1 {1e-11 1.5e-09} index_2 {5e-16 6.8e-14} cell_rise {{8.0e-11 1.6e-10} {1.2e-10 3.3e-10}} cell_fall {{5.5e-11 2.6e-10} {9.0e-11 4.4e-10}} missing {}}}
leakage {{when !A power 5.0e-09} {when A power 7.0e-09}}
missing {}
