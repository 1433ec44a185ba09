HAMROT filter: one multi-tone transient of the whole circuit
.include hamrot_gates.spice
.include filter_stimulus.spice
.param tflip=18u

xdut vdda 0 vddd 0 clk en test tbuf tsel0 tsel1 inip inin inqp inqn vcmi
+ outip outqp outin outqn toutp toutn hamrot_gates

.options klu
.control
save v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa)
tran 1n 30u 0 5n
linearize v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa)
let h0 = v(outip)
let h1 = v(outqp)
let h2 = v(outin)
let h3 = v(outqn)
let pa = v(xdut.pa)
set wr_singlescale
set wr_vecnames
wrdata filter.txt h0 h1 h2 h3 pa
print f1 f2 f3 f4 f5 f6 f7 f8 a1 a2 a3 a4 a5 a6 a7 a8 tflip > filter_params.txt
rusage time
.endc
.end
