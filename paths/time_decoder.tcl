# ----------------------------------------------------------------------------
# time_decoder.tcl
# OpenSTA timing of the mapped decoder on one library
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

# --- Design ---
read_liberty $::env(MIVOLT_LIBERTY)
read_verilog decoder_mapped.v
link_design decoder
read_sdc [file join $here decoder.sdc]

# --- Worst path ---
# The decoder has no clock, so its input to row paths are reported as unconstrained.
report_checks -unconstrained -path_delay max -group_path_count 1 -fields {slew cap input_pins} -digits 5
