# made-up results of nor3_1 with a grid of its own for each arc: A on 3 x 3, B on 5 x 5, C on 3 x 3
# with other index values than A's, every point of a table a value of its own
cell sky130_fd_sc_hd__nor3_1 base nor3_1 flavour kit corner tt_025C_1v80 vdd 1.8 temp 25
timing {
  {related_pin A pin Y timing_sense negative_unate timing_type combinational when {}
   index_1 {1e-11 3e-10 1.5e-09} index_2 {5e-16 1.2e-14 5.2e-14}
   cell_rise {{1.5e-10 2.3e-10 4.1e-10} {2.1e-10 3.0e-10 4.8e-10} {3.2e-10 4.4e-10 6.6e-10}}
   rise_transition {{9.0e-11 2.4e-10 5.3e-10} {1.3e-10 2.8e-10 5.7e-10} {2.6e-10 4.1e-10 6.9e-10}}
   cell_fall {{4.2e-11 9.5e-11 1.9e-10} {7.0e-11 1.3e-10 2.5e-10} {1.1e-10 2.2e-10 3.8e-10}}
   fall_transition {{2.1e-11 7.6e-11 1.7e-10} {4.5e-11 1.0e-10 2.0e-10} {1.3e-10 1.9e-10 3.0e-10}}
   rise_energy {{3.0e-15 3.2e-15 3.4e-15} {2.95e-15 3.15e-15 3.35e-15} {2.7e-15 2.85e-15 3.05e-15}}
   fall_energy {{-1.1e-15 -9.5e-16 -8.0e-16} {-2.0e-16 1.0e-16 3.0e-16} {9.0e-16 1.05e-15 1.2e-15}}
   missing {}}
  {related_pin B pin Y timing_sense negative_unate timing_type combinational when {}
   index_1 {1e-11 1e-10 3e-10 7e-10 1.5e-09} index_2 {5e-16 3e-15 1.2e-14 3e-14 5.2e-14}
   cell_rise {
     {1.4e-10 1.59e-10 2.17e-10 3.04e-10 3.93e-10}
     {1.61e-10 1.831e-10 2.442e-10 3.343e-10 4.264e-10}
     {2.02e-10 2.272e-10 2.914e-10 3.846e-10 4.798e-10}
     {2.53e-10 2.813e-10 3.486e-10 4.449e-10 5.432e-10}
     {3.06e-10 3.374e-10 4.078e-10 5.072e-10 6.086e-10}}
   rise_transition {
     {8.8e-11 1.31e-10 2.29e-10 3.81e-10 5.2e-10}
     {1.01e-10 1.457e-10 2.454e-10 3.991e-10 5.398e-10}
     {1.32e-10 1.784e-10 2.798e-10 4.352e-10 5.776e-10}
     {1.9e-10 2.381e-10 3.412e-10 4.983e-10 6.424e-10}
     {2.49e-10 2.988e-10 4.036e-10 5.624e-10 7.082e-10}}
   cell_fall {
     {4.4e-11 5.47e-11 9.02e-11 1.398e-10 1.95e-10}
     {5.23e-11 6.43e-11 1.011e-10 1.52e-10 2.085e-10}
     {6.81e-11 8.14e-11 1.195e-10 1.717e-10 2.295e-10}
     {9.07e-11 1.053e-10 1.447e-10 1.982e-10 2.573e-10}
     {1.152e-10 1.311e-10 1.718e-10 2.266e-10 2.87e-10}}
   fall_transition {
     {2.2e-11 4.4e-11 8.1e-11 1.3e-10 1.75e-10}
     {2.91e-11 5.2e-11 8.99e-11 1.398e-10 1.857e-10}
     {4.58e-11 6.96e-11 1.084e-10 1.592e-10 2.06e-10}
     {8.29e-11 1.076e-10 1.473e-10 1.99e-10 2.467e-10}
     {1.35e-10 1.606e-10 2.012e-10 2.538e-10 3.024e-10}}
   rise_energy {
     {2.9e-15 3.004e-15 3.111e-15 3.207e-15 3.302e-15}
     {2.853e-15 2.96e-15 3.07e-15 3.169e-15 3.267e-15}
     {2.797e-15 2.907e-15 3.02e-15 3.122e-15 3.223e-15}
     {2.704e-15 2.817e-15 2.933e-15 3.038e-15 3.142e-15}
     {2.602e-15 2.718e-15 2.837e-15 2.945e-15 3.052e-15}}
   fall_energy {
     {-1e-15 -9.42e-16 -8.79e-16 -8.13e-16 -7.51e-16}
     {-5.9e-16 -5.25e-16 -4.55e-16 -3.82e-16 -3.13e-16}
     {-9.5e-17 -2.3e-17 5.4e-17 1.34e-16 2.1e-16}
     {4.1e-16 4.89e-16 5.73e-16 6.6e-16 7.43e-16}
     {8.6e-16 9.46e-16 1.037e-15 1.131e-15 1.221e-15}}
   missing {}}
  {related_pin C pin Y timing_sense negative_unate timing_type combinational when {}
   index_1 {1e-11 5e-10 1.5e-09} index_2 {5e-16 2e-14 5.2e-14}
   cell_rise {{1.2e-10 2.5e-10 3.8e-10} {2.0e-10 3.4e-10 4.9e-10} {2.8e-10 4.5e-10 6.1e-10}}
   rise_transition {{8.5e-11 3.0e-10 5.1e-10} {1.6e-10 3.6e-10 5.8e-10} {2.4e-10 4.3e-10 6.6e-10}}
   cell_fall {{4.6e-11 1.15e-10 2.0e-10} {8.3e-11 1.6e-10 2.9e-10} {1.2e-10 2.5e-10 4.0e-10}}
   fall_transition {{2.3e-11 1.0e-10 1.8e-10} {8.0e-11 1.5e-10 2.4e-10} {1.4e-10 2.2e-10 3.2e-10}}
   rise_energy {{2.8e-15 3.0e-15 3.2e-15} {2.65e-15 2.85e-15 3.05e-15} {2.5e-15 2.7e-15 2.9e-15}}
   fall_energy {{-9.0e-16 -8.0e-16 -7.0e-16} {-5.0e-17 5.0e-17 1.5e-16} {8.0e-16 9.0e-16 1.0e-15}}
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
