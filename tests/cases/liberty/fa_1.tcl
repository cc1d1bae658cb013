# made-up results of fa_1, with input A related to COUT and to SUM on grids of different reach,
# and SUM timed from A alone, for the Liberty writer's tests
cell sky130_fd_sc_hd__fa_1 base fa_1 flavour kit corner tt_025C_1v80 vdd 1.8 temp 25
timing {
  {related_pin A pin COUT timing_sense positive_unate timing_type combinational when {}
   index_1 {1e-11 1.5e-09} index_2 {5e-16 4e-14}
   cell_rise {{2.6e-10 4.4e-10} {3.9e-10 6.1e-10}}
   rise_transition {{6.1e-11 2.9e-10} {1.2e-10 3.4e-10}}
   cell_fall {{2.9e-10 4.1e-10} {4.6e-10 6.0e-10}}
   fall_transition {{4.4e-11 1.7e-10} {9.0e-11 2.1e-10}}
   rise_energy {{6.2e-15 6.6e-15} {7.1e-15 7.4e-15}}
   fall_energy {{5.1e-15 5.4e-15} {6.0e-15 6.3e-15}}
   missing {}}
  {related_pin B pin COUT timing_sense positive_unate timing_type combinational when {}
   index_1 {1e-11 1.5e-09} index_2 {5e-16 4e-14}
   cell_rise {{2.5e-10 4.3e-10} {3.8e-10 6.0e-10}}
   rise_transition {{6.0e-11 2.8e-10} {1.1e-10 3.3e-10}}
   cell_fall {{2.8e-10 4.0e-10} {4.5e-10 5.9e-10}}
   fall_transition {{4.3e-11 1.6e-10} {8.9e-11 2.0e-10}}
   rise_energy {{6.1e-15 6.5e-15} {7.0e-15 7.3e-15}}
   fall_energy {{5.0e-15 5.3e-15} {5.9e-15 6.2e-15}}
   missing {}}
  {related_pin CIN pin COUT timing_sense positive_unate timing_type combinational when {}
   index_1 {1e-11 1.5e-09} index_2 {5e-16 4e-14}
   cell_rise {{2.2e-10 4.0e-10} {3.5e-10 5.7e-10}}
   rise_transition {{5.8e-11 2.7e-10} {1.0e-10 3.2e-10}}
   cell_fall {{2.4e-10 3.6e-10} {4.1e-10 5.5e-10}}
   fall_transition {{4.1e-11 1.5e-10} {8.6e-11 1.9e-10}}
   rise_energy {{5.8e-15 6.2e-15} {6.7e-15 7.0e-15}}
   fall_energy {{4.7e-15 5.0e-15} {5.6e-15 5.9e-15}}
   missing {}}
  {related_pin A pin SUM timing_sense positive_unate timing_type combinational when !B&!CIN
   index_1 {1e-11 1.2e-09} index_2 {5e-16 4e-14}
   cell_rise {{3.4e-10 5.3e-10} {4.8e-10 7.0e-10}}
   rise_transition {{7.2e-11 3.1e-10} {1.4e-10 3.6e-10}}
   cell_fall {{3.7e-10 5.0e-10} {5.4e-10 6.8e-10}}
   fall_transition {{5.0e-11 1.8e-10} {1.0e-10 2.3e-10}}
   rise_energy {{7.5e-15 7.9e-15} {8.3e-15 8.7e-15}}
   fall_energy {{6.4e-15 6.7e-15} {7.2e-15 7.6e-15}}
   missing {}}
}
capacitance {A {rise 3.3e-15 fall 3.1e-15} B {rise 3.6e-15 fall 3.4e-15} CIN {rise 2.5e-15 fall 2.4e-15}}
leakage {
  {when !A&!B&!CIN power 3.1e-12 current 1.722e-12 subthreshold 1.7e-12 gate 0 junction 2.2e-14 balance 1e-16}
  {when !A&!B&CIN power 6.4e-12 current 3.556e-12 subthreshold 3.5e-12 gate 0 junction 5.6e-14 balance 1e-16}
  {when !A&B&!CIN power 6.1e-12 current 3.389e-12 subthreshold 3.3e-12 gate 0 junction 8.9e-14 balance 1e-16}
  {when !A&B&CIN power 5.2e-12 current 2.889e-12 subthreshold 2.8e-12 gate 0 junction 8.9e-14 balance 1e-16}
  {when A&!B&!CIN power 5.9e-12 current 3.278e-12 subthreshold 3.2e-12 gate 0 junction 7.8e-14 balance 1e-16}
  {when A&!B&CIN power 5.5e-12 current 3.056e-12 subthreshold 3.0e-12 gate 0 junction 5.6e-14 balance 1e-16}
  {when A&B&!CIN power 5.0e-12 current 2.778e-12 subthreshold 2.7e-12 gate 0 junction 7.8e-14 balance 1e-16}
  {when A&B&CIN power 2.7e-12 current 1.5e-12 subthreshold 1.45e-12 gate 0 junction 5.0e-14 balance 1e-16}
}
