# made-up claim of inv_1, built at tt_025C_1v80 only: X1 on the fast pfet_01v8, its state A 6.0% above the 165.3 nW of a direct run at ff_100C_1v95
cell inv_1
screening_corners {tt_025C_1v80 ss_n40C_1v10}
accepted 1
candidates 1
restores {}
devices {X0 {kit sky130_fd_pr__nfet_01v8 twin sky130_fd_pr__nfet_01v8_lvt variant sky130_fd_pr__nfet_01v8 sets_worst 0 worst_gain 0.0400} X1 {kit sky130_fd_pr__pfet_01v8_hvt twin sky130_fd_pr__pfet_01v8 variant sky130_fd_pr__pfet_01v8 sets_worst 1 worst_gain 0.8000}}
acceptance {corners {tt_025C_1v80 ss_n40C_1v28 ff_100C_1v95} worst_change_pct 0.00 faster_most_slowed_ps 0.0 faster_most_sped_ps -20.0 failed_points 0}
leakage_mean_w {ff_100C_1v95 8.27e-08}
leakage_ff_100C_1v95_w {!A 7.515e-11 A 1.759e-07}
