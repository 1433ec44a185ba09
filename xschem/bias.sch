v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier, VCM buffer, VCMI and VMON} -400 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -300 80 0 0 {name=p3 lab=EN}
C {opin.sym} -300 120 0 0 {name=p4 lab=VBP}
C {opin.sym} -300 160 0 0 {name=p5 lab=VBN}
C {opin.sym} -300 200 0 0 {name=p6 lab=VCM}
C {ipin.sym} -300 240 0 0 {name=p7 lab=VCMFB}
C {opin.sym} -300 280 0 0 {name=p8 lab=VCMI}
C {ipin.sym} -300 320 0 0 {name=p10 lab=VCMIFB}
C {opin.sym} -300 360 0 0 {name=p9 lab=VMON}
T {enable on VDDA} -60 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1P L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {long L to keep leakage down} 50 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MI1N L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 220 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 250 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 220 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {long L against leakage} 50 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MI2P L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l9 sig_type=std_logic lab=ENA}
C {lab_pin.sym} -20 440 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 410 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 440 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {ENA follows EN one stage late} 50 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MI2N L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=ENA}
C {lab_pin.sym} -20 660 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 690 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 660 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {long L against leakage} 50 610 0 0 0.2 0.2 {}
T {beta multiplier} 460 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M1 L=1 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l17 sig_type=std_logic lab=VN1}
C {lab_pin.sym} 500 0 0 0 {name=l18 sig_type=std_logic lab=VN1}
C {lab_pin.sym} 540 30 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 0 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {W/L 40/1: weak inversion at 8 uA} 570 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=M2 L=1 W=320 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l21 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 220 0 0 {name=l22 sig_type=std_logic lab=VN1}
C {lab_pin.sym} 540 250 0 1 {name=l23 sig_type=std_logic lab=RS}
C {lab_pin.sym} 540 220 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {K = 8: I = n UT ln8 / R1, 8 uA per branch} 570 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 440 0 0 {name=R1 W=1.41 L=35.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 410 0 1 {name=l25 sig_type=std_logic lab=RS}
C {lab_pin.sym} 520 470 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 500 440 0 0 {name=l27 sig_type=std_logic lab=VSSA}
T {8.27 kOhm: 8 uA at tt} 570 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=M3 L=8 W=122.4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l28 sig_type=std_logic lab=VN1}
C {lab_pin.sym} 500 660 0 0 {name=l29 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 630 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 660 0 1 {name=l31 sig_type=std_logic lab=VDDA}
T {8 units of 15.3/8: L as the gm_cell tails} 570 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 880 0 0 {name=M4 L=8 W=122.4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 910 0 1 {name=l32 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 880 0 0 {name=l33 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 850 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 880 0 1 {name=l35 sig_type=std_logic lab=VDDA}
T {VBP diode, 8 uA: fast settling of VBP} 570 830 0 0 0.2 0.2 {}
T {start-up and power-down} 980 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MSU L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l36 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1020 0 0 0 {name=l37 sig_type=std_logic lab=SUG}
C {lab_pin.sym} 1060 30 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 0 0 1 {name=l39 sig_type=std_logic lab=VSSA}
T {start-up device: pulls VBP down while SUG is high, L 2 against overshoot} 1090 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MSP L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l40 sig_type=std_logic lab=SUG}
C {lab_pin.sym} 1020 220 0 0 {name=l41 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 190 0 1 {name=l155 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 1060 220 0 1 {name=l156 sig_type=std_logic lab=VDDA}
T {weak pull-up, 1 uA at tt: SUG is high whenever the core is off} 1090 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MSD L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l42 sig_type=std_logic lab=SUG}
C {lab_pin.sym} 1020 440 0 0 {name=l43 sig_type=std_logic lab=VN1}
C {lab_pin.sym} 1060 470 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 440 0 1 {name=l45 sig_type=std_logic lab=VSSA}
T {drains SUG once the core runs, sinks twice what MSP gives} 1090 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MSR L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l46 sig_type=std_logic lab=SUG}
C {lab_pin.sym} 1020 660 0 0 {name=l47 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1060 690 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 660 0 1 {name=l49 sig_type=std_logic lab=VSSA}
T {holds SUG low in power-down} 1090 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 880 0 0 {name=MPU L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1020 880 0 0 {name=l51 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 1060 850 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 880 0 1 {name=l53 sig_type=std_logic lab=VDDA}
T {VBP to VDDA in power-down} 1090 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=MND L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l54 sig_type=std_logic lab=VN1}
C {lab_pin.sym} 1020 1100 0 0 {name=l55 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1060 1130 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 1100 0 1 {name=l57 sig_type=std_logic lab=VSSA}
T {core NMOS off in power-down} 1090 1050 0 0 0.2 0.2 {}
T {VBN, VMON} 1500 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M5 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1540 0 0 0 {name=l59 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 -30 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 0 0 1 {name=l61 sig_type=std_logic lab=VDDA}
T {unit: 1 uA} 1610 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=M6 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1540 220 0 0 {name=l63 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1580 250 0 1 {name=l64 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1580 220 0 1 {name=l65 sig_type=std_logic lab=VSSA}
T {W/L 1/2 reference for VBN} 1610 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=M6D L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1540 440 0 0 {name=l67 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1580 470 0 1 {name=l68 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1580 440 0 1 {name=l69 sig_type=std_logic lab=VSSA}
T {VBN to VSSA in power-down} 1610 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 660 0 0 {name=M9 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l70 sig_type=std_logic lab=VMON}
C {lab_pin.sym} 1540 660 0 0 {name=l71 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 630 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 660 0 1 {name=l73 sig_type=std_logic lab=VDDA}
T {unit: 1 uA} 1610 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 880 0 0 {name=R3 W=0.35 L=538.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 850 0 1 {name=l74 sig_type=std_logic lab=VMON}
C {lab_pin.sym} 1560 910 0 1 {name=l75 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1540 880 0 0 {name=l76 sig_type=std_logic lab=VSSA}
T {500 kOhm: VMON about 0.5 V} 1610 830 0 0 0.2 0.2 {}
T {VCMI reference} 2020 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=M7 L=8 W=22.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l77 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 2060 0 0 0 {name=l78 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 -30 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 0 0 1 {name=l80 sig_type=std_logic lab=VDDA}
T {one gm inverter current} 2130 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 220 0 0 {name=MC1 L=4 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 190 0 1 {name=l81 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2060 220 0 0 {name=l82 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 2100 250 0 1 {name=l83 sig_type=std_logic lab=CS}
C {lab_pin.sym} 2100 220 0 1 {name=l84 sig_type=std_logic lab=VSSA}
T {replica of the gm input at its density} 2130 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 440 0 0 {name=MC2 L=1 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 410 0 1 {name=l85 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 2060 440 0 0 {name=l86 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 2100 470 0 1 {name=l87 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2100 440 0 1 {name=l88 sig_type=std_logic lab=VSSA}
T {48/1, nf 4: shields the stack from the drain} 2130 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 660 0 0 {name=R2 W=0.69 L=239.91 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 630 0 1 {name=l89 sig_type=std_logic lab=CS}
C {lab_pin.sym} 2080 690 0 1 {name=l90 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2060 660 0 0 {name=l91 sig_type=std_logic lab=VSSA}
T {sets the NMOS tail headroom} 2130 610 0 0 0.2 0.2 {}
T {VCM reference} 2540 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M10 L=8 W=15.3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l100 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2580 0 0 0 {name=l101 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 -30 0 1 {name=l102 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2620 0 0 1 {name=l103 sig_type=std_logic lab=VDDA}
T {L = 8 so VREF tracks the core} 2650 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 220 0 0 {name=R4 W=0.69 L=307.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 190 0 1 {name=l104 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2600 250 0 1 {name=l105 sig_type=std_logic lab=VRD}
C {lab_pin.sym} 2580 220 0 0 {name=l106 sig_type=std_logic lab=VSSA}
T {PTAT drop cancels the diode drift} 2650 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 440 0 0 {name=M11 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 410 0 1 {name=l107 sig_type=std_logic lab=VRD}
C {lab_pin.sym} 2580 440 0 0 {name=l108 sig_type=std_logic lab=VRD}
C {lab_pin.sym} 2620 470 0 1 {name=l109 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2620 440 0 1 {name=l110 sig_type=std_logic lab=VSSA}
T {W/L 80/2: weak inversion} 2650 390 0 0 0.2 0.2 {}
T {VCM buffer} 3060 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 0 0 0 {name=M12 L=2 W=128 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 30 0 1 {name=l111 sig_type=std_logic lab=OT}
C {lab_pin.sym} 3100 0 0 0 {name=l112 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3140 -30 0 1 {name=l113 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3140 0 0 1 {name=l114 sig_type=std_logic lab=VDDA}
T {W/L 128/2: about 35 uA, slews VCM} 3170 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 220 0 0 {name=M13 L=1 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3140 250 0 1 {name=l115 sig_type=std_logic lab=ND}
C {lab_pin.sym} 3100 220 0 0 {name=l116 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3140 190 0 1 {name=l117 sig_type=std_logic lab=OT}
C {lab_pin.sym} 3140 220 0 1 {name=l118 sig_type=std_logic lab=OT}
T {lvt pair: inputs near 0.6 V at 1.62 V} 3170 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 440 0 0 {name=M14 L=1 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3140 470 0 1 {name=l119 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3100 440 0 0 {name=l120 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 3140 410 0 1 {name=l121 sig_type=std_logic lab=OT}
C {lab_pin.sym} 3140 440 0 1 {name=l122 sig_type=std_logic lab=OT}
T {Kelvin feedback input} 3170 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 660 0 0 {name=M15 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 630 0 1 {name=l123 sig_type=std_logic lab=ND}
C {lab_pin.sym} 3100 660 0 0 {name=l124 sig_type=std_logic lab=ND}
C {lab_pin.sym} 3140 690 0 1 {name=l125 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3140 660 0 1 {name=l126 sig_type=std_logic lab=VSSA}
T {short L: mirror pole far above 4 MHz} 3170 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 880 0 0 {name=M16 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 850 0 1 {name=l127 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3100 880 0 0 {name=l128 sig_type=std_logic lab=ND}
C {lab_pin.sym} 3140 910 0 1 {name=l129 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3140 880 0 1 {name=l130 sig_type=std_logic lab=VSSA}
T {sinks the follower standing current} 3170 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1100 0 0 {name=M18 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 1130 0 1 {name=l131 sig_type=std_logic lab=VG}
C {lab_pin.sym} 3100 1100 0 0 {name=l132 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3140 1070 0 1 {name=l133 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3140 1100 0 1 {name=l134 sig_type=std_logic lab=VDDA}
T {small bias for the follower gate} 3170 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1320 0 0 {name=M19 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 1290 0 1 {name=l135 sig_type=std_logic lab=VG}
C {lab_pin.sym} 3100 1320 0 0 {name=l136 sig_type=std_logic lab=VG}
C {lab_pin.sym} 3140 1350 0 1 {name=l137 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3140 1320 0 1 {name=l138 sig_type=std_logic lab=VSSA}
T {VG = VREF + VGS} 3170 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1540 0 0 {name=M20 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 1510 0 1 {name=l139 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3100 1540 0 0 {name=l140 sig_type=std_logic lab=VG}
C {lab_pin.sym} 3140 1570 0 1 {name=l141 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3140 1540 0 1 {name=l142 sig_type=std_logic lab=VSSA}
T {precharge follower: strong while VCM is low} 3170 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 1760 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=2 spiceprefix=X}
C {lab_pin.sym} 3120 1730 0 1 {name=l143 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3120 1790 0 1 {name=l144 sig_type=std_logic lab=VSSA}
T {decoupling: dominant pole with no load} 3170 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 0 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 1 {name=l145 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3620 0 0 0 {name=l146 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3660 30 0 1 {name=l147 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3660 0 0 1 {name=l148 sig_type=std_logic lab=VSSA}
T {VCM to VSSA in power-down} 3690 -50 0 0 0.2 0.2 {}
T {wire loads} 4100 -120 0 0 0.35 0.35 {}
C {capa.sym} 4160 0 0 0 {name=Cw1 value=50f m=1}
C {lab_pin.sym} 4160 -30 0 1 {name=l149 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4160 30 0 1 {name=l150 sig_type=std_logic lab=VSSA}
T {VBP run across the core} 4210 -50 0 0 0.2 0.2 {}
C {capa.sym} 4160 220 0 0 {name=Cw2 value=50f m=1}
C {lab_pin.sym} 4160 190 0 1 {name=l151 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4160 250 0 1 {name=l152 sig_type=std_logic lab=VSSA}
T {VCM run to the rotor} 4210 170 0 0 0.2 0.2 {}
C {capa.sym} 4160 440 0 0 {name=Cw3 value=20f m=1}
C {lab_pin.sym} 4160 410 0 1 {name=l153 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 4160 470 0 1 {name=l154 sig_type=std_logic lab=VSSA}
T {VCMI to the pad} 4210 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 880 0 0 {name=CR model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 850 0 1 {name=l1001 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 2080 910 0 1 {name=l1002 sig_type=std_logic lab=VSSA}
T {1 pF: holds VCMR above VSSA against the VBP step through M7} 2130 830 0 0 0.2 0.2 {}
T {VCMI buffer} 4700 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 4760 0 0 0 {name=MBT L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 -30 0 1 {name=l1003 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4740 0 0 0 {name=l1004 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4780 30 0 1 {name=l1005 sig_type=std_logic lab=TB}
C {lab_pin.sym} 4780 0 0 1 {name=l1006 sig_type=std_logic lab=VDDA}
T {about 13 uA: slews the 25 pF of mixer inputs 1 V in 2 us} 4810 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4760 220 0 0 {name=MB1 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4780 190 0 1 {name=l1007 sig_type=std_logic lab=TB}
C {lab_pin.sym} 4740 220 0 0 {name=l1008 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 4780 250 0 1 {name=l1009 sig_type=std_logic lab=D1}
C {lab_pin.sym} 4780 220 0 1 {name=l1010 sig_type=std_logic lab=VDDA}
T {lvt pair, wells on VDDA because VCMI sits at VDDA in power-down} 4810 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4760 440 0 0 {name=MB2 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4780 410 0 1 {name=l1011 sig_type=std_logic lab=TB}
C {lab_pin.sym} 4740 440 0 0 {name=l1012 sig_type=std_logic lab=VCMIFB}
C {lab_pin.sym} 4780 470 0 1 {name=l1013 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 4780 440 0 1 {name=l1014 sig_type=std_logic lab=VDDA}
T {matched to MB1; VCMIFB is VCMI sensed at the pad} 4810 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4760 660 0 0 {name=MB3 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 630 0 1 {name=l1015 sig_type=std_logic lab=D1}
C {lab_pin.sym} 4740 660 0 0 {name=l1016 sig_type=std_logic lab=D1}
C {lab_pin.sym} 4780 690 0 1 {name=l1017 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 4780 660 0 1 {name=l1018 sig_type=std_logic lab=VSSA}
T {mirror load} 4810 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4760 880 0 0 {name=MB4 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 850 0 1 {name=l1019 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 4740 880 0 0 {name=l1020 sig_type=std_logic lab=D1}
C {lab_pin.sym} 4780 910 0 1 {name=l1021 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 4780 880 0 1 {name=l1022 sig_type=std_logic lab=VSSA}
T {output; the 25 pF load is the dominant pole} 4810 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4760 1100 0 0 {name=MVU L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 1070 0 1 {name=l1023 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4740 1100 0 0 {name=l1024 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 4780 1130 0 1 {name=l1025 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 4780 1100 0 1 {name=l1026 sig_type=std_logic lab=VDDA}
T {VCMI to VDDA in power-down, slowly, so the inputs do not kick SP above VDDA} 4810 1050 0 0 0.2 0.2 {}
T {power-down states of the floating nodes} 5300 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 0 0 0 {name=MGD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 -30 0 1 {name=l1001 sig_type=std_logic lab=VG}
C {lab_pin.sym} 5340 0 0 0 {name=l1002 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5380 30 0 1 {name=l1003 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 5380 0 0 1 {name=l1004 sig_type=std_logic lab=VSSA}
T {VG to VSSA: left floating, it kept the VCM follower M20 on and drew 14 uA at ss} 5410 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 220 0 0 {name=MRD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 190 0 1 {name=l1005 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 5340 220 0 0 {name=l1006 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5380 250 0 1 {name=l1007 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 5380 220 0 1 {name=l1008 sig_type=std_logic lab=VSSA}
T {VCM reference to VSSA} 5410 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 440 0 0 {name=MCD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 410 0 1 {name=l1009 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 5340 440 0 0 {name=l1010 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5380 470 0 1 {name=l1011 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 5380 440 0 1 {name=l1012 sig_type=std_logic lab=VSSA}
T {VCMI reference to VSSA} 5410 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 660 0 0 {name=MTD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 630 0 1 {name=l1013 sig_type=std_logic lab=TB}
C {lab_pin.sym} 5340 660 0 0 {name=l1014 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5380 690 0 1 {name=l1015 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 5380 660 0 1 {name=l1016 sig_type=std_logic lab=VSSA}
T {buffer tail to VSSA; the pair is off with VCMI at VDDA} 5410 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 880 0 0 {name=MDD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 850 0 1 {name=l1017 sig_type=std_logic lab=D1}
C {lab_pin.sym} 5340 880 0 0 {name=l1018 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5380 910 0 1 {name=l1019 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 5380 880 0 1 {name=l1020 sig_type=std_logic lab=VSSA}
T {mirror gate to VSSA, so MB4 cannot leak from VCMI} 5410 830 0 0 0.2 0.2 {}
