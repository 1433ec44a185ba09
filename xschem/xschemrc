# Project rc: the PDK's settings, then this folder for the cells' symbols
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_type spice
set undo_type memory
