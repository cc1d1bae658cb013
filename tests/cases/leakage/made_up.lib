/* made-up values: two states of inv_1 in picowatts */
library (leakage_made_up) {
  leakage_power_unit : "1pW";
  cell (sky130_fd_sc_hd__inv_1) {
    leakage_power () {
      when : "!A";
      value : 250;
    }
    leakage_power () {
      when : "A";
      value : 4.5;
    }
  }
}
