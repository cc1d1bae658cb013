# made-up configuration of the sample build whose array of libraries never closes
include = "signoff/sample.limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/sample/lib/tt_025C_1v80/ocvolt_hd_kit__tt_025C_1v80.lib",
       "build/sample/lib/tt_025C_1v80/ocvolt_hd_lvt__tt_025C_1v80.lib",
