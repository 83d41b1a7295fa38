# ----------------------------------------------------------------------------
# map_decoder.tcl
# Yosys mapping of the row decoder onto one library
# ----------------------------------------------------------------------------

yosys -import

set here    [file dirname [file normalize [info script]]]
set library $::env(MIVOLT_LIBERTY)
set standin [file join $here abc_standin.lib]

# --- Cells ---
read_liberty -lib $library
read_liberty -lib $standin

# --- Synthesis ---
read_verilog [file join $here decoder.v]
synth -top decoder

# --- Mapping ---
# ABC's mapper aborts on a library without a buffer and a two-input gate, and the own cells have neither.
# The stand-ins supply both at a cost that keeps them out wherever library cells can do the job. They are
# read first because ABC refuses a first library of fewer than three cell functions.
abc -liberty $standin -liberty $library
opt_clean -purge

# --- Netlist ---
write_verilog -noattr decoder_mapped.v
write_json decoder_mapped.json
