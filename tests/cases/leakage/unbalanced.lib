/* made-up values; the cell group is never closed */
library (leakage_unbalanced) {
  leakage_power_unit : "1nW";
  cell (sky130_fd_sc_hd__inv_1) {
    leakage_power () {
      when : "!A";
      value : 0.25;
    }
}
