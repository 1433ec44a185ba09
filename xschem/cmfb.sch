v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: replica half-cell at the input common mode, NMOS tail control} -400 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -300 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 120 0 0 {name=p13 lab=PCH}
C {ipin.sym} -300 160 0 0 {name=p4 lab=VBP}
C {ipin.sym} -300 200 0 0 {name=p5 lab=VBN}
C {ipin.sym} -300 240 0 0 {name=p6 lab=INIP}
C {ipin.sym} -300 280 0 0 {name=p7 lab=ININ}
C {ipin.sym} -300 320 0 0 {name=p8 lab=INQP}
C {ipin.sym} -300 360 0 0 {name=p9 lab=INQN}
C {ipin.sym} -300 400 0 0 {name=p10 lab=VCM}
C {opin.sym} -300 440 0 0 {name=p11 lab=VCTRL}
C {ipin.sym} -300 480 0 0 {name=p12 lab=VCTRLFB}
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
T {input common-mode sense} 460 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R1 W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=INIP}
C {lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=VSSA}
T {130 kOhm: 0.07 dB on the 1 kOhm mixer, 0.2 us to follow the inputs at wake-up} 570 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 220 0 0 {name=R2 W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 190 0 1 {name=l12 sig_type=std_logic lab=ININ}
C {lab_pin.sym} 520 250 0 1 {name=l13 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 500 220 0 0 {name=l14 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 520 440 0 0 {name=R3 W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 410 0 1 {name=l15 sig_type=std_logic lab=INQP}
C {lab_pin.sym} 520 470 0 1 {name=l16 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 500 440 0 0 {name=l17 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 520 660 0 0 {name=R4 W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 630 0 1 {name=l18 sig_type=std_logic lab=INQN}
C {lab_pin.sym} 520 690 0 1 {name=l19 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 500 660 0 0 {name=l20 sig_type=std_logic lab=VSSA}
T {replica half-cell} 980 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MRPT L=8 W=22.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l21 sig_type=std_logic lab=RSP}
C {lab_pin.sym} 1020 0 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 -30 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 0 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {half of the gm_cell tail} 1090 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 220 0 0 {name=MRP L=8 W=72 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l25 sig_type=std_logic lab=RO}
C {lab_pin.sym} 1020 220 0 0 {name=l26 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1060 190 0 1 {name=l27 sig_type=std_logic lab=RSP}
C {lab_pin.sym} 1060 220 0 1 {name=l28 sig_type=std_logic lab=RSP}
T {as gm_cell MPA} 1090 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 440 0 0 {name=MRN1 L=4 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l29 sig_type=std_logic lab=NRN}
C {lab_pin.sym} 1020 440 0 0 {name=l30 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1060 470 0 1 {name=l31 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 1060 440 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {as gm_cell MNA} 1090 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 660 0 0 {name=MRN2 L=1 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l33 sig_type=std_logic lab=RO}
C {lab_pin.sym} 1020 660 0 0 {name=l34 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1060 690 0 1 {name=l35 sig_type=std_logic lab=NRN}
C {lab_pin.sym} 1060 660 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {48/1, nf 4: shields the stack from the drain} 1090 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=MRNT L=4 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l37 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 1020 880 0 0 {name=l38 sig_type=std_logic lab=VCTRLFB}
C {lab_pin.sym} 1060 910 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 880 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {half of the gm_cell tail} 1090 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1100 0 0 {name=CRO model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 1 {name=l41 sig_type=std_logic lab=RO}
C {lab_pin.sym} 1040 1130 0 1 {name=l42 sig_type=std_logic lab=VSSA}
T {35x35: dominant pole of the loop} 1090 1050 0 0 0.2 0.2 {}
T {error amplifier} 1500 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MAT L=2 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l43 sig_type=std_logic lab=AT}
C {lab_pin.sym} 1540 0 0 0 {name=l44 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 -30 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 0 0 1 {name=l46 sig_type=std_logic lab=VDDA}
T {W/L 16/2: about 8 uA} 1610 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 220 0 0 {name=MAA L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 250 0 1 {name=l47 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1540 220 0 0 {name=l48 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1580 190 0 1 {name=l49 sig_type=std_logic lab=AT}
C {lab_pin.sym} 1580 220 0 1 {name=l50 sig_type=std_logic lab=AT}
T {lvt pair for inputs near 0.6 V} 1610 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 440 0 0 {name=MAB L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 470 0 1 {name=l51 sig_type=std_logic lab=AD}
C {lab_pin.sym} 1540 440 0 0 {name=l52 sig_type=std_logic lab=RO}
C {lab_pin.sym} 1580 410 0 1 {name=l53 sig_type=std_logic lab=AT}
C {lab_pin.sym} 1580 440 0 1 {name=l54 sig_type=std_logic lab=AT}
T {matched to MAA} 1610 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=MD1 L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l55 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1540 660 0 0 {name=l56 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1580 690 0 1 {name=l57 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1580 660 0 1 {name=l58 sig_type=std_logic lab=VSSA}
T {W/L 40/4: with the amplifier balanced the replica tail takes the replica PMOS current, so VCTRL leaves precharge at its final value} 1610 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 880 0 0 {name=MD2 L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l59 sig_type=std_logic lab=AD}
C {lab_pin.sym} 1540 880 0 0 {name=l60 sig_type=std_logic lab=AD}
C {lab_pin.sym} 1580 910 0 1 {name=l61 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1580 880 0 1 {name=l62 sig_type=std_logic lab=VSSA}
T {balances MD1} 1610 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1100 0 0 {name=MOFF L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 1 {name=l63 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1540 1100 0 0 {name=l64 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1580 1130 0 1 {name=l65 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1580 1100 0 1 {name=l66 sig_type=std_logic lab=VSSA}
T {tails off in power-down} 1610 1050 0 0 0.2 0.2 {}
T {wire loads} 2020 -120 0 0 0.35 0.35 {}
C {capa.sym} 2080 0 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 2080 -30 0 1 {name=l67 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 2080 30 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {VCTRL run to both gm_cells} 2130 -50 0 0 0.2 0.2 {}
C {capa.sym} 2080 220 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 2080 190 0 1 {name=l69 sig_type=std_logic lab=RO}
C {lab_pin.sym} 2080 250 0 1 {name=l70 sig_type=std_logic lab=VSSA}
T {replica output} 2130 170 0 0 0.2 0.2 {}
C {capa.sym} 2080 440 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 2080 410 0 1 {name=l71 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 2080 470 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {sense node} 2130 390 0 0 0.2 0.2 {}
T {power-down and precharge states} 2540 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 0 0 0 {name=MRU L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 1 {name=l1001 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2520 0 0 0 {name=l1002 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2560 30 0 1 {name=l1003 sig_type=std_logic lab=RSP}
C {lab_pin.sym} 2560 0 0 1 {name=l1004 sig_type=std_logic lab=VDDA}
T {replica PMOS source at VDDA while EN is low} 2590 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 220 0 0 {name=MRD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 190 0 1 {name=l1005 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 2520 220 0 0 {name=l1006 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2560 250 0 1 {name=l1007 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2560 220 0 1 {name=l1008 sig_type=std_logic lab=VSSA}
T {replica NMOS source at VSSA while EN is low} 2590 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 440 0 0 {name=MRS L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2560 410 0 1 {name=l1009 sig_type=std_logic lab=RO}
C {lab_pin.sym} 2520 440 0 0 {name=l1010 sig_type=std_logic lab=PCH}
C {lab_pin.sym} 2560 470 0 1 {name=l1011 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2560 440 0 1 {name=l1012 sig_type=std_logic lab=VSSA}
T {holds RO at VCM through precharge, so VCTRL starts balanced and the loop needs no slewing at release} 2590 390 0 0 0.2 0.2 {}
