HAMROT filter record with the phase generator as sky130_fd_sc_hd transistors
* The stimulus and loads of benches/filter.sp, in a shorter record with the image reversed at 14 us
.include ../spice/hamrot.spice
.include filter_stimulus.spice
.include clock_edges.spice
.param tflip=14u

xdut vdda 0 vddd 0 clk en test tbuf tsel0 tsel1 inip inin inqp inqn vcmi
+ outip outqp outin outqn toutp toutn hamrot

.options klu
.control
save v(outip) v(outqp) v(outin) v(outqn) v(clk) v(xdut.pa) v(xdut.pb) v(xdut.rot0) v(xdut.rot1) v(xdut.rot2) v(xdut.rot3)
tran 1n 22u 0 5n
linearize v(outip) v(outqp) v(outin) v(outqn) v(clk) v(xdut.pa) v(xdut.pb) v(xdut.rot0) v(xdut.rot1) v(xdut.rot2) v(xdut.rot3)
let h0 = v(outip)
let h1 = v(outqp)
let h2 = v(outin)
let h3 = v(outqn)
let clk = v(clk)
let pa = v(xdut.pa)
let pb = v(xdut.pb)
let rot0 = v(xdut.rot0)
let rot1 = v(xdut.rot1)
let rot2 = v(xdut.rot2)
let rot3 = v(xdut.rot3)
set wr_singlescale
set wr_vecnames
wrdata filter_cells.txt h0 h1 h2 h3 clk pa pb rot0 rot1 rot2 rot3
print f1 f2 f3 f4 f5 f6 f7 f8 a1 a2 a3 a4 a5 a6 a7 a8 tflip > filter_cells_params.txt
rusage time
.endc
.end
