* Whole circuit with a centre tone, the transistors' reference for the filter model
.param ten=0.1u amp=2m tone=1meg

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock and controls through 50 Ohm, 1 ns edges
vclk clk_s 0 pulse(0 {vddd} 62.5n 1n 1n 61.5n 125n)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
ren en_s en 50
rtest test 0 50
rtbuf tbuf 0 50
rtsel0 tsel0 0 50
rtsel1 tsel1 0 50

* mixer: a complex tone at f_clk/8
bi isig 0 v = amp*cos(2*pi*tone*time)
bq qsig 0 v = amp*sin(2*pi*tone*time)
xmixer vcmi isig qsig inip inin inqp inqn mixer

xdut vdda 0 vddd 0 clk en test tbuf tsel0 tsel1 inip inin inqp inqn vcmi
+ outip outqp outin outqn toutp toutn hamrot_gates

* loads as the pin table gives
cop outip 0 100f
coq outqp 0 100f
con outin 0 100f
coqn outqn 0 100f
ctp toutp 0 10p
ctn toutn 0 10p

.csparam amp={amp} tone={tone}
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
print amp tone > reference_params.txt
rusage time
.endc
.end
