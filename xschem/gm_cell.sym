v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -140 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VDDA dir=inout}
L 4 -100 -110 -80 -110 {}
T {VDDA} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VSSA dir=inout}
L 4 -100 -70 -80 -70 {}
T {VSSA} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=EN dir=in}
L 4 -100 130 -80 130 {}
T {EN} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VBP dir=in}
L 4 -100 -30 -80 -30 {}
T {VBP} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VCTRL dir=in}
L 4 -100 10 -80 10 {}
T {VCTRL} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=INP dir=in}
L 4 -100 50 -80 50 {}
T {INP} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=INN dir=in}
L 4 -100 90 -80 90 {}
T {INN} -75 84 0 0 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=OUTP dir=out}
L 4 80 -110 100 -110 {}
T {OUTP} 75 -116 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=OUTN dir=out}
L 4 80 -70 100 -70 {}
T {OUTN} 75 -76 0 1 0.2 0.2 {}
T {@symname} -60 -170 0 0 0.3 0.3 {}
T {@name} -60 185 0 0 0.2 0.2 {}
