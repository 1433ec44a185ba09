* HAMROT bias start-up on an enable step, a 100 us supply ramp and a 100 ms supply ramp
.include ../build/netlists/gm_cell.spice
.include ../build/netlists/cmfb.spice
.include ../build/netlists/bias.spice

* Bias with its real loads: both gm_cells and the CMFB on VBP and VCMI, the rotor
* precharge on VCM, and a unit PMOS on VBP whose drain current is ibias.
.subckt loaded vdda en ibout
Xbias vdda 0 en vbp vbn vcm vcm vcmi vcmi vmon bias
Rip vcmi inip 1k
Rin vcmi inin 1k
Riq vcmi inqp 1k
Riqn vcmi inqn 1k
Xcmfb vdda 0 en 0 vbp vbn inip inin inqp inqn vcm vctrl vctrl cmfb
Xgmi vdda 0 en vbp vctrl inip inin oip oin gm_cell
Xgmq vdda 0 en vbp vctrl inqp inqn oqp oqn gm_cell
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

* event times, written out for the measurement
.param enable_at=1u ramp_end=100u slow_ramp_end=100m
.csparam enable_at=enable_at
.csparam ramp_end=ramp_end
.csparam slow_ramp_end=slow_ramp_end
.csparam supply={vdd}

* One loaded bias for all three records. The sources are altered between the transients, so each
* record simulates one copy of the circuit rather than three.
Vdd vdda 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Ven en0 0 dc {vdd} pwl(0 0 {enable_at} 0 {enable_at+1n} {vdd})
Ren en0 en 50
Xa vdda en iba loaded
Vib iba 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "enable_at ramp_end slow_ramp_end" > startup_times.txt
echo "$&enable_at $&ramp_end $&slow_ramp_end" >> startup_times.txt

save i(vib)
op
let ibias = i(vib)
wrdata startup_op.txt ibias
print ibias

* enable step: the DC value of EN sets the operating point with EN high, the PWL the transient
let stop = enable_at + 19u
tran 5n $&stop
let ibias = i(vib)
wrdata startup_en.txt ibias

* supply ramp with EN tied to VDDA through its 50 Ohm
alter @vdd[dc] = 0
alter @ven[dc] = 0
alter @vdd[pwl] = [ 0 0 $&ramp_end $&supply ]
alter @ven[pwl] = [ 0 0 $&ramp_end $&supply ]
let stop = ramp_end + 20u
tran 20n $&stop
let ibias = i(vib)
wrdata startup_ramp.txt ibias

* Steps of at most 10 us on the slow ramp (0.2 mV of supply each). The simulator shortens
* them wherever the bias moves, and again after the ramp's end.
alter @vdd[pwl] = [ 0 0 $&slow_ramp_end $&supply ]
alter @ven[pwl] = [ 0 0 $&slow_ramp_end $&supply ]
let stop = slow_ramp_end + 100u
tran 10u $&stop
let ibias = i(vib)
wrdata startup_slow_ramp.txt ibias
rusage time
.endc
.end
