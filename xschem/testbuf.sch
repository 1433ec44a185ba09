v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test buffer: two lvt PMOS source followers behind 4:1 transmission-gate muxes} -400 -300 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -300 80 0 0 {name=p3 lab=TBEN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=SEL0}
C {ipin.sym} -300 160 0 0 {name=p5 lab=SEL1}
C {ipin.sym} -300 200 0 0 {name=p6 lab=SEL2}
C {ipin.sym} -300 240 0 0 {name=p7 lab=SEL3}
C {ipin.sym} -300 280 0 0 {name=p8 lab=VBP}
C {ipin.sym} -300 320 0 0 {name=p9 lab=H0}
C {ipin.sym} -300 360 0 0 {name=p10 lab=H1}
C {ipin.sym} -300 400 0 0 {name=p11 lab=H2}
C {ipin.sym} -300 440 0 0 {name=p12 lab=H3}
C {ipin.sym} -300 480 0 0 {name=p13 lab=VCM}
C {ipin.sym} -300 520 0 0 {name=p14 lab=VMON}
C {opin.sym} -300 560 0 0 {name=p15 lab=TOUTP}
C {opin.sym} -300 600 0 0 {name=p16 lab=TOUTN}
T {followers} 0 -200 0 0 0.35 0.35 {}
T {source-tied wells, so no body effect} 0 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MSFP L=1 W=120 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=TOUTP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=TOUTP}
T {W/L 120/1: weak inversion, VSG 0.61 V at ss -40 C} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MSFN L=1 W=120 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=TOUTN}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=TOUTN}
T {same as MSFP} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MCSP0 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 sig_type=std_logic lab=TOUTP}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 20 370 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MCSN0 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=TOUTN}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 20 570 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 250 400 0 0 {name=MCSP1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 430 0 1 {name=l17 sig_type=std_logic lab=TOUTP}
C {lab_pin.sym} 230 400 0 0 {name=l18 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 270 370 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 270 400 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=MCSN1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 630 0 1 {name=l21 sig_type=std_logic lab=TOUTN}
C {lab_pin.sym} 230 600 0 0 {name=l22 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 270 570 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 270 600 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MCSP2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l25 sig_type=std_logic lab=TOUTP}
C {lab_pin.sym} 480 400 0 0 {name=l26 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 520 370 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 400 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MCSN2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l29 sig_type=std_logic lab=TOUTN}
C {lab_pin.sym} 480 600 0 0 {name=l30 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 520 570 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 600 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 750 400 0 0 {name=MCSP3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 430 0 1 {name=l33 sig_type=std_logic lab=TOUTP}
C {lab_pin.sym} 730 400 0 0 {name=l34 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 770 370 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 770 400 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 750 600 0 0 {name=MCSN3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 630 0 1 {name=l37 sig_type=std_logic lab=TOUTN}
C {lab_pin.sym} 730 600 0 0 {name=l38 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 770 570 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 770 600 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {current sources: 4 units each of the 2/2 VBP reference, 4 uA at tt} 0 300 0 0 0.2 0.2 {}
T {bias switch} 1100 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=MBN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l41 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1080 0 0 0 {name=l42 sig_type=std_logic lab=TBEN}
C {lab_pin.sym} 1120 30 0 1 {name=l43 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 1120 0 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {passes VBP at ss, where the PMOS half is weak} 1160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MBP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l45 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 1080 200 0 0 {name=l46 sig_type=std_logic lab=TBENB}
C {lab_pin.sym} 1120 170 0 1 {name=l47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 200 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {passes VBP at ff} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MPU L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 430 0 1 {name=l49 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 1080 400 0 0 {name=l50 sig_type=std_logic lab=TBEN}
C {lab_pin.sym} 1120 370 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 400 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {current sources off while TBEN is low} 1160 380 0 0 0.2 0.2 {}
T {complements on VDDA} 1600 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l53 sig_type=std_logic lab=TBENB}
C {lab_pin.sym} 1580 0 0 0 {name=l54 sig_type=std_logic lab=TBEN}
C {lab_pin.sym} 1620 -30 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 0 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {minimum inverter} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l57 sig_type=std_logic lab=TBENB}
C {lab_pin.sym} 1580 200 0 0 {name=l58 sig_type=std_logic lab=TBEN}
C {lab_pin.sym} 1620 230 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1620 200 0 1 {name=l60 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l61 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 1580 400 0 0 {name=l62 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 1620 370 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 400 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l65 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 1620 630 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1620 600 0 1 {name=l68 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l69 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 1580 800 0 0 {name=l70 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1620 770 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 800 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l73 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 1580 1000 0 0 {name=l74 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1620 1030 0 1 {name=l75 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1620 1000 0 1 {name=l76 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l77 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 1580 1200 0 0 {name=l78 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 1620 1170 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 1200 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l81 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 1580 1400 0 0 {name=l82 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 1620 1430 0 1 {name=l83 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1620 1400 0 1 {name=l84 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 1 {name=l85 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 1580 1600 0 0 {name=l86 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 1620 1570 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 1600 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l89 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 1580 1800 0 0 {name=l90 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 1620 1830 0 1 {name=l91 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1620 1800 0 1 {name=l92 sig_type=std_logic lab=VSSA}
T {P mux} 2100 -200 0 0 0.35 0.35 {}
T {N mux} 2600 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MTPN0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l93 sig_type=std_logic lab=H0}
C {lab_pin.sym} 2080 0 0 0 {name=l94 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 2120 30 0 1 {name=l95 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2120 0 0 1 {name=l96 sig_type=std_logic lab=VSSA}
T {W/L 1/0.5: 0.3 V overdrive at ss; long L for leakage} 2160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MTPP0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l97 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2080 200 0 0 {name=l98 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 2120 170 0 1 {name=l99 sig_type=std_logic lab=H0}
C {lab_pin.sym} 2120 200 0 1 {name=l100 sig_type=std_logic lab=VDDA}
T {helps near the top of the range at ff} 2160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=MTPN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l101 sig_type=std_logic lab=H1}
C {lab_pin.sym} 2080 400 0 0 {name=l102 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 2120 430 0 1 {name=l103 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2120 400 0 1 {name=l104 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MTPP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l105 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2080 600 0 0 {name=l106 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 2120 570 0 1 {name=l107 sig_type=std_logic lab=H1}
C {lab_pin.sym} 2120 600 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 800 0 0 {name=MTPN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l109 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2080 800 0 0 {name=l110 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 2120 830 0 1 {name=l111 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2120 800 0 1 {name=l112 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MTPP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=l113 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2080 1000 0 0 {name=l114 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 2120 970 0 1 {name=l115 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 1000 0 1 {name=l116 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1200 0 0 {name=MTPN3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l117 sig_type=std_logic lab=VMON}
C {lab_pin.sym} 2080 1200 0 0 {name=l118 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 2120 1230 0 1 {name=l119 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2120 1200 0 1 {name=l120 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=MTPP3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1430 0 1 {name=l121 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2080 1400 0 0 {name=l122 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 2120 1370 0 1 {name=l123 sig_type=std_logic lab=VMON}
C {lab_pin.sym} 2120 1400 0 1 {name=l124 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=MTNN0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l125 sig_type=std_logic lab=H2}
C {lab_pin.sym} 2580 0 0 0 {name=l126 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 2620 30 0 1 {name=l127 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2620 0 0 1 {name=l128 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=MTNP0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l129 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2580 200 0 0 {name=l130 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 2620 170 0 1 {name=l131 sig_type=std_logic lab=H2}
C {lab_pin.sym} 2620 200 0 1 {name=l132 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 400 0 0 {name=MTNN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l133 sig_type=std_logic lab=H3}
C {lab_pin.sym} 2580 400 0 0 {name=l134 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 2620 430 0 1 {name=l135 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2620 400 0 1 {name=l136 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=MTNP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 630 0 1 {name=l137 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2580 600 0 0 {name=l138 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 2620 570 0 1 {name=l139 sig_type=std_logic lab=H3}
C {lab_pin.sym} 2620 600 0 1 {name=l140 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 800 0 0 {name=MTNN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l141 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2580 800 0 0 {name=l142 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 2620 830 0 1 {name=l143 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2620 800 0 1 {name=l144 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1000 0 0 {name=MTNP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1030 0 1 {name=l145 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2580 1000 0 0 {name=l146 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 2620 970 0 1 {name=l147 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2620 1000 0 1 {name=l148 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1200 0 0 {name=MTNN3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l149 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2580 1200 0 0 {name=l150 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 2620 1230 0 1 {name=l151 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2620 1200 0 1 {name=l152 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1400 0 0 {name=MTNP3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1430 0 1 {name=l153 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2580 1400 0 0 {name=l154 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 2620 1370 0 1 {name=l155 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2620 1400 0 1 {name=l156 sig_type=std_logic lab=VDDA}
T {wire loads} 3200 -200 0 0 0.35 0.35 {}
C {capa.sym} 3200 0 0 0 {name=CwINP value=4f m=1}
C {lab_pin.sym} 3200 -30 0 1 {name=l157 sig_type=std_logic lab=INP}
C {lab_pin.sym} 3200 30 0 1 {name=l158 sig_type=std_logic lab=VSSA}
T {mux to follower gate} 3230 -10 0 0 0.2 0.2 {}
C {capa.sym} 3200 200 0 0 {name=CwINN value=4f m=1}
C {lab_pin.sym} 3200 170 0 1 {name=l159 sig_type=std_logic lab=INN}
C {lab_pin.sym} 3200 230 0 1 {name=l160 sig_type=std_logic lab=VSSA}
T {mux to follower gate} 3230 190 0 0 0.2 0.2 {}
C {capa.sym} 3200 400 0 0 {name=CwBP value=5f m=1}
C {lab_pin.sym} 3200 370 0 1 {name=l161 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 3200 430 0 1 {name=l162 sig_type=std_logic lab=VSSA}
T {bias gates of both followers} 3230 390 0 0 0.2 0.2 {}
C {capa.sym} 3200 600 0 0 {name=CwOP value=20f m=1}
C {lab_pin.sym} 3200 570 0 1 {name=l163 sig_type=std_logic lab=TOUTP}
C {lab_pin.sym} 3200 630 0 1 {name=l164 sig_type=std_logic lab=VSSA}
T {route to the pad} 3230 590 0 0 0.2 0.2 {}
C {capa.sym} 3200 800 0 0 {name=CwON value=20f m=1}
C {lab_pin.sym} 3200 770 0 1 {name=l165 sig_type=std_logic lab=TOUTN}
C {lab_pin.sym} 3200 830 0 1 {name=l166 sig_type=std_logic lab=VSSA}
T {route to the pad} 3230 790 0 0 0.2 0.2 {}
