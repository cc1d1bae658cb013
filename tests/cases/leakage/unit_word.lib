/* made-up values; the power unit is not one that Liberty names */
library (leakage_unit_word) {
  leakage_power_unit : "1nanowatt";
  cell (sky130_fd_sc_hd__inv_1) {
    leakage_power () {
      when : "!A";
      value : 0.25;
    }
  }
}
