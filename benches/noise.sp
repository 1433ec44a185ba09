* HAMROT transconductor noise and transconductance at the centre frequency
.include ../build/netlists/gm_cell.spice
.include ../build/netlists/cmfb.spice
.include ../build/netlists/bias.spice

Vdd vdda 0 {vdd}
Ven en0 0 {vdd}
Ren en0 en 50
Xbias vdda 0 en vbp vbn vcm vcm vcmi vmon bias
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

Xcmfb vdda 0 en vbp vbn inip inin inqp inqn vcm vctrl vctrl cmfb
Xgm vdda 0 vbp vctrl inip inin outp outn gm_cell

* outputs held at VCM, and the H sources turn I(OUTP) - I(OUTN) into a noiseless voltage
Voutp outp vcm 0
Voutn outn vcm 0
Hp idp 0 Voutp 1
Hn idiff idp Voutn -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(idiff) Vin lin 201 0.9meg 1.1meg
setplot noise1
wrdata noise_in.txt inoise_spectrum
let in_1mhz = inoise_spectrum[100]
print in_1mhz

setplot const
save idiff ap an
ac lin 1 1meg 1meg
let gm = v(idiff)/(v(ap)-v(an))
wrdata noise_gm.txt gm
rusage time
.endc
.end
