HAMROT rotor: free decay of the drawn rotor, rotating with its clock driver and transconductors
.include ../build/netlists/rotor.spice
.include ../build/netlists/clock_driver.spice
.include ../build/netlists/gm_cell.spice
.include ../build/netlists/cmfb.spice
.include ../build/netlists/bias.spice
.param vdd=1.8 vddd=1.8

* supplies; enabled from the start, so the operating point holds the running bias
vdda vdda 0 {vdd}
ven en 0 {vdd}

* bias, common-mode feedback and both transconductors, wired as in the top level
xbias vdda 0 en vbp vbn vcm vcm vcmi vcmi vmon bias
xcmfb vdda 0 en 0 vbp vbn inip inin inqp inqn vcm vctrl vctrl cmfb
xgmi vdda 0 en vbp vctrl inip inin x0 x2 gm_cell
xgmq vdda 0 en vbp vctrl inqp inqn x1 x3 gm_cell

* mixer at rest: every input at VCMI through 1 kOhm
rip vcmi inip 1k
rin vcmi inin 1k
rqp vcmi inqp 1k
rqn vcmi inqn 1k

* phase generator outputs: 50 Ohm, 1 ns edges; rotation state u for 250 ns, PA then PB
vrot0 rot0s 0 pulse(0 {vddd} 125n 1n 1n 249n 1u)
rrot0 rot0s rot0 50
vrot1 rot1s 0 pulse(0 {vddd} 375n 1n 1n 249n 1u)
rrot1 rot1s rot1 50
vrot2 rot2s 0 pulse(0 {vddd} 625n 1n 1n 249n 1u)
rrot2 rot2s rot2 50
vrot3 rot3s 0 pulse({vddd} 0 125n 1n 1n 749n 1u)
rrot3 rot3s rot3 50
vpa pas 0 pulse(0 {vddd} 125n 1n 1n 124n 250n)
rpa pas pa 50
vpb pbs 0 pulse({vddd} 0 125n 1n 1n 124n 250n)
rpb pbs pb 50
rpre pre 0 50

* bandwidth mode: NAR low (wide) for the first record, raised to VDDD for the narrow one
vnar nars 0 0
rnar nars nar 50

* device under test
xdrv vdda 0 rot0 rot1 rot2 rot3 pa pb pre rt0 rt0b rt1 rt1b rt2 rt2b rt3 rt3b con conb rst rstb pch pchb nar hld hldb
+ clock_driver
xrot vdda 0 vcm x0 x1 x2 x3 h0 h1 h2 h3 rt0 rt0b rt1 rt1b rt2 rt2b rt3 rt3b con conb rst rstb pch pchb hld hldb
+ rotor

* output pins at the largest load allowed
ch0 h0 0 100f
ch1 h1 0 100f
ch2 h2 0 100f
ch3 h3 0 100f

* differential starting state, 100 mV on the I pair
.ic v(h0)=0.65 v(h1)=0.6 v(h2)=0.55 v(h3)=0.6

.options reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(h0) v(h1) v(h2) v(h3) v(pa) v(vcm) v(pb) v(rot1) v(rt1) v(con) v(rst)
* steps of at most 5 ns, as in the whole-circuit decks: 0.2 ns ones gave the same pole within 1e-7
* and the same switch delays within 0.1 ps, at 2.6 times the CPU time
tran 0.2n 5.2u 0 5n
let pa = v(pa)
let vcm_v = v(vcm)[0]
echo "vcm_v = $&vcm_v"
set wr_singlescale
set wr_vecnames
wrdata decay.txt v(h0) v(h1) v(h2) v(h3) pa
* the driver's inputs and gates, for the switch delays that the filter model takes
linearize v(pa) v(pb) v(rot1) v(rt1) v(con) v(rst)
wrdata drive.txt v(pa) v(pb) v(rot1) v(rt1) v(con) v(rst)

* narrow mode: the same start, a shorter record (ten updates, where the pole fit needs four)
let level = vecmax(v(pa))
alter vnar dc = $&level
tran 0.2n 2.7u 0 5n
let pa = v(pa)
wrdata decay_narrow.txt v(h0) v(h1) v(h2) v(h3) pa
rusage time
.endc
.end
