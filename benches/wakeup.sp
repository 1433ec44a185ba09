HAMROT wakeup: EN step with a centre tone, clock running, in each bandwidth mode
.include hamrot_gates.spice
.include mixer.spice
.param vdd=1.8 vddd=1.8
* Two records. In the first EN rises at ten with NARROW low, and NARROW rises at tmode, so the wide
* wake-up and the change to the narrow mode share one record. In the second EN rises with NARROW
* high, and NARROW falls at tmode. Each mode runs on long after settling, for its final values.
.param ten=0.5u tmode=20.5u tstop=32.5u tstop_wide=30.5u ptest=0 ptbuf=0 amp=5m fc=1meg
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
vtest test_s 0 {ptest}
rtest test_s test 50
vnarrow narrow_s 0 pwl(0 0 {tmode} 0 {tmode+1n} {vddd})
rnarrow narrow_s narrow 50
vtbuf tbuf_s 0 {ptbuf}
rtbuf tbuf_s tbuf 50
vtsel0 tsel0_s 0 0
rtsel0 tsel0_s tsel0 50
vtsel1 tsel1_s 0 0
rtsel1 tsel1_s tsel1 50
* mixer: I and Q signals about its common mode, VCMI
bi isig 0 v = amp*cos(2*pi*fc*time)
bq qsig 0 v = amp*sin(2*pi*fc*time)
xmixer vcmi isig qsig inip inin inqp inqn mixer

* loads: 100 fF on the outputs, 10 pF tester on the buffer
cop outip 0 100f
coq outqp 0 100f
con outin 0 100f
coqn outqn 0 100f
ctp toutp 0 10p
ctn toutn 0 10p

* the times and tone as run, for the measurement
.csparam ten={ten} tmode={tmode} tstop={tstop} tstop_wide={tstop_wide} amp={amp} vdd={vdd} vddd={vddd}

* reltol 3e-3 (default 1e-3): on the filter record at tt, centre, bandwidth and gain the same, image within
* 0.001 dB, mirror within 0.05 dB, rotation pattern within 0.03 uV, for a third less CPU
.options klu reltol=3e-3
.control
save v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa) v(vcmi) v(xdut.pre)
+ v(xdut.xcore.xgmi.sp) v(xdut.xcore.xgmi.sn) v(xdut.xcore.xgmi.nna) v(xdut.xcore.xgmi.nnb) v(xdut.xcore.xgmq.sp) v(xdut.xcore.xgmq.sn) v(xdut.xcore.xgmq.nna) v(xdut.xcore.xgmq.nnb) v(xdut.xcore.x0) v(xdut.xcore.x1) v(xdut.xcore.x2) v(xdut.xcore.x3) v(xdut.xcore.xcmfb.rsp) v(xdut.xcore.xcmfb.rsn) v(xdut.xcore.xcmfb.nrn) v(xdut.xcore.xcmfb.ro) v(xdut.xcore.xcmfb.cms) v(inip) v(inin) v(inqp) v(inqn)
tran 1n $&tstop 0 5n
* every node of the transconductors, their replica, VCMI and the inputs, on the simulator's own steps
let in_vcmi = v(vcmi)
let in_ip = v(inip)
let in_in = v(inin)
let in_qp = v(inqp)
let in_qn = v(inqn)
let node_gmi_sp = v(xdut.xcore.xgmi.sp)
let node_gmi_sn = v(xdut.xcore.xgmi.sn)
let node_gmi_nna = v(xdut.xcore.xgmi.nna)
let node_gmi_nnb = v(xdut.xcore.xgmi.nnb)
let node_gmq_sp = v(xdut.xcore.xgmq.sp)
let node_gmq_sn = v(xdut.xcore.xgmq.sn)
let node_gmq_nna = v(xdut.xcore.xgmq.nna)
let node_gmq_nnb = v(xdut.xcore.xgmq.nnb)
let node_x0 = v(xdut.xcore.x0)
let node_x1 = v(xdut.xcore.x1)
let node_x2 = v(xdut.xcore.x2)
let node_x3 = v(xdut.xcore.x3)
let node_cmfb_rsp = v(xdut.xcore.xcmfb.rsp)
let node_cmfb_rsn = v(xdut.xcore.xcmfb.rsn)
let node_cmfb_nrn = v(xdut.xcore.xcmfb.nrn)
let node_cmfb_ro = v(xdut.xcore.xcmfb.ro)
let node_cmfb_cms = v(xdut.xcore.xcmfb.cms)
let pre = v(xdut.pre)
set wr_singlescale
set wr_vecnames
wrdata wakeup_nodes.txt pre in_vcmi in_ip in_in in_qp in_qn node_gmi_sp node_gmi_sn node_gmi_nna node_gmi_nnb node_gmq_sp node_gmq_sn node_gmq_nna node_gmq_nnb node_x0 node_x1 node_x2 node_x3 node_cmfb_rsp node_cmfb_rsn node_cmfb_nrn node_cmfb_ro node_cmfb_cms
linearize v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa) v(vcmi)
let h0 = v(outip)
let h1 = v(outqp)
let h2 = v(outin)
let h3 = v(outqn)
let pa = v(xdut.pa)
let vcmi = v(vcmi)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt h0 h1 h2 h3 pa vcmi

* narrow wake-up, then the change back to the wide mode
let switch = tmode + 1e-9
alter @vnarrow[pwl] = [ 0 $&vddd $&tmode $&vddd $&switch 0 ]
save v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa) v(vcmi)
tran 1n $&tstop_wide 0 5n
linearize v(outip) v(outqp) v(outin) v(outqn) v(xdut.pa) v(vcmi)
let h0 = v(outip)
let h1 = v(outqp)
let h2 = v(outin)
let h3 = v(outqn)
let pa = v(xdut.pa)
let vcmi = v(vcmi)
wrdata wakeup_narrow.txt h0 h1 h2 h3 pa vcmi
print ten tmode amp vdd > wakeup_params.txt
rusage time
.endc
.end
