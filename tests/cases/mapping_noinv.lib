/* hand-written for the mapping check only, without an inverter or a buffer: every value is made up, and none comes from a simulation or the kit */
library (mapping_noinv) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.1");
  }
  cell (map__nand2_1) {
    area : 3.75;
    pin (A) { direction : input; capacitance : 0.0023; }
    pin (B) { direction : input; capacitance : 0.0023; }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.05, 0.60", "0.12, 0.70"); }
        rise_transition (delay_2x2) { values ("0.04, 0.90", "0.20, 1.00"); }
        cell_fall (delay_2x2) { values ("0.04, 0.30", "0.10, 0.40"); }
        fall_transition (delay_2x2) { values ("0.03, 0.50", "0.15, 0.60"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.05, 0.60", "0.12, 0.70"); }
        rise_transition (delay_2x2) { values ("0.04, 0.90", "0.20, 1.00"); }
        cell_fall (delay_2x2) { values ("0.04, 0.30", "0.10, 0.40"); }
        fall_transition (delay_2x2) { values ("0.03, 0.50", "0.15, 0.60"); }
      }
    }
  }
  cell (map__nor3_1) {
    area : 5.00;
    pin (A) { direction : input; capacitance : 0.0023; }
    pin (B) { direction : input; capacitance : 0.0023; }
    pin (C) { direction : input; capacitance : 0.0023; }
    pin (Y) {
      direction : output;
      function : "!(A|B|C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.05, 0.60", "0.12, 0.70"); }
        rise_transition (delay_2x2) { values ("0.04, 0.90", "0.20, 1.00"); }
        cell_fall (delay_2x2) { values ("0.04, 0.30", "0.10, 0.40"); }
        fall_transition (delay_2x2) { values ("0.03, 0.50", "0.15, 0.60"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.05, 0.60", "0.12, 0.70"); }
        rise_transition (delay_2x2) { values ("0.04, 0.90", "0.20, 1.00"); }
        cell_fall (delay_2x2) { values ("0.04, 0.30", "0.10, 0.40"); }
        fall_transition (delay_2x2) { values ("0.03, 0.50", "0.15, 0.60"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.05, 0.60", "0.12, 0.70"); }
        rise_transition (delay_2x2) { values ("0.04, 0.90", "0.20, 1.00"); }
        cell_fall (delay_2x2) { values ("0.04, 0.30", "0.10, 0.40"); }
        fall_transition (delay_2x2) { values ("0.03, 0.50", "0.15, 0.60"); }
      }
    }
  }
}
