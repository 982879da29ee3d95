# xschem set-up for the micromixer cells
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# netlist each leaf as a .subckt in the port order of its symbol
set top_is_subckt 1
set undo_type memory
