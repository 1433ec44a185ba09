* Transconductor and rotor capacitances for the filter model, at 1 MHz
vdd vdda 0 {vdd}
ven en0 0 {vdd}
ren en0 en 50
xbias vdda 0 en vbp vbn vcm vcm vcmi vmon bias
rl vcm vl 1k
cl vl 0 6p

* differential input around VCMI, 1 kOhm each side as the mixer
vin vin 0 dc 0 ac 1
eip ap vcmi vin 0 0.5
ein an vcmi vin 0 -0.5
rip ap inip 1k
rin an inin 1k
riq vcmi inqp 1k
riqn vcmi inqn 1k
xcmfb vdda 0 en vbp vbn inip inin inqp inqn vcm vctrl vctrl cmfb

* g: outputs held at VCM
xgm vdda 0 vbp vctrl inip inin outp outn gm_cell
voutp outp vcm 0
voutn outn vcm 0

* output admittance: a second transconductor at rest, one output driven
xgmo vdda 0 vbp vctrl vcmi vcmi drive rest gm_cell
vdrive drive vcm dc 0 ac 1
vrest rest vcm 0

* rotor nodes: every switch open but the first C_R connect gate, then all open; 1 GOhm sets DC.
* The rotors sit on a copy of VCM, so that their test currents leave the transconductors alone.
evcm vcmr 0 vcm 0 1
xcon vdda 0 vcmr xc0 xc1 xc2 xc3 hc0 hc1 hc2 hc3 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda rotor
xopen vdda 0 vcmr xo0 xo1 xo2 xo3 ho0 ho1 ho2 ho3 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda rotor
rxc xc0 vcmr 1g
rxo xo0 vcmr 1g
rho ho0 vcmr 1g
icon 0 xc0 dc 0 ac 1
iopen 0 xo0 dc 0 ac 1
iheld 0 ho0 dc 0 ac 1

.control
set num_threads=1
save vdrive#branch voutp#branch voutn#branch ap an xc0 xo0 ho0
ac lin 1 1meg 1meg
let w = 2*pi*1meg
let g = abs(real((voutp#branch - voutn#branch)/(v(ap) - v(an))))
let y_out = -vdrive#branch
let r_out = 1/real(y_out)
let c_gm = imag(y_out)/w
let c_x_open = imag(1/v(xo0))/w
let c_r = imag(1/v(xc0))/w - c_x_open
let c_h_node = imag(1/v(ho0))/w
let c_x = c_x_open + c_gm
print g r_out c_gm c_x_open c_x c_r c_h_node > blocks.txt
.endc
.end
