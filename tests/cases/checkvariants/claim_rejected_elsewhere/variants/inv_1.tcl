# made-up claim of inv_1: the variant rejected, judged at ss_n40C_1v10 as well as ff_100C_1v95
cell inv_1
screening_corners {tt_025C_1v80 ss_n40C_1v10}
accepted 0
candidates 1
restores {}
devices {X0 {kit sky130_fd_pr__nfet_01v8 twin sky130_fd_pr__nfet_01v8_lvt variant sky130_fd_pr__nfet_01v8 sets_worst 0 worst_gain 0.0400} X1 {kit sky130_fd_pr__pfet_01v8_hvt twin sky130_fd_pr__pfet_01v8 variant sky130_fd_pr__pfet_01v8 sets_worst 1 worst_gain 0.8000}}
acceptance {corners {ss_n40C_1v10 ff_100C_1v95} worst_change_pct 1.01 faster_most_slowed_ps 0.0 faster_most_sped_ps -20.0 failed_points 1}
leakage_mean_w {ff_100C_1v95 5.005e-08}
leakage_ff_100C_1v95_w {!A 1e-10 A 1e-07}
