# made-up variant recipe of inv_1, for the variant report's tests
cell inv_1
screening_corners {tt_025C_1v80 ss_n40C_1v10}
accepted 1
candidates 2
restores {{device X0 failed_points 3}}
devices {X0 {kit sky130_fd_pr__nfet_01v8 twin sky130_fd_pr__nfet_01v8_lvt variant sky130_fd_pr__nfet_01v8 sets_worst 1 worst_gain 0.0200} X1 {kit sky130_fd_pr__pfet_01v8_hvt twin sky130_fd_pr__pfet_01v8 variant sky130_fd_pr__pfet_01v8 sets_worst 1 worst_gain 0.1500}}
acceptance {corners {tt_025C_1v80 ss_n40C_1v28} worst_change_pct -1.00 faster_most_slowed_ps 40.0 faster_most_sped_ps -50.0 failed_points 0}
