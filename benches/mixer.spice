* Mixer outputs as the filter sees them
* Each output is the mixer's common-mode input, tied to VCMI, plus half the I or Q signal, through
* its 1 kOhm output resistance. The sources float on VCMI, so the transconductor inputs' charge,
* the enable kick among it, returns through VCMI as it would from a real mixer.
.subckt mixer vcmi isig qsig inip inin inqp inqn
eip inip_s vcmi isig 0 0.5
ein inin_s vcmi isig 0 -0.5
eqp inqp_s vcmi qsig 0 0.5
eqn inqn_s vcmi qsig 0 -0.5
rip inip_s inip 1k
rin inin_s inin 1k
rqp inqp_s inqp 1k
rqn inqn_s inqn 1k
.ends mixer
