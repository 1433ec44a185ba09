* HAMROT charge-rotation complex channel filter, top level
.include ../build/netlists/gm_cell.spice
.include ../build/netlists/cmfb.spice
.include ../build/netlists/bias.spice
.include ../build/netlists/rotor.spice
.include ../build/netlists/clock_driver.spice
.include ../build/netlists/testbuf.spice
.include ../build/phasegen/phasegen.spice
.include ../build/phasegen/sc_cells.spice

* The analog core, driven by the phase generator's outputs
.subckt hamrot_core VDDA VSSA EN INIP ININ INQP INQN VCMI OUTIP OUTQP OUTIN OUTQN TOUTP TOUTN
+ ROT0 ROT1 ROT2 ROT3 PA PB PRE NAR TBEN SEL0 SEL1 SEL2 SEL3

* references and bias; VCM is sensed at the rotor
xbias VDDA VSSA EN vbp vbn vcm vcm VCMI VCMI vmon bias
xcmfb VDDA VSSA EN pch vbp vbn INIP ININ INQP INQN vcm vctrl vctrl cmfb

* transconductors: X0..X3 = I+, Q+, I-, Q-
xgmi VDDA VSSA EN vbp vctrl INIP ININ x0 x2 gm_cell
xgmq VDDA VSSA EN vbp vctrl INQP INQN x1 x3 gm_cell

* charge rotation: in state u, X_k feeds H_((k-u) mod 4)
xrotor VDDA VSSA vcm x0 x1 x2 x3 OUTIP OUTQP OUTIN OUTQN
+ rt0 rt0b rt1 rt1b rt2 rt2b rt3 rt3b con conb rst rstb pch pchb hld hldb rotor
xdriver VDDA VSSA ROT0 ROT1 ROT2 ROT3 PA PB PRE
+ rt0 rt0b rt1 rt1b rt2 rt2b rt3 rt3b con conb rst rstb pch pchb NAR hld hldb clock_driver

* test buffer
xbuf VDDA VSSA TBEN SEL0 SEL1 SEL2 SEL3 vbp OUTIP OUTQP OUTIN OUTQN vcm vmon TOUTP TOUTN testbuf

* wire estimates between blocks
cw_rot0 ROT0 VSSA 8f
cw_rot1 ROT1 VSSA 8f
cw_rot2 ROT2 VSSA 8f
cw_rot3 ROT3 VSSA 8f
cw_pa PA VSSA 8f
cw_pb PB VSSA 8f
cw_pre PRE VSSA 8f
cw_nar NAR VSSA 8f
cw_vcm vcm VSSA 30f
cw_vbp vbp VSSA 20f
cw_vctrl vctrl VSSA 15f
cw_tben TBEN VSSA 10f
.ends hamrot_core

* The whole IP: the analog core and the phase generator as sky130_fd_sc_hd transistors
.subckt hamrot VDDA VSSA VDDD VSSD CLK EN TEST NARROW TBUF TSEL0 TSEL1 INIP ININ INQP INQN VCMI
+ OUTIP OUTQP OUTIN OUTQN TOUTP TOUTN
xcore VDDA VSSA EN INIP ININ INQP INQN VCMI OUTIP OUTQP OUTIN OUTQN TOUTP TOUTN
+ rot0 rot1 rot2 rot3 pa pb pre nar tben sel0 sel1 sel2 sel3 hamrot_core
xlogic VDDD VSSD CLK EN TEST NARROW TBUF TSEL0 TSEL1 rot0 rot1 rot2 rot3 pa pb pre nar tben sel0 sel1 sel2 sel3
+ phasegen
.ends hamrot
