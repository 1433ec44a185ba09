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
L 4 80 -150 80 190 {}
L 4 80 190 -80 190 {}
L 4 -80 190 -80 -150 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=VDDA dir=inout}
L 4 -100 -130 -80 -130 {}
T {VDDA} -75 -136 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VSSA dir=inout}
L 4 -100 -110 -80 -110 {}
T {VSSA} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=ROT0 dir=in}
L 4 -100 -90 -80 -90 {}
T {ROT0} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=ROT1 dir=in}
L 4 -100 -70 -80 -70 {}
T {ROT1} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ROT2 dir=in}
L 4 -100 -50 -80 -50 {}
T {ROT2} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ROT3 dir=in}
L 4 -100 -30 -80 -30 {}
T {ROT3} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=PA dir=in}
L 4 -100 -10 -80 -10 {}
T {PA} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=PB dir=in}
L 4 -100 10 -80 10 {}
T {PB} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=PRE dir=in}
L 4 -100 30 -80 30 {}
T {PRE} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -132.5 102.5 -127.5 {name=RT0 dir=out}
L 4 80 -130 100 -130 {}
T {RT0} 75 -136 0 1 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=RT0B dir=out}
L 4 80 -110 100 -110 {}
T {RT0B} 75 -116 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=RT1 dir=out}
L 4 80 -90 100 -90 {}
T {RT1} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=RT1B dir=out}
L 4 80 -70 100 -70 {}
T {RT1B} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=RT2 dir=out}
L 4 80 -50 100 -50 {}
T {RT2} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=RT2B dir=out}
L 4 80 -30 100 -30 {}
T {RT2B} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=RT3 dir=out}
L 4 80 -10 100 -10 {}
T {RT3} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=RT3B dir=out}
L 4 80 10 100 10 {}
T {RT3B} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=CON dir=out}
L 4 80 30 100 30 {}
T {CON} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=CONB dir=out}
L 4 80 50 100 50 {}
T {CONB} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=RST dir=out}
L 4 80 70 100 70 {}
T {RST} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=RSTB dir=out}
L 4 80 90 100 90 {}
T {RSTB} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=PCH dir=out}
L 4 80 110 100 110 {}
T {PCH} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=PCHB dir=out}
L 4 80 130 100 130 {}
T {PCHB} 75 124 0 1 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=NAR dir=in}
L 4 -100 50 -80 50 {}
T {NAR} -75 44 0 0 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=HLD dir=out}
L 4 80 150 100 150 {}
T {HLD} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=HLDB dir=out}
L 4 80 170 100 170 {}
T {HLDB} 75 164 0 1 0.2 0.2 {}
T {@symname} -80 -180 0 0 0.3 0.3 {}
T {@name} -80 195 0 0 0.2 0.2 {}
