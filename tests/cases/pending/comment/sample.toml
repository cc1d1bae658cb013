# made-up configuration of the sample build with a comment inside an array
include = "signoff/sample.limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/sample/lib/tt_025C_1v80/ocvolt_hd_kit__tt_025C_1v80.lib",   # the kit flavour, judged here
       "build/sample/lib/tt_025C_1v80/ocvolt_hd_lvt__tt_025C_1v80.lib",
       "build/sample/lib/tt_025C_1v80/ocvolt_hd_mvt__tt_025C_1v80.lib"]

[[corner]]
name = "ss_n40C_1v28"
lib = ["build/sample/lib/ss_n40C_1v28/ocvolt_hd_lvt__ss_n40C_1v28.lib",
       "build/sample/lib/ss_n40C_1v28/ocvolt_hd_mvt__ss_n40C_1v28.lib"]

[[corner]]
name = "ff_100C_1v95"
lib = ["build/sample/lib/ff_100C_1v95/ocvolt_hd_lvt__ff_100C_1v95.lib",
       "build/sample/lib/ff_100C_1v95/ocvolt_hd_mvt__ff_100C_1v95.lib"]

[library]
cells = ["sky130_fd_sc_hd__inv_1", "ocvolt_hd_lvt__inv_1", "ocvolt_hd_mvt__inv_1"]
