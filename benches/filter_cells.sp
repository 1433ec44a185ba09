HAMROT filter record with the phase generator as sky130_fd_sc_hd transistors
* Tones (measure/plan.py holds the same plan): in-band 0.85, 0.95, 1.05, 1.15 MHz, out of band
* 0.4 and 1.6 MHz at 2 mV, the image at -1.1 MHz at 5 mV. A complex tone at f puts a cos(2 pi f t + p)
* on I and a sin(2 pi f t + p) on Q, so the image's Q term changes sign.
.include ../spice/hamrot.spice
.param vdd=1.8 vddd=1.8
.param ten=0.1u
.param a1=2m a2=2m a3=2m a4=2m a5=2m a6=2m a7=5m
.param f1=0.85meg f2=0.95meg f3=1.05meg f4=1.15meg f5=0.4meg f6=1.6meg f7=1.1meg
.param p1=0 p2=0.7 p3=1.4 p4=2.1 p5=2.8 p6=3.5 p7=4.2

xdut vdda 0 vddd 0 clk en test tbuf tsel0 tsel1 inip inin inqp inqn vcmi
+ outip outqp outin outqn toutp toutn hamrot

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock and controls through 50 Ohm, 1 ns edges
vclk clk_s 0 pulse(0 {vddd} 62.5n 1n 1n 61.5n 125n)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
ren en_s en 50
vtest test_s 0 0
rtest test_s test 50
vtbuf tbuf_s 0 0
rtbuf tbuf_s tbuf 50
vtsel0 tsel0_s 0 0
rtsel0 tsel0_s tsel0 50
vtsel1 tsel1_s 0 0
rtsel1 tsel1_s tsel1 50

* Breakpoints through each clock edge. Every pulse corner is one, and ngspice restarts after it
* with a tenth of the gap to the next. These idle sources put one every 0.25 ns over the first
* 1.75 ns of each edge, where the flip-flops switch. With the default steps a whole edge could pass
* in one 300 to 600 ps step, in which a flip-flop of the parasitic-free cells lost its state.
vstep0 step0 0 pulse(0 1 62.5n 0.25n 0.25n 0.25n 62.5n)
rstep0 step0 0 1k
vstep1 step1 0 pulse(0 1 63.5n 0.25n 0.25n 0.25n 62.5n)
rstep1 step1 0 1k

* mixer: I and Q around VCMI through 1 kOhm
bi isig 0 v = a1*cos(2*pi*f1*time+p1) + a2*cos(2*pi*f2*time+p2) + a3*cos(2*pi*f3*time+p3) + a4*cos(2*pi*f4*time+p4)
+ + a5*cos(2*pi*f5*time+p5) + a6*cos(2*pi*f6*time+p6) + a7*cos(-2*pi*f7*time+p7)
bq qsig 0 v = a1*sin(2*pi*f1*time+p1) + a2*sin(2*pi*f2*time+p2) + a3*sin(2*pi*f3*time+p3) + a4*sin(2*pi*f4*time+p4)
+ + a5*sin(2*pi*f5*time+p5) + a6*sin(2*pi*f6*time+p6) + a7*sin(-2*pi*f7*time+p7)
bip inip_s 0 v = v(vcmi) + v(isig)/2
bin inin_s 0 v = v(vcmi) - v(isig)/2
bqp inqp_s 0 v = v(vcmi) + v(qsig)/2
bqn inqn_s 0 v = v(vcmi) - v(qsig)/2
rip inip_s inip 1k
rin inin_s inin 1k
rqp inqp_s inqp 1k
rqn inqn_s inqn 1k

* loads: 100 fF on the outputs, 10 pF tester on the buffer
cop outip 0 100f
coq outqp 0 100f
con outin 0 100f
coqn outqn 0 100f
ctp toutp 0 10p
ctn toutn 0 10p

.options klu
.control
save v(outip) v(outqp) v(outin) v(outqn) v(clk) v(xdut.pa) v(xdut.pb) v(xdut.rot0) v(xdut.rot1) v(xdut.rot2) v(xdut.rot3)
tran 1n 20u 0 5n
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
rusage time
.endc
.end
