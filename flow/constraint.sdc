# ==============================================================================
# constraint.sdc : garpix_seq at 10 MHz
# ==============================================================================

current_design garpix_seq

set clock_period 100.0
set input_delay  20.0
set output_delay 20.0

create_clock -name clock -period $clock_period [get_ports clock]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Hit and ready are asynchronous and go through synchronisers, so they get the
# same budget as the other inputs. The minimum input delay is 0, so the fast
# corner's hold checks see the shortest arrival.

set inputs [all_inputs -no_clocks]

set_input_delay  -clock clock -max $input_delay  $inputs
set_input_delay  -clock clock -min 0.0           $inputs
set_output_delay -clock clock -max $output_delay [all_outputs]
set_output_delay -clock clock -min 0.0           [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
