# made-up mvt results of inv_1 at tt_025C_1v80, for the variant report's tests
cell ocvolt_hd_mvt__inv_1
base inv_1
flavour mvt
corner tt_025C_1v80
vdd 1.8
temp 25
timing {{related_pin A pin Y timing_sense negative_unate timing_type combinational when {} index_1 {1e-11 1.5e-09} index_2 {5e-16 6.8e-14} cell_rise {{9.0e-11 2.3e-10} {1.4e-10 3.95e-10}} cell_fall {{7.5e-11 2.9e-10} {1.0e-10 4.8e-10}} missing {}}}
leakage {{when !A power 2.4e-09} {when A power 3.6e-09}}
missing {}
