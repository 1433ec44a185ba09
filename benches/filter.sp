HAMROT filter: one multi-tone transient of the whole circuit
.include hamrot_gates.spice
.include filter_stimulus.spice
* wide mode until tnarrow, with the image reversed at tflip, then narrow, with the image restored at tflip2
.param tflip=17u tnarrow=25u tflip2=37u

xdut vdda 0 vddd 0 clk en test narrow tbuf tsel0 tsel1 inip inin inqp inqn vcmi
+ outip outqp outin outqn toutp toutn hamrot_gates

* reltol 3e-3 (default 1e-3): on the filter record at tt, centre, bandwidth and gain the same, image within
* 0.001 dB, mirror within 0.05 dB, rotation pattern within 0.03 uV, for a third less CPU
.options klu reltol=3e-3
.control
save v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa)
tran 1n 46u 0 5n
linearize v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa)
let h0 = v(outip)
let h1 = v(outqp)
let h2 = v(outin)
let h3 = v(outqn)
let pa = v(xdut.pa)
set wr_singlescale
set wr_vecnames
wrdata filter.txt h0 h1 h2 h3 pa
print f1 f2 f3 f4 f5 f6 f7 f8 a1 a2 a3 a4 a5 a6 a7 a8 tflip tnarrow tflip2 > filter_params.txt
rusage time
.endc
.end
