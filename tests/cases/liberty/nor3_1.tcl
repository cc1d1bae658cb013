# made-up results of nor3_1 in the characterisation's format, for the Liberty writer's tests
cell sky130_fd_sc_hd__nor3_1 base nor3_1 flavour kit corner tt_025C_1v80 vdd 1.8 temp 25
timing {
  {related_pin A pin Y timing_sense negative_unate timing_type combinational when {}
   index_1 {1e-11 1.5e-09} index_2 {5e-16 5.2e-14}
   cell_rise {{1.5e-10 4.1e-10} {3.2e-10 6.6e-10}}
   rise_transition {{9.0e-11 5.3e-10} {2.6e-10 6.9e-10}}
   cell_fall {{4.2e-11 1.9e-10} {1.1e-10 3.8e-10}}
   fall_transition {{2.1e-11 1.7e-10} {1.3e-10 3.0e-10}}
   rise_energy {{3.0e-15 3.4e-15} {2.7e-15 3.1e-15}}
   fall_energy {{-1.1e-15 -8.0e-16} {9.0e-16 1.2e-15}}
   missing {}}
  {related_pin B pin Y timing_sense negative_unate timing_type combinational when {}
   index_1 {1e-11 1.5e-09} index_2 {5e-16 5.2e-14}
   cell_rise {{1.4e-10 4.0e-10} {3.0e-10 6.4e-10}}
   rise_transition {{8.8e-11 5.2e-10} {2.5e-10 6.8e-10}}
   cell_fall {{4.4e-11 1.95e-10} {1.15e-10 3.9e-10}}
   fall_transition {{2.2e-11 1.75e-10} {1.35e-10 3.1e-10}}
   rise_energy {{2.9e-15 3.3e-15} {2.6e-15 3.0e-15}}
   fall_energy {{-1.0e-15 -7.5e-16} {8.5e-16 1.1e-15}}
   missing {}}
  {related_pin C pin Y timing_sense negative_unate timing_type combinational when {}
   index_1 {1e-11 1.5e-09} index_2 {5e-16 5.2e-14}
   cell_rise {{1.2e-10 3.8e-10} {2.8e-10 6.1e-10}}
   rise_transition {{8.5e-11 5.1e-10} {2.4e-10 6.6e-10}}
   cell_fall {{4.6e-11 2.0e-10} {1.2e-10 4.0e-10}}
   fall_transition {{2.3e-11 1.8e-10} {1.4e-10 3.2e-10}}
   rise_energy {{2.8e-15 3.2e-15} {2.5e-15 2.9e-15}}
   fall_energy {{-9.0e-16 -7.0e-16} {8.0e-16 1.0e-15}}
   missing {}}
}
capacitance {A {rise 2.4e-15 fall 2.3e-15} B {rise 2.45e-15 fall 2.35e-15} C {rise 2.5e-15 fall 2.2e-15}}
leakage {
  {when !A&!B&!C power 1.2e-12 current 6.667e-13 subthreshold 6.5e-13 gate 0 junction 1.667e-14 balance 1e-16}
  {when !A&!B&C power 5.0e-12 current 2.778e-12 subthreshold 2.7e-12 gate 0 junction 7.8e-14 balance 1e-16}
  {when !A&B&!C power 4.4e-12 current 2.444e-12 subthreshold 2.4e-12 gate 0 junction 4.4e-14 balance 1e-16}
  {when !A&B&C power 9.0e-12 current 5.0e-12 subthreshold 4.9e-12 gate 0 junction 1.0e-13 balance 1e-16}
  {when A&!B&!C power 3.6e-12 current 2.0e-12 subthreshold 1.95e-12 gate 0 junction 5.0e-14 balance 1e-16}
  {when A&!B&C power 8.0e-12 current 4.444e-12 subthreshold 4.4e-12 gate 0 junction 4.4e-14 balance 1e-16}
  {when A&B&!C power 7.6e-12 current 4.222e-12 subthreshold 4.2e-12 gate 0 junction 2.2e-14 balance 1e-16}
  {when A&B&C power 3.4e-17 current 1.889e-17 subthreshold 1.8e-17 gate 0 junction 8.9e-19 balance 1e-20}
}
