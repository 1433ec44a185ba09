# Routed phase generator against the synthesised netlist that Icarus and ngspice simulate:
# EQUIV_GOLD=... EQUIV_GATE=... yosys -c flow/equiv.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Cells as their Liberty functions. The clock-gating cells have none and are left out, so
# hierarchy -check stops on a netlist that uses one.
read_liberty -ignore_miss_func $liberty
read_verilog $::env(EQUIV_GOLD)
yosys rename phasegen gold
read_verilog $::env(EQUIV_GATE)
yosys rename phasegen gate
hierarchy -check
flatten
delete sky130_fd_sc_hd__*
yosys proc
splitnets

# Both netlists number their own cells and nets (_12_), and flattening names nets after cell pins.
# Those names are hidden so that equiv_make pairs only ports and the RTL's registers.
yosys rename -hide w:*.* w:_*
opt_clean -purge
check -assert
async2sync

# Proof
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple -seq 5
equiv_induct -seq 5
equiv_status
