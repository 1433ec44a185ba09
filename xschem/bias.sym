v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDDA dir=inout}
L 4 -100 -90 -80 -90 {}
T {VDDA} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSSA dir=inout}
L 4 -100 -50 -80 -50 {}
T {VSSA} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=EN dir=in}
L 4 -100 -10 -80 -10 {}
T {EN} -75 -16 0 0 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=VBP dir=out}
L 4 80 -90 100 -90 {}
T {VBP} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VBN dir=out}
L 4 80 -50 100 -50 {}
T {VBN} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VCM dir=out}
L 4 80 -10 100 -10 {}
T {VCM} 75 -16 0 1 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VCMFB dir=in}
L 4 -100 30 -80 30 {}
T {VCMFB} -75 24 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VCMI dir=out}
L 4 80 30 100 30 {}
T {VCMI} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VCMIFB dir=in}
L 4 -100 70 -80 70 {}
T {VCMIFB} -75 64 0 0 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=VMON dir=out}
L 4 80 70 100 70 {}
T {VMON} 75 64 0 1 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} -60 125 0 0 0.2 0.2 {}
