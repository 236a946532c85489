# CLOCK
# OUT at the stretch input of 2.8 GHz, divided by 32
set input_period [expr {1.0 / 2.8}]
set out_period [expr {32 * $input_period}]
create_clock -name out -period $out_period [get_ports OUT]
set_clock_uncertainty 0.1 [get_clocks out]

# INPUTS
# MC and RSTN come from the synthesizer's counter registers, clocked by OUT: at least a fast
# clock-to-Q after OUT rises, and within 2 ns at the slow corner
set_input_delay -max 2.0 -clock out [get_ports {MC RSTN}]
set_input_delay -min 0.1 -clock out [get_ports {MC RSTN}]
set_input_transition 0.15 [all_inputs]

# OUTPUT
# MCQ feeds the modulus OR, whose decision comes 12 input periods after OUT rises; 0.5 ns of
# that is kept for the OR itself
set mcq_ready [expr {12 * $input_period - 0.5}]
set_output_delay -max [expr {$out_period - $mcq_ready}] -clock out [get_ports MCQ]
set_output_delay -min 0 -clock out [get_ports MCQ]
set_load 0.015 [get_ports MCQ]
