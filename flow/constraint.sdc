#----------------------------------------------------------------------
# constraint.sdc  allot_ctrl clocks, ports and derate
#----------------------------------------------------------------------
current_design allot_ctrl

# clocks
set clka_period 10.0
set ring_period 1.0
create_clock -name clka -period $clka_period [get_ports clka]
create_clock -name ring -period $ring_period [get_ports ring_out]

# ripple prescaler stages, named as synthesis names their flops
set ring_half    [get_pins {counter.ring_half$_DFF_PP0_/Q}]
set ring_quarter [get_pins {counter.ring_quarter$_DFF_PP0_/Q}]
create_generated_clock -name ring_half -source [get_ports ring_out] -divide_by 2 $ring_half
create_generated_clock -name ring_quarter -source $ring_half -divide_by 2 $ring_quarter

# The ring domain meets CLKA only through the gate synchroniser and the
# count, which is read after the ring has stopped.
set_clock_groups -asynchronous -group {clka} -group {ring ring_half ring_quarter}

# The comparators strobe on the falling edge of CLKA and hold THERM in
# their SR latches from 0.8 ns after it at the slow corners.
set therm [get_ports {therm[*]}]
set_input_delay -max 0.8 -clock clka -clock_fall $therm
set_input_delay -min 0.0 -clock clka -clock_fall $therm

# register port, reset and outputs, timed against the rising edge
set inputs [delete_from_list [all_inputs] [get_ports {clka ring_out therm[*]}]]
set_input_delay  [expr 0.2 * $clka_period] -clock clka $inputs
set_output_delay [expr 0.2 * $clka_period] -clock clka [all_outputs]

# RING_OUT edge of ring_return into the prescaler flop's clock pin and the
# 10.5 fF of its routed net, from ngspice at ss and 1.08 V with the kit's
# corner library: 20 to 80% rise 82 ps and fall 78 ps at -20 C, rise 88 ps
# and fall 82 ps at 105 C.
set_input_transition 0.09 [get_ports ring_out]

# 5% derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late  1.05
