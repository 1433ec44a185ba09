* The whole IP with the phase generator as its gate-level netlist in XSPICE primitives, for the long records
.include ../spice/hamrot.spice
.include ../build/phasegen/phasegen_gates.spice

.subckt hamrot_gates VDDA VSSA VDDD VSSD CLK EN TEST NARROW TBUF TSEL0 TSEL1 INIP ININ INQP INQN VCMI
+ OUTIP OUTQP OUTIN OUTQN TOUTP TOUTN
xcore VDDA VSSA EN INIP ININ INQP INQN VCMI OUTIP OUTQP OUTIN OUTQN TOUTP TOUTN
+ rot0 rot1 rot2 rot3 pa pb pre nar tben sel0 sel1 sel2 sel3 hamrot_core
xlogic VDDD VSSD CLK EN TEST NARROW TBUF TSEL0 TSEL1 rot0 rot1 rot2 rot3 pa pb pre nar tben sel0 sel1 sel2 sel3
+ phasegen_gates
.ends hamrot_gates
