* HAMROT loop gains of the CMFB and VCM loops
.include ../build/netlists/gm_cell.spice
.include ../build/netlists/cmfb.spice
.include ../build/netlists/bias.spice
.include ../build/netlists/rotor.spice

* Each loop is broken at its feedback port: 1 GH keeps the DC path, 1 GF injects.
* Copy 1 opens the CMFB loop, copy 2 the VCM loop and copy 3 the VCMI buffer, each with the others closed.
* The rotor loads VCM through its reset and precharge gates, set by rst and pch; its rotator and
* connect gates stay open, and the transconductor outputs sit at 0.6 V on ideal sources.
.subckt core vdda en vcm vcmfb vctrl vctrlfb vcmi vcmifb rst pch
Xbias vdda 0 en vbp vbn vcm vcmfb vcmi vcmifb vmon bias
Rip vcmi inip 1k
Rin vcmi inin 1k
Riq vcmi inqp 1k
Riqn vcmi inqn 1k
Xcmfb vdda 0 en pch vbp vbn inip inin inqp inqn vcm vctrl vctrlfb cmfb
Xgmi vdda 0 en vbp vctrl inip inin x0 x2 gm_cell
Xgmq vdda 0 en vbp vctrl inqp inqn x1 x3 gm_cell
Vx0 x0 xcm 0
Vx1 x1 xcm 0
Vx2 x2 xcm 0
Vx3 x3 xcm 0
Vxcm xcm 0 0.6
Brstb rstb 0 v = v(vdda) - v(rst)
Bpchb pchb 0 v = v(vdda) - v(pch)
Xrotor vdda 0 vcm x0 x1 x2 x3 h0 h1 h2 h3 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda rst rstb pch pchb 0 vdda rotor
.ends

Vdd vdda 0 {vdd}
Ven en0 0 {vdd}
Ren en0 en 50
* rotor state: 0 or 1 times the supply
Vrsel rsel 0 0
Vpsel psel 0 0
Brst rst 0 v = v(vdda)*v(rsel)
Bpch pch 0 v = v(vdda)*v(psel)

* copy 1: CMFB loop open
X1 vdda en vcm1 vcm1 vctrl1 vctrlfb1 vcmi1 vcmi1 rst pch core
Lb1 vctrl1 vctrlfb1 1G
Cb1 vctrlfb1 inj1 1G
Vinj1 inj1 0 dc 0 ac 1

* copy 2: VCM loop open
X2 vdda en vcm2 vcmfb2 vctrl2 vctrl2 vcmi2 vcmi2 rst pch core
Lb2 vcm2 vcmfb2 1G
Cb2 vcmfb2 inj2 1G
Vinj2 inj2 0 dc 0 ac 1

* copy 3: VCMI buffer open
X3 vdda en vcm3 vcm3 vctrl3 vctrl3 vcmi3 vcmifb3 rst pch core
Lb3 vcmi3 vcmifb3 1G
Cb3 vcmifb3 inj3 1G
Vinj3 inj3 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save vctrl1 vctrlfb1 vcm2 vcmfb2 vcmi3 vcmifb3

* rotor idle: reset and precharge open
ac dec 50 1 1G
let t = -v(vctrl1)/v(vctrlfb1)
wrdata loop_cmfb.txt t
let t = -v(vcm2)/v(vcmfb2)
wrdata loop_vcm_idle.txt t
let t = -v(vcmi3)/v(vcmifb3)
wrdata loop_vcmi.txt t

* PB: the four C_R on VCM
alter vrsel dc = 1
ac dec 50 1 1G
let t = -v(vcm2)/v(vcmfb2)
wrdata loop_vcm_reset.txt t

* precharge: the four C_H and the four C_R on VCM
alter vpsel dc = 1
ac dec 50 1 1G
let t = -v(vcm2)/v(vcmfb2)
wrdata loop_vcm_precharge.txt t
rusage time
.endc
.end
