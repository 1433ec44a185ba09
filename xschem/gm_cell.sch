v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_cell: pseudo-differential inverter pair, g = 40 uS per inverter} -400 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -300 80 0 0 {name=p9 lab=EN}
C {ipin.sym} -300 120 0 0 {name=p3 lab=VBP}
C {ipin.sym} -300 160 0 0 {name=p4 lab=VCTRL}
C {ipin.sym} -300 200 0 0 {name=p5 lab=INP}
C {ipin.sym} -300 240 0 0 {name=p6 lab=INN}
C {opin.sym} -300 280 0 0 {name=p7 lab=OUTP}
C {opin.sym} -300 320 0 0 {name=p8 lab=OUTN}
T {shared PMOS tail} -60 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPT L=8 W=44 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {W/L 44/8: 3 uA from VBP, area for I/Q matching} 50 -50 0 0 0.2 0.2 {}
T {input inverters} 460 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MPA L=8 W=72 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 540 -30 0 1 {name=l7 sig_type=std_logic lab=SP}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=SP}
T {W/L 72/8: low V_SG leaves the tail 90 mV beyond VDSAT at ss, well on source} 570 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 220 0 0 {name=MPB L=8 W=72 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 220 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 540 190 0 1 {name=l11 sig_type=std_logic lab=SP}
C {lab_pin.sym} 540 220 0 1 {name=l12 sig_type=std_logic lab=SP}
T {matched to MPA} 570 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 440 0 0 {name=MNA1 L=4 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l13 sig_type=std_logic lab=NNA}
C {lab_pin.sym} 500 440 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 540 470 0 1 {name=l15 sig_type=std_logic lab=SN}
C {lab_pin.sym} 540 440 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {stack 12/4 under 48/1: ro over 10 MOhm, low V_GS for the NMOS tail} 570 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 660 0 0 {name=MNA2 L=1 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 660 0 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 540 690 0 1 {name=l19 sig_type=std_logic lab=NNA}
C {lab_pin.sym} 540 660 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {48/1, nf 4: shields the stack from the drain} 570 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 880 0 0 {name=MNB1 L=4 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l21 sig_type=std_logic lab=NNB}
C {lab_pin.sym} 500 880 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 540 910 0 1 {name=l23 sig_type=std_logic lab=SN}
C {lab_pin.sym} 540 880 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {matched to MNA} 570 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1100 0 0 {name=MNB2 L=1 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 1100 0 0 {name=l26 sig_type=std_logic lab=INN}
C {lab_pin.sym} 540 1130 0 1 {name=l27 sig_type=std_logic lab=NNB}
C {lab_pin.sym} 540 1100 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {48/1, nf 4: shields the stack from the drain} 570 1050 0 0 0.2 0.2 {}
T {shared NMOS tail} 980 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNT L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l29 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1020 0 0 0 {name=l30 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1060 30 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 0 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {W/L 40/4: VDSAT under 90 mV at ff, same area as 20/8 for matching} 1090 -50 0 0 0.2 0.2 {}
T {wire loads} 1500 -120 0 0 0.35 0.35 {}
C {capa.sym} 1560 0 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1560 30 0 1 {name=l34 sig_type=std_logic lab=VSSA}
T {output wiring to the rotor} 1610 -50 0 0 0.2 0.2 {}
C {capa.sym} 1560 220 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 1560 190 0 1 {name=l35 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1560 250 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {output wiring to the rotor} 1610 170 0 0 0.2 0.2 {}
C {capa.sym} 1560 440 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 1560 410 0 1 {name=l37 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1560 470 0 1 {name=l38 sig_type=std_logic lab=VSSA}
T {tail node wiring} 1610 390 0 0 0.2 0.2 {}
C {capa.sym} 1560 660 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 1560 630 0 1 {name=l39 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1560 690 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {tail node wiring} 1610 610 0 0 0.2 0.2 {}
T {power-down: tails off, SP to VDDA, SN to VSSA} 2100 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MEP L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l1001 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2080 0 0 0 {name=l1002 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 30 0 1 {name=l1003 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2120 0 0 1 {name=l1004 sig_type=std_logic lab=VDDA}
T {local EN inverter, long L for low leakage} 2150 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MEN L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l1005 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2080 220 0 0 {name=l1006 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 250 0 1 {name=l1007 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 220 0 1 {name=l1008 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=MSU L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l1009 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2080 440 0 0 {name=l1010 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 470 0 1 {name=l1011 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2120 440 0 1 {name=l1012 sig_type=std_logic lab=VDDA}
T {SP at VDDA while EN is low: the pair is off with its inputs at VDDA} 2150 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=MSD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l1013 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2080 660 0 0 {name=l1014 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2120 690 0 1 {name=l1015 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 660 0 1 {name=l1016 sig_type=std_logic lab=VSSA}
T {SN at VSSA while EN is low} 2150 610 0 0 0.2 0.2 {}
