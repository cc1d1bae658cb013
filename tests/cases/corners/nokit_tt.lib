library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ps";
    capacitive_load_unit(1.0000000000, "ff");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("10.000000000, 1500.0000000");
                    index_2("0.5000000000, 4.0000000000, 52.000000000");
                    values("20.0, 30.0, 90.0", \
                        "150.0, 170.0, 260.0");
                }
                related_pin : "A";
            }
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("20.000000000, 1000.0000000");
                    index_2("0.6000000000, 30.000000000");
                    values("25.0, 120.0", \
                        "140.0, 230.0");
                }
                related_pin : "B";
            }
        }
    }
    cell ("sky130_fd_sc_hd__nor3_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("10.000000000, 1500.0000000");
                    index_2("0.5000000000, 4.0x");
                    values("20.0, 30.0", \
                        "150.0, 170.0");
                }
                related_pin : "A";
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("10.000000000, 1500.0000000");
                    index_2("0.5000000000, 4.0000000000");
                    values("20.0, 30.0", \
                        "150.0, 170.0");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                rise_transition ("del_1_2_2") {
                    index_1("10.000000000, 1500.0000000");
                    index_2("0.5000000000, 4.0000000000");
                    values("20.0, 30.0", \
                        "150.0, 170.0");
                }
                related_pin : "A";
            }
        }
    }
}
