# Timing of the switch decoder, which has no clock
current_design decoder

# Virtual clock at the 2 us update period
create_clock -name update -period 2000
set_input_delay 0 -clock update [all_inputs]
set_output_delay 0 -clock update [all_outputs]

# Pin-to-pin bound, a thousandth of the period
set_max_delay 2.0 -from [all_inputs] -to [all_outputs]

# Derate for on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Pins are driven by inv_1 in the benches
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]

# Each select drives one o21ai input of its gate pair, and enable drives all 28 pairs and
# the termination inverter. The wiring to the pairs is not drawn, so 3 fF is added to
# every select and 20 fF to enable.
set_load 0.0065 [get_ports {dump_select[*] sum_select[*]}]
set_load 0.115 [get_ports enable]
