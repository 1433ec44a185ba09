HAMROT powerdown: the clock stops 10 ns before EN falls, EN stays low for 11 us, then the supply current is read
.include ../spice/hamrot.spice
.include mixer.spice
.param vdd=1.8 vddd=1.8
* the clock stops low at tstop and EN falls at toff
.param ten=0.1u tstop=3.01u toff=3.02u ptest=0 ptbuf=0
xdut vdda 0 vddd 0 clk en test narrow tbuf tsel0 tsel1 inip inin inqp inqn vcmi
+ outip outqp outin outqn toutp toutn hamrot

* breakpoints through each clock edge as in clock_edges.spice, only while the clock runs: after it
* stops they would cost most of the record's time
vstep0 step0 0 pulse(0 1 62.5n 0.25n 0.25n 0.25n 62.5n {ceil(tstop/62.5n)})
rstep0 step0 0 1k
vstep1 step1 0 pulse(0 1 63.5n 0.25n 0.25n 0.25n 62.5n {ceil(tstop/62.5n)})
rstep1 step1 0 1k

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* clock 8 MHz through 50 Ohm, 1 ns edges, stopped low at tstop
vclkraw clkraw 0 pulse(0 {vddd} 62.5n 1n 1n 61.5n 125n)
vgate gate 0 pwl(0 1 {tstop} 1 {tstop+1n} 0)
bclk clk_s 0 v = v(clkraw)*v(gate)
rclk clk_s clk 50
* controls through 50 Ohm
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vddd} {toff} {vddd} {toff+1n} 0)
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

* the instant EN falls and the supply, for the measurement
.csparam toff={toff} vdd={vdd}

.options klu
.control
save i(vdda) i(vddd) v(vcmi) v(inip) v(inin) v(inqp) v(inqn) v(xdut.xcore.xgmi.sp) v(xdut.xcore.xgmi.sn) v(xdut.xcore.xgmi.nna) v(xdut.xcore.xgmi.nnb) v(xdut.xcore.xgmq.sp) v(xdut.xcore.xgmq.sn) v(xdut.xcore.xgmq.nna) v(xdut.xcore.xgmq.nnb) v(xdut.xcore.x0) v(xdut.xcore.x1) v(xdut.xcore.x2) v(xdut.xcore.x3) v(xdut.xcore.xcmfb.rsp) v(xdut.xcore.xcmfb.rsn) v(xdut.xcore.xcmfb.nrn) v(xdut.xcore.xcmfb.ro) v(xdut.xcore.xcmfb.cms)
tran 1n 14u 0 5n
let ia = -i(vdda)
let id = -i(vddd)
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt ia id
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
wrdata powerdown_nodes.txt in_vcmi in_ip in_in in_qp in_qn node_gmi_sp node_gmi_sn node_gmi_nna node_gmi_nnb node_gmq_sp node_gmq_sn node_gmq_nna node_gmq_nnb node_x0 node_x1 node_x2 node_x3 node_cmfb_rsp node_cmfb_rsn node_cmfb_nrn node_cmfb_ro node_cmfb_cms
print toff vdd > powerdown_params.txt
rusage time
.endc
.end
