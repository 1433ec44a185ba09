v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -240 80 -240 {}
L 4 80 -240 80 280 {}
L 4 80 280 -80 280 {}
L 4 -80 280 -80 -240 {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=VDDA dir=inout}
L 4 -100 -210 -80 -210 {}
T {VDDA} -75 -216 0 0 0.2 0.2 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=VSSA dir=inout}
L 4 -100 -170 -80 -170 {}
T {VSSA} -75 -176 0 0 0.2 0.2 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=EN dir=in}
L 4 -100 -130 -80 -130 {}
T {EN} -75 -136 0 0 0.2 0.2 {}
B 5 -102.5 227.5 -97.5 232.5 {name=PCH dir=in}
L 4 -100 230 -80 230 {}
T {PCH} -75 224 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VBP dir=in}
L 4 -100 -90 -80 -90 {}
T {VBP} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VBN dir=in}
L 4 -100 -50 -80 -50 {}
T {VBN} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INIP dir=in}
L 4 -100 -10 -80 -10 {}
T {INIP} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ININ dir=in}
L 4 -100 30 -80 30 {}
T {ININ} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=INQP dir=in}
L 4 -100 70 -80 70 {}
T {INQP} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=INQN dir=in}
L 4 -100 110 -80 110 {}
T {INQN} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=VCM dir=in}
L 4 -100 150 -80 150 {}
T {VCM} -75 144 0 0 0.2 0.2 {}
B 5 97.5 -212.5 102.5 -207.5 {name=VCTRL dir=out}
L 4 80 -210 100 -210 {}
T {VCTRL} 75 -216 0 1 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=VCTRLFB dir=in}
L 4 -100 190 -80 190 {}
T {VCTRLFB} -75 184 0 0 0.2 0.2 {}
T {@symname} -60 -270 0 0 0.3 0.3 {}
T {@name} -60 285 0 0 0.2 0.2 {}
