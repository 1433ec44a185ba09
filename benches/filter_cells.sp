HAMROT filter record with the phase generator as sky130_fd_sc_hd transistors
* The stimulus and loads of benches/filter.sp, in a shorter record with the image reversed at 14 us.
* NARROW rises at 22 us, so the mode flop as transistors shows when it changes.
.include ../spice/hamrot.spice
.include filter_stimulus.spice
.include clock_edges.spice
.param tflip=14u tnarrow=22u

xdut vdda 0 vddd 0 clk en test narrow tbuf tsel0 tsel1 inip inin inqp inqn vcmi
+ outip outqp outin outqn toutp toutn hamrot

* reltol 3e-3 (default 1e-3): on the filter record at tt, centre, bandwidth and gain the same, image within
* 0.001 dB, mirror within 0.05 dB, rotation pattern within 0.03 uV, for a third less CPU
.options klu reltol=3e-3
.control
save v(outip) v(outqp) v(outin) v(outqn) v(clk) v(xdut.pa) v(xdut.pb) v(xdut.rot0) v(xdut.rot1) v(xdut.rot2) v(xdut.rot3) v(xdut.nar)
tran 1n 24u 0 5n
linearize v(outip) v(outqp) v(outin) v(outqn) v(clk) v(xdut.pa) v(xdut.pb) v(xdut.rot0) v(xdut.rot1) v(xdut.rot2) v(xdut.rot3) v(xdut.nar)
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
let nar = v(xdut.nar)
set wr_singlescale
set wr_vecnames
wrdata filter_cells.txt h0 h1 h2 h3 clk pa pb rot0 rot1 rot2 rot3 nar
print f1 f2 f3 f4 f5 f6 f7 f8 a1 a2 a3 a4 a5 a6 a7 a8 tflip tnarrow > filter_cells_params.txt
rusage time
.endc
.end
