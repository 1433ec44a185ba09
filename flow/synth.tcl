# Phase generator to sky130_fd_sc_hd gates (yosys -c flow/synth.tcl, from the project root)
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $root/build/phasegen/phasegen.v
file mkdir [file dirname $output]

# Power-gating, probe, delay and physical-only cells stay out of the mapping
set avoid {}
foreach pattern {*lpflow* *probe* *clkdly* *clkinvlp* *dlygate* *dlymetal* *bleeder* *conb* *tap* *fill* *decap* *diode* *macro_sparecell*} {
  lappend avoid -dont_use $pattern
}

read_liberty -lib $liberty
read_slang $root/rtl/phasegen.sv
hierarchy -check -top phasegen
synth -top phasegen -flatten -nofsm

dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# One clock buffer ahead of the flops: the 1 ns bench edge, straight into the
# kit's flops, lets new data race through the closing master latch
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A phasegen
opt_clean -purge

# Constants from tie cells, and a real buffer wherever one net drives two ports
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
