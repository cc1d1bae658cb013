# made-up configuration of the sample build with no table for ff_100C_1v95
include = "signoff/sample.limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/sample/lib/tt_025C_1v80/ocvolt_hd_kit__tt_025C_1v80.lib",
       "build/sample/lib/tt_025C_1v80/ocvolt_hd_lvt__tt_025C_1v80.lib",
       "build/sample/lib/tt_025C_1v80/ocvolt_hd_mvt__tt_025C_1v80.lib"]

[[corner]]
name = "ss_n40C_1v28"
lib = ["build/sample/lib/ss_n40C_1v28/ocvolt_hd_lvt__ss_n40C_1v28.lib",
       "build/sample/lib/ss_n40C_1v28/ocvolt_hd_mvt__ss_n40C_1v28.lib"]

[library]
cells = ["sky130_fd_sc_hd__inv_1", "ocvolt_hd_lvt__inv_1", "ocvolt_hd_mvt__inv_1"]
