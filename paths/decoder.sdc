# ----------------------------------------------------------------------------
# decoder.sdc
# Input ramp and row loads of the mapped decoder
# ----------------------------------------------------------------------------

# Both values lie inside every slew and load axis of the written libraries, so nothing is extrapolated.
set_input_transition 0.1 [all_inputs]
set_load             0.005 [all_outputs]
