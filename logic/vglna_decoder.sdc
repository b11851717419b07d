# ------------------------------------------------------------------------------
# vglna_decoder.sdc    Pin-to-line timing against the AGC clock
# ------------------------------------------------------------------------------
current_design vglna_decoder

# ---- virtual AGC clock, 16 MHz ----
set period 62.5
create_clock -name vclk -period $period

# ---- pins and lines ----
# A fifth of the period on each side, none at the early end.
set inputs  [all_inputs]
set outputs [all_outputs]
set_input_delay  -clock vclk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock vclk -min 0                      $inputs
set_output_delay -clock vclk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock vclk -min 0                      $outputs

# ---- drive and load ----
# The benches drive the pins with 100 ps edges. A unit driver's first stage is
# about 15 fF of gate, so 20 fF is allowed on each line.
set_input_transition 0.1  $inputs
set_load             0.02 $outputs
