* HAMROT transconductor headroom: operating points with the input common mode at VCMI -+30 mV
.include ../build/netlists/gm_cell.spice
.include ../build/netlists/cmfb.spice
.include ../build/netlists/bias.spice

Vdd vdda 0 {vdd}
Ven en0 0 {vdd}
Ren en0 en 50
Xbias vdda 0 en vbp vbn vcm vcm vcmi vcmi vmon bias
Rl vcm vl 1k
Cl vl 0 6p

* input common mode moved by Vshift, 1 kOhm each input as the mixer
Vshift vcmi vinc 0
Rip vinc inip 1k
Rin vinc inin 1k
Riq vinc inqp 1k
Riqn vinc inqn 1k
Xcmfb vdda 0 en 0 vbp vbn inip inin inqp inqn vcm vctrl vctrl cmfb
Xgmi vdda 0 en vbp vctrl inip inin oip oin gm_cell
Xgmq vdda 0 en vbp vctrl inqp inqn oqp oqn gm_cell

* outputs at full swing: the P outputs 100 mV above VCM, the N outputs 100 mV below
Voip oip vcm 0.1
Voin oin vcm -0.1
Voqp oqp vcm 0.1
Voqn oqn vcm -0.1

.control
set num_threads=1
let margin_p = 1
let margin_n = 1

* input common mode 30 mV below VCMI
alter vshift dc=0.03
op

* tails: saturation margin VDS - VDSAT, the worse of I and Q
let ptail_i = v(vdda) - v(xgmi.sp) - @m.xgmi.xmpt.msky130_fd_pr__pfet_01v8[vdsat]
let ptail_q = v(vdda) - v(xgmq.sp) - @m.xgmq.xmpt.msky130_fd_pr__pfet_01v8[vdsat]
let ntail_i = v(xgmi.sn) - @m.xgmi.xmnt.msky130_fd_pr__nfet_01v8[vdsat]
let ntail_q = v(xgmq.sn) - @m.xgmq.xmnt.msky130_fd_pr__nfet_01v8[vdsat]
let ptail_margin = min(ptail_i, ptail_q)
let ntail_margin = min(ntail_i, ntail_q)

* input devices: PMOS, and the drain-side device of each NMOS stack
let pa_i = v(xgmi.sp) - v(oin) - @m.xgmi.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pb_i = v(xgmi.sp) - v(oip) - @m.xgmi.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pa_q = v(xgmq.sp) - v(oqn) - @m.xgmq.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pb_q = v(xgmq.sp) - v(oqp) - @m.xgmq.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let na_i = v(oin) - v(xgmi.nna) - @m.xgmi.xmna2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let nb_i = v(oip) - v(xgmi.nnb) - @m.xgmi.xmnb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let na_q = v(oqn) - v(xgmq.nna) - @m.xgmq.xmna2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let nb_q = v(oqp) - v(xgmq.nnb) - @m.xgmq.xmnb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pin_sat = min(min(pa_i, pb_i), min(pa_q, pb_q))
let nin_sat = min(min(na_i, nb_i), min(na_q, nb_q))
let input_sat = min(pin_sat, nin_sat)

echo "ptail_margin_cm_lo = $&ptail_margin"
echo "ntail_margin_cm_lo = $&ntail_margin"
echo "pin_sat_cm_lo = $&pin_sat"
echo "nin_sat_cm_lo = $&nin_sat"
echo "input_sat_cm_lo = $&input_sat"
let margin_p = min(margin_p, ptail_margin)
let margin_n = min(margin_n, ntail_margin)

* input common mode 30 mV above VCMI
alter vshift dc=-0.03
op

* tails: saturation margin VDS - VDSAT, the worse of I and Q
let ptail_i = v(vdda) - v(xgmi.sp) - @m.xgmi.xmpt.msky130_fd_pr__pfet_01v8[vdsat]
let ptail_q = v(vdda) - v(xgmq.sp) - @m.xgmq.xmpt.msky130_fd_pr__pfet_01v8[vdsat]
let ntail_i = v(xgmi.sn) - @m.xgmi.xmnt.msky130_fd_pr__nfet_01v8[vdsat]
let ntail_q = v(xgmq.sn) - @m.xgmq.xmnt.msky130_fd_pr__nfet_01v8[vdsat]
let ptail_margin = min(ptail_i, ptail_q)
let ntail_margin = min(ntail_i, ntail_q)

* input devices: PMOS, and the drain-side device of each NMOS stack
let pa_i = v(xgmi.sp) - v(oin) - @m.xgmi.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pb_i = v(xgmi.sp) - v(oip) - @m.xgmi.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pa_q = v(xgmq.sp) - v(oqn) - @m.xgmq.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pb_q = v(xgmq.sp) - v(oqp) - @m.xgmq.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let na_i = v(oin) - v(xgmi.nna) - @m.xgmi.xmna2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let nb_i = v(oip) - v(xgmi.nnb) - @m.xgmi.xmnb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let na_q = v(oqn) - v(xgmq.nna) - @m.xgmq.xmna2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let nb_q = v(oqp) - v(xgmq.nnb) - @m.xgmq.xmnb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pin_sat = min(min(pa_i, pb_i), min(pa_q, pb_q))
let nin_sat = min(min(na_i, nb_i), min(na_q, nb_q))
let input_sat = min(pin_sat, nin_sat)

echo "ptail_margin_cm_hi = $&ptail_margin"
echo "ntail_margin_cm_hi = $&ntail_margin"
echo "pin_sat_cm_hi = $&pin_sat"
echo "nin_sat_cm_hi = $&nin_sat"
echo "input_sat_cm_hi = $&input_sat"
let margin_p = min(margin_p, ptail_margin)
let margin_n = min(margin_n, ntail_margin)

* worst of both input common modes, in mV
let ptail_margin_mv = margin_p*1000
let ntail_margin_mv = margin_n*1000
echo "ptail_margin_mv = $&ptail_margin_mv"
echo "ntail_margin_mv = $&ntail_margin_mv"
echo "vcmi_v = $&v(vcmi)"

* input common-mode range over which both tails keep 50 mV: the shift at which each margin falls to
* 50 mV, referred to VCMI (Vshift is VCMI minus the input common mode)
save v(vdda) v(xgmi.sp) v(xgmq.sp) v(xgmi.sn) v(xgmq.sn)
+ @m.xgmi.xmpt.msky130_fd_pr__pfet_01v8[vdsat] @m.xgmq.xmpt.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xgmi.xmnt.msky130_fd_pr__nfet_01v8[vdsat] @m.xgmq.xmnt.msky130_fd_pr__nfet_01v8[vdsat]
dc vshift -0.9 0.3 0.002
let psweep = min(v(vdda) - v(xgmi.sp) - @m.xgmi.xmpt.msky130_fd_pr__pfet_01v8[vdsat], v(vdda) - v(xgmq.sp) - @m.xgmq.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
let nsweep = min(v(xgmi.sn) - @m.xgmi.xmnt.msky130_fd_pr__nfet_01v8[vdsat], v(xgmq.sn) - @m.xgmq.xmnt.msky130_fd_pr__nfet_01v8[vdsat])
meas dc shift_p when psweep=0.05 rise=1
meas dc shift_n when nsweep=0.05 fall=1
let cm_high_mv = -1000*shift_p
let cm_low_mv = -1000*shift_n
echo "cm_high_mv = $&cm_high_mv"
echo "cm_low_mv = $&cm_low_mv"
.endc
.end
