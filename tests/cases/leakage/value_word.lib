/* made-up values; the state A has a value that is not a number */
library (leakage_value_word) {
  leakage_power_unit : "1nW";
  cell (sky130_fd_sc_hd__inv_1) {
    leakage_power () {
      when : "!A";
      value : 0.25;
    }
    leakage_power () {
      when : "A";
      value : "0.0045x";
    }
  }
}
