HAMROT power: steady rotation with the phase generator as transistors, test buffer off
.include ../spice/hamrot.spice
.include mixer.spice
.include clock_edges.spice
.param vdd=1.8 vddd=1.8
.param ten=0.1u ptest=0 ptbuf=0
xdut vdda 0 vddd 0 clk en test narrow tbuf tsel0 tsel1 inip inin inqp inqn vcmi
+ outip outqp outin outqn toutp toutn hamrot

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* clock 8 MHz through 50 Ohm, 1 ns edges
vclk clk_s 0 pulse(0 {vddd} 62.5n 1n 1n 61.5n 125n)
rclk clk_s clk 50
* controls through 50 Ohm
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
ren en_s en 50
vtest test_s 0 {ptest}
rtest test_s test 50
vnarrow narrow_s 0 0
rnarrow narrow_s narrow 50
vtbuf tbuf_s 0 {ptbuf}
rtbuf tbuf_s tbuf 50
vtsel0 tsel0_s 0 0
rtsel0 tsel0_s tsel0 50
vtsel1 tsel1_s 0 0
rtsel1 tsel1_s tsel1 50
* mixer: I and Q signals about its common mode, VCMI
bi isig 0 v = 0
bq qsig 0 v = 0
xmixer vcmi isig qsig inip inin inqp inqn mixer

* loads: 100 fF on the outputs, 10 pF tester on the buffer
cop outip 0 100f
coq outqp 0 100f
con outin 0 100f
coqn outqn 0 100f
ctp toutp 0 10p
ctn toutn 0 10p

.options klu
.control
save i(vdda) i(vddd) v(vdda) v(vddd)
tran 1n 7u 0 5n
let p = -(v(vdda)*i(vdda) + v(vddd)*i(vddd))
let ia = -i(vdda)
let id = -i(vddd)
set wr_singlescale
set wr_vecnames
wrdata power.txt p ia id
rusage time
.endc
.end
