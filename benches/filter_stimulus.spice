* Stimulus and loads of the filter records (benches/filter.sp, benches/filter_cells.sp)
* Tones (measure/plan.py holds the same plan): in-band 0.85, 0.95, 1.05, 1.15 MHz, out of band
* 0.4 and 1.6 MHz at 2 mV, the image at exactly -1.00 MHz and a second image tone at -1.10 MHz at
* 5 mV. A complex tone at f puts a cos(2 pi f t + p) on I and a sin(2 pi f t + p) on Q, so the
* lower-side tones' Q terms change sign.
* The -1.00 MHz image lands on the output's Nyquist frequency, where the rotation pattern of switch
* charge lands too. Its sign is reversed at tflip, which the deck sets, so the measurement takes the
* image from the difference of the two halves and the switch pattern from their sum. The -1.10 MHz
* tone's I/Q mirror lands inside the channel at +0.1 MHz.
* A deck that records both bandwidths sets tnarrow, when NARROW rises, and tflip2, when the image's
* sign is restored for the narrow mode's own pair of halves. By default neither happens.
.include mixer.spice
.param vdd=1.8 vddd=1.8
.param ten=0.1u
.param tnarrow=1 tflip2=2
.param a1=2m a2=2m a3=2m a4=2m a5=2m a6=2m a7=5m a8=5m
.param f1=0.85meg f2=0.95meg f3=1.05meg f4=1.15meg f5=0.4meg f6=1.6meg f7=1meg f8=1.1meg
.param p1=0 p2=0.7 p3=1.4 p4=2.1 p5=2.8 p6=3.5 p7=4.2 p8=4.9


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
vnarrow narrow_s 0 pwl(0 0 {tnarrow} 0 {tnarrow+1n} {vddd})
rnarrow narrow_s narrow 50
vtbuf tbuf_s 0 0
rtbuf tbuf_s tbuf 50
vtsel0 tsel0_s 0 0
rtsel0 tsel0_s tsel0 50
vtsel1 tsel1_s 0 0
rtsel1 tsel1_s tsel1 50

* mixer: I and Q signals about its common mode, VCMI
vflip flip 0 pwl(0 1 {tflip} 1 {tflip+1n} -1 {tflip2} -1 {tflip2+1n} 1)
bi isig 0 v = a1*cos(2*pi*f1*time+p1) + a2*cos(2*pi*f2*time+p2) + a3*cos(2*pi*f3*time+p3) + a4*cos(2*pi*f4*time+p4)
+ + a5*cos(2*pi*f5*time+p5) + a6*cos(2*pi*f6*time+p6) + v(flip)*a7*cos(-2*pi*f7*time+p7) + a8*cos(-2*pi*f8*time+p8)
bq qsig 0 v = a1*sin(2*pi*f1*time+p1) + a2*sin(2*pi*f2*time+p2) + a3*sin(2*pi*f3*time+p3) + a4*sin(2*pi*f4*time+p4)
+ + a5*sin(2*pi*f5*time+p5) + a6*sin(2*pi*f6*time+p6) + v(flip)*a7*sin(-2*pi*f7*time+p7) + a8*sin(-2*pi*f8*time+p8)
xmixer vcmi isig qsig inip inin inqp inqn mixer

* loads: 100 fF on the outputs, 10 pF tester on the buffer
cop outip 0 100f
coq outqp 0 100f
con outin 0 100f
coqn outqn 0 100f
ctp toutp 0 10p
ctn toutn 0 10p

* the plan as run, for the measurement
.csparam f1={f1} f2={f2} f3={f3} f4={f4} f5={f5} f6={f6} f7={f7} f8={f8}
.csparam a1={a1} a2={a2} a3={a3} a4={a4} a5={a5} a6={a6} a7={a7} a8={a8}
.csparam tflip={tflip} tnarrow={tnarrow} tflip2={tflip2}

