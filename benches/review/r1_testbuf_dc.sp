* R1: test buffer DC transfer over VCM +- 100 mV with the tester load
.include ../../build/netlists/testbuf.spice

* VBP from a bench mirror: 1 uA into the 2/2 reference diode
Vddr vddr 0 {vdd}
Xref vbp vbp vddr vddr sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Iref vbp 0 1u

* logic levels from the phase generator, through 50 Ohm
Vhigh high 0 {vddd}
Rtben high tben 50
Rsel0 high sel0 50
Rsel2 high sel2 50
Rlow 0 low 50

* VCM, VMON and the history capacitors through 1 kOhm
Vcm cm_s 0 0.6
Rcm cm_s vcm 1k
Rh1 cm_s h1 1k
Rh3 cm_s h3 1k
Vmon mon_s 0 0.5
Rmon mon_s vmon 1k
Vin in 0 0.6
Rh0 in h0 1k
Rh2 in h2 1k
Ch0 h0 0 9p
Ch1 h1 0 9p
Ch2 h2 0 9p
Ch3 h3 0 9p

* sweep copy on A (SEL0), offset copy on VCM (SEL2), each on its own supply
Vdda vdda 0 {vdd}
Xsweep vdda 0 tben sel0 low low low vbp h0 h1 h2 h3 vcm vmon toutp toutn testbuf
Cloadp toutp 0 10p
Cloadn toutn 0 10p
Vddo vddo 0 {vdd}
Xoffset vddo 0 tben low low sel2 low vbp h1 h1 h3 h3 vcm vmon offp offn testbuf
Cloadop offp 0 10p
Cloadon offn 0 10p

.control
set num_threads=1
save v(h0) v(h2) v(toutp) v(toutn) v(vdda) v(offp) v(offn) i(vdda)
+ @m.xsweep.xmcsp0.msky130_fd_pr__pfet_01v8[vdsat] @m.xsweep.xmcsn0.msky130_fd_pr__pfet_01v8[vdsat]
dc vin 0.5 0.7 2m

* gain from the sweep, end points dropped
let gainp = deriv(v(toutp)) / deriv(v(h0))
let gainn = deriv(v(toutn)) / deriv(v(h2))
let last = length(gainp) - 2
let gp = gainp[1,$&last]
let gn = gainn[1,$&last]
let gain_min = min(vecmin(gp), vecmin(gn))
let gain_max = max(vecmax(gp), vecmax(gn))

* current-source margin beyond VDSAT
let roomp = v(vdda) - v(toutp) - @m.xsweep.xmcsp0.msky130_fd_pr__pfet_01v8[vdsat]
let roomn = v(vdda) - v(toutn) - @m.xsweep.xmcsn0.msky130_fd_pr__pfet_01v8[vdsat]
let isrc_headroom_min_mv = min(vecmin(roomp), vecmin(roomn)) * 1e3

let middle = length(gainp) / 2
let offset_mv = (v(offp)[$&middle] - v(offn)[$&middle]) * 1e3
let current_ua = -i(vdda)[$&middle] * 1e6 / 2
print gain_min gain_max offset_mv isrc_headroom_min_mv current_ua
.endc
.end
