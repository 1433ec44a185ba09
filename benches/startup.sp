* HAMROT bias start-up on an enable step and on a slow supply ramp
.include ../build/netlists/gm_cell.spice
.include ../build/netlists/cmfb.spice
.include ../build/netlists/bias.spice

* Bias with its real loads: both gm_cells and the CMFB on VBP and VCMI, the rotor
* precharge on VCM, and a unit PMOS on VBP whose drain current is ibias.
.subckt loaded vdda en ibout
Xbias vdda 0 en vbp vbn vcm vcm vcmi vmon bias
Rip vcmi inip 1k
Rin vcmi inin 1k
Riq vcmi inqp 1k
Riqn vcmi inqn 1k
Xcmfb vdda 0 en vbp vbn inip inin inqp inqn vcm vctrl vctrl cmfb
Xgmi vdda 0 vbp vctrl inip inin oip oin gm_cell
Xgmq vdda 0 vbp vctrl inqp inqn oqp oqn gm_cell
Voip oip vcm 0
Voin oin vcm 0
Voqp oqp vcm 0
Voqn oqn vcm 0
Rpre vcm vpre 1k
Cpre vpre 0 42p
* test buffer and switch bias gates
Cvbp vbp vdda 0.5p
Cvbn vbn 0 1p
Xunit ibout vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

* enable step: the DC value sets the operating point with EN high, the PWL the transient
Vdd vdda 0 {vdd}
Ven en0 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
Ren en0 en 50
Xa vdda en iba loaded
Vib iba 0 0.6

* supply ramp with EN tied to VDDA
Vramp vramp 0 pwl(0 0 100u {vdd})
Rent vramp enr 50
Xr vramp enr ibr loaded
Vibr ibr 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vib) i(vibr)
op
let ibias = i(vib)
wrdata startup_op.txt ibias
print ibias

tran 5n 20u
let ibias = i(vib)
wrdata startup_en.txt ibias

tran 20n 120u
let ibias = i(vibr)
wrdata startup_ramp.txt ibias
rusage time
.endc
.end
