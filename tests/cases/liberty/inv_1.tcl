# made-up results of inv_1 in the characterisation's format, for the Liberty writer's tests
cell sky130_fd_sc_hd__inv_1 base inv_1 flavour kit corner tt_025C_1v80 vdd 1.8 temp 25
timing {
  {related_pin A pin Y timing_sense negative_unate timing_type combinational when {}
   index_1 {1e-11 1.5e-09} index_2 {5e-16 3.6e-14 6.8e-14}
   cell_rise {{3.1e-11 2.2e-10 4.0e-10} {2.0e-10 4.1e-10 5.9e-10}}
   rise_transition {{2.5e-11 3.0e-10 5.6e-10} {2.2e-10 3.9e-10 6.2e-10}}
   cell_fall {{2.4e-11 1.4e-10 2.5e-10} {1.5e-10 3.1e-10 4.3e-10}}
   fall_transition {{1.4e-11 1.6e-10 3.0e-10} {1.3e-10 2.5e-10 3.8e-10}}
   rise_energy {{2.1e-15 2.3e-15 2.4e-15} {2.6e-15 2.2e-15 2.3e-15}}
   fall_energy {{1.0e-15 1.2e-15 1.3e-15} {1.6e-15 1.4e-15 1.5e-15}}
   missing {}}
}
capacitance {A {rise 2.3e-15 fall 2.2e-15}}
leakage {
  {when !A power 2.4e-11 current 1.333e-11 subthreshold 1.3e-11 gate 0 junction 3.3e-13 balance 1e-15}
  {when A power 3.0e-11 current 1.667e-11 subthreshold 1.6e-11 gate 0 junction 6.7e-13 balance 1e-15}
}
