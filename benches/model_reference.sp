HAMROT model reference: the whole circuit with one centre tone, for the filter model
.include hamrot_gates.spice
.include filter_stimulus.spice

* The filter records' stimulus and loads with every tone silent but one at f_clk/8, never reversed.
* NARROW rises at tnarrow, after the wide mode has settled, so one record gives both modes.
.param f1=1meg a1=2m a2=0 a3=0 a4=0 a5=0 a6=0 a7=0 a8=0 tflip=1
.param tnarrow=15u tstop=19u
.csparam tnarrow={tnarrow} narrow_rise={tnarrow+1n} narrow_high={vddd} tstop={tstop}

xdut vdda 0 vddd 0 clk en test narrow tbuf tsel0 tsel1 inip inin inqp inqn vcmi
+ outip outqp outin outqn toutp toutn hamrot_gates

* reltol 3e-3 (default 1e-3): on the filter record at tt, centre, bandwidth and gain the same, image within
* 0.001 dB, mirror within 0.05 dB, rotation pattern within 0.03 uV, for a third less CPU
.options klu reltol=3e-3
.control
set num_threads=1

* NARROW through the stimulus's own source and 50 Ohm, with a 1 ns edge
alter @vnarrow[pwl] = [ 0 0 $&tnarrow 0 $&narrow_rise $&narrow_high ]

save v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa) v(xdut.nar)
tran 1n $&tstop 0 5n
linearize v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa) v(xdut.nar)
let h0 = v(outip)
let h1 = v(outqp)
let h2 = v(outin)
let h3 = v(outqn)
let pa = v(xdut.pa)
let nar = v(xdut.nar)
set wr_singlescale
set wr_vecnames
wrdata reference.txt h0 h1 h2 h3 pa nar
print f1 a1 a2 a3 a4 a5 a6 a7 a8 tflip tnarrow tstop > reference_params.txt
rusage time
.endc
.end
