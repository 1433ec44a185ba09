* HAMROT transconductor noise and transconductance, and the rotor's capacitors at the corner
.include ../build/netlists/gm_cell.spice
.include ../build/netlists/cmfb.spice
.include ../build/netlists/bias.spice
.include ../build/netlists/rotor.spice

Vdd vdda 0 {vdd}
Ven en0 0 {vdd}
Ren en0 en 50
Xbias vdda 0 en vbp vbn vcm vcm vcmi vcmi vmon bias
Rl vcm vl 1k
Cl vl 0 6p

* differential source around VCMI, 1 kOhm each side as the mixer
Vin vin 0 dc 0 ac 1
Eip ap vcmi vin 0 0.5
Ein an vcmi vin 0 -0.5
Rip ap inip 1k
Rin an inin 1k
Riq vcmi inqp 1k
Riqn vcmi inqn 1k

Xcmfb vdda 0 en 0 vbp vbn inip inin inqp inqn vcm vctrl vctrl cmfb
Xgm vdda 0 en vbp vctrl inip inin outp outn gm_cell

* outputs held at VCM, and the H sources turn I(OUTP) - I(OUTN) into a noiseless voltage
Voutp outp vcm 0
Voutn outn vcm 0
Hp idp 0 Voutp 1
Hn idiff idp Voutn -1

* Output admittance of a second transconductor at rest, its outputs driven in opposite phase as the
* filter's differential state drives them. One output alone mostly moves the shared tail nodes, and
* reads tens of MOhm that swing with frequency, against about 10 MOhm in differential mode.
Xgmo vdda 0 en vbp vctrl vcmi vcmi drive rest gm_cell
Vdrive drive vcm dc 0 ac 1
Vrest rest vcm dc 0 ac -1

* Rotor capacitors with every switch open but the C_R connect gate of the first: X0 then sees C_R
* beside its own node, and H0 sees C_H. Xcnar holds one unit of each C_R (HLD high), as NARROW
* does. 1 GOhm gives each node its DC level. The rotors sit on a copy of VCM, so that their test
* currents leave the transconductors alone.
Evcm vcmr 0 vcm 0 1
Xcon vdda 0 vcmr xc0 xc1 xc2 xc3 hc0 hc1 hc2 hc3 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda rotor
Xcnar vdda 0 vcmr xn0 xn1 xn2 xn3 hn0 hn1 hn2 hn3 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 rotor
Xopen vdda 0 vcmr xo0 xo1 xo2 xo3 ho0 ho1 ho2 ho3 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda rotor
Xheld vdda 0 vcmr xh0 xh1 xh2 xh3 hh0 hh1 hh2 hh3 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda rotor
Rxc xc0 vcmr 1g
Rxn xn0 vcmr 1g
Rxo xo0 vcmr 1g
Rhh hh0 vcmr 1g
Icon 0 xc0 dc 0 ac 1
Inar 0 xn0 dc 0 ac 1
Iopen 0 xo0 dc 0 ac 1
Iheld 0 hh0 dc 0 ac 1

* Rotator on-resistance: the state-0 gates on, H0 held at VCM and X0 driven
Xrot vdda 0 vcmr xr0 xr1 xr2 xr3 hr0 hr1 hr2 hr3 vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda rotor
Vhr hr0 vcmr 0
Irot 0 xr0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the channel, then every frequency that the integration window folds onto it
noise v(idiff) Vin lin 201 0.9meg 1.1meg
setplot noise1
wrdata noise_in.txt inoise_spectrum
let in_1mhz = inoise_spectrum[100]
print in_1mhz
setplot const
noise v(idiff) Vin lin 100 1meg 100meg
setplot noise3
wrdata noise_fold.txt inoise_spectrum

setplot const
save idiff ap an xc0 xn0 xo0 hh0 xr0 vdrive#branch vrest#branch
ac lin 1 1meg 1meg
let gm = v(idiff)/(v(ap)-v(an))
wrdata noise_gm.txt gm
let c_x_connected = imag(1/v(xc0))/(2*pi*1meg)
let c_x_open = imag(1/v(xo0))/(2*pi*1meg)
let c_r = c_x_connected - c_x_open
let c_r_narrow = imag(1/v(xn0))/(2*pi*1meg) - c_x_open
let c_h = imag(1/v(hh0))/(2*pi*1meg)
print c_h c_r c_r_narrow > noise_caps.txt
* output resistance and X node of one transconductor output in differential mode, and the on-resistance
* of the rotator and of the connect gate in both modes, for the filter model
let y_out = (vrest#branch - vdrive#branch)/2
let r_out = 1/real(y_out)
let c_x = c_x_open + imag(y_out)/(2*pi*1meg)
let r_rot = 1/real(1/v(xr0))
let r_con = real(1/(1/v(xc0) - 1/v(xo0)))
let r_con_narrow = real(1/(1/v(xn0) - 1/v(xo0)))
print r_out c_x r_rot r_con r_con_narrow > noise_blocks.txt
rusage time
.endc
.end
