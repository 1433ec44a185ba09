HAMROT testmode: test-mode DC through the buffer at +-level, then a normal-mode centre tone
.include hamrot_gates.spice
.include mixer.spice
.param vdd=1.8 vddd=1.8
* One record in three parts: test mode with +level on I and Q, test mode with -level, then normal mode
* with a centre tone and the buffer off. Each part runs 12 us, long enough to settle from the last.
.param ten=0.1u level=5m amp=5m fc=1meg tpart=12u
xdut vdda 0 vddd 0 clk en test tbuf tsel0 tsel1 inip inin inqp inqn vcmi
+ outip outqp outin outqn toutp toutn hamrot_gates

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* clock 8 MHz through 50 Ohm, 1 ns edges
vclk clk_s 0 pulse(0 {vddd} 62.5n 1n 1n 61.5n 125n)
rclk clk_s clk 50
* controls through 50 Ohm
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
ren en_s en 50
vtest test_s 0 pwl(0 {vddd} {2*tpart} {vddd} {2*tpart+1n} 0)
rtest test_s test 50
vtbuf tbuf_s 0 pwl(0 {vddd} {2*tpart} {vddd} {2*tpart+1n} 0)
rtbuf tbuf_s tbuf 50
vtsel0 tsel0_s 0 0
rtsel0 tsel0_s tsel0 50
vtsel1 tsel1_s 0 0
rtsel1 tsel1_s tsel1 50
* mixer: I and Q signals about its common mode, VCMI
vlevel dc_level 0 pwl(0 {level} {tpart} {level} {tpart+1n} {-level} {2*tpart} {-level} {2*tpart+1n} 0)
vamp tone_amp 0 pwl(0 0 {2*tpart} 0 {2*tpart+1n} {amp})
bi isig 0 v = v(dc_level) + v(tone_amp)*cos(2*pi*fc*time)
bq qsig 0 v = v(dc_level) + v(tone_amp)*sin(2*pi*fc*time)
xmixer vcmi isig qsig inip inin inqp inqn mixer

* loads: 100 fF on the outputs, 10 pF tester on the buffer
cop outip 0 100f
coq outqp 0 100f
con outin 0 100f
coqn outqn 0 100f
ctp toutp 0 10p
ctn toutn 0 10p

* the levels and times as run, for the measurement
.csparam level={level} amp={amp} tpart={tpart} tstop={3*tpart}

.options klu
.control
save v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa) v(toutp) v(toutn)
tran 1n $&tstop 0 5n
linearize v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa) v(toutp) v(toutn)
let h0 = v(outip)
let h1 = v(outqp)
let h2 = v(outin)
let h3 = v(outqn)
let pa = v(xdut.pa)
let toutp = v(toutp)
let toutn = v(toutn)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt h0 h1 h2 h3 pa toutp toutn
print level amp tpart > testmode_params.txt
rusage time
.endc
.end
