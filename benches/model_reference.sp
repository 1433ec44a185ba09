HAMROT model reference: the whole circuit with one centre tone, for the filter model
.include hamrot_gates.spice
.include filter_stimulus.spice

* The filter records' stimulus and loads with every tone silent but one at f_clk/8, never reversed
.param f1=1meg a1=2m a2=0 a3=0 a4=0 a5=0 a6=0 a7=0 a8=0 tflip=1

xdut vdda 0 vddd 0 clk en test tbuf tsel0 tsel1 inip inin inqp inqn vcmi
+ outip outqp outin outqn toutp toutn hamrot_gates

.options klu
.control
set num_threads=1
save v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa)
tran 1n 15u 0 5n
linearize v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa)
let h0 = v(outip)
let h1 = v(outqp)
let h2 = v(outin)
let h3 = v(outqn)
let pa = v(xdut.pa)
set wr_singlescale
set wr_vecnames
wrdata reference.txt h0 h1 h2 h3 pa
print f1 a1 a2 a3 a4 a5 a6 a7 a8 tflip > reference_params.txt
rusage time
.endc
.end
