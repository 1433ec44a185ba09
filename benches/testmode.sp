HAMROT testmode: test-mode DC through the buffer at +-level and a normal-mode centre tone, in each mode
.include hamrot_gates.spice
.include mixer.spice
.param vdd=1.8 vddd=1.8
* One record in six parts, three with NARROW high and then three with it low: test mode with +level
* on I and Q, test mode with -level and normal mode with a centre tone and the buffer off, then normal
* mode with the tone, test mode with -level and test mode with +level. Each part is long enough to
* settle from the last to 0.05 dB with its mode's time constant (2.2 us narrow, 1.6 us wide).
.param ten=0.1u level=5m amp=5m fc=1meg
.param e1=14u e2=28u e3=42u e4=52u e5=62u e6=72u
xdut vdda 0 vddd 0 clk en test narrow tbuf tsel0 tsel1 inip inin inqp inqn vcmi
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
vtest test_s 0 pwl(0 {vddd} {e2} {vddd} {e2+1n} 0 {e4} 0 {e4+1n} {vddd})
rtest test_s test 50
vnarrow narrow_s 0 pwl(0 {vddd} {e3} {vddd} {e3+1n} 0)
rnarrow narrow_s narrow 50
vtbuf tbuf_s 0 pwl(0 {vddd} {e2} {vddd} {e2+1n} 0 {e4} 0 {e4+1n} {vddd})
rtbuf tbuf_s tbuf 50
vtsel0 tsel0_s 0 0
rtsel0 tsel0_s tsel0 50
vtsel1 tsel1_s 0 0
rtsel1 tsel1_s tsel1 50
* mixer: I and Q signals about its common mode, VCMI
vlevel dc_level 0 pwl(0 {level} {e1} {level} {e1+1n} {-level} {e2} {-level} {e2+1n} 0 {e4} 0 {e4+1n} {-level}
+ {e5} {-level} {e5+1n} {level})
vamp tone_amp 0 pwl(0 0 {e2} 0 {e2+1n} {amp} {e4} {amp} {e4+1n} 0)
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
.csparam level={level} amp={amp} e1={e1} e2={e2} e3={e3} e4={e4} e5={e5} e6={e6}

* reltol 3e-3 (default 1e-3): on the filter record at tt, centre, bandwidth and gain the same, image within
* 0.001 dB, mirror within 0.05 dB, rotation pattern within 0.03 uV, for a third less CPU
.options klu reltol=3e-3
.control
save v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa) v(toutp) v(toutn)
tran 1n $&e6 0 5n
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
print level amp e1 e2 e3 e4 e5 e6 > testmode_params.txt
rusage time
.endc
.end
