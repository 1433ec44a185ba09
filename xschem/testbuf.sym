v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 80 -150 80 150 {}
L 4 80 150 -80 150 {}
L 4 -80 150 -80 -150 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=VDDA dir=inout}
L 4 -100 -130 -80 -130 {}
T {VDDA} -75 -136 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VSSA dir=inout}
L 4 -100 -110 -80 -110 {}
T {VSSA} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=TBEN dir=in}
L 4 -100 -90 -80 -90 {}
T {TBEN} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=SEL0 dir=in}
L 4 -100 -70 -80 -70 {}
T {SEL0} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=SEL1 dir=in}
L 4 -100 -50 -80 -50 {}
T {SEL1} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=SEL2 dir=in}
L 4 -100 -30 -80 -30 {}
T {SEL2} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SEL3 dir=in}
L 4 -100 -10 -80 -10 {}
T {SEL3} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VBP dir=in}
L 4 -100 10 -80 10 {}
T {VBP} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=H0 dir=in}
L 4 -100 30 -80 30 {}
T {H0} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=H1 dir=in}
L 4 -100 50 -80 50 {}
T {H1} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=H2 dir=in}
L 4 -100 70 -80 70 {}
T {H2} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=H3 dir=in}
L 4 -100 90 -80 90 {}
T {H3} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=VCM dir=in}
L 4 -100 110 -80 110 {}
T {VCM} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=VMON dir=in}
L 4 -100 130 -80 130 {}
T {VMON} -75 124 0 0 0.2 0.2 {}
B 5 97.5 -132.5 102.5 -127.5 {name=TOUTP dir=out}
L 4 80 -130 100 -130 {}
T {TOUTP} 75 -136 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=TOUTN dir=out}
L 4 80 -90 100 -90 {}
T {TOUTN} 75 -96 0 1 0.2 0.2 {}
T {@symname} -40 -170 0 0 0.3 0.3 {}
T {@name} -40 155 0 0 0.2 0.2 {}
