v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -180 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=VDDA dir=inout}
L 4 -100 -160 -80 -160 {}
T {VDDA} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VSSA dir=inout}
L 4 -100 -140 -80 -140 {}
T {VSSA} -75 -146 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VCM dir=inout}
L 4 -100 -120 -80 -120 {}
T {VCM} -75 -126 0 0 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=X0 dir=inout}
L 4 80 -160 100 -160 {}
T {X0} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=X1 dir=inout}
L 4 80 -140 100 -140 {}
T {X1} 75 -146 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=X2 dir=inout}
L 4 80 -120 100 -120 {}
T {X2} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=X3 dir=inout}
L 4 80 -100 100 -100 {}
T {X3} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=H0 dir=inout}
L 4 80 -80 100 -80 {}
T {H0} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=H1 dir=inout}
L 4 80 -60 100 -60 {}
T {H1} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=H2 dir=inout}
L 4 80 -40 100 -40 {}
T {H2} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=H3 dir=inout}
L 4 80 -20 100 -20 {}
T {H3} 75 -26 0 1 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=RT0 dir=in}
L 4 -100 -100 -80 -100 {}
T {RT0} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=RT0B dir=in}
L 4 -100 -80 -80 -80 {}
T {RT0B} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RT1 dir=in}
L 4 -100 -60 -80 -60 {}
T {RT1} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RT1B dir=in}
L 4 -100 -40 -80 -40 {}
T {RT1B} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RT2 dir=in}
L 4 -100 -20 -80 -20 {}
T {RT2} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RT2B dir=in}
L 4 -100 0 -80 0 {}
T {RT2B} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=RT3 dir=in}
L 4 -100 20 -80 20 {}
T {RT3} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RT3B dir=in}
L 4 -100 40 -80 40 {}
T {RT3B} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CON dir=in}
L 4 -100 60 -80 60 {}
T {CON} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=CONB dir=in}
L 4 -100 80 -80 80 {}
T {CONB} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=RST dir=in}
L 4 -100 100 -80 100 {}
T {RST} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=RSTB dir=in}
L 4 -100 120 -80 120 {}
T {RSTB} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=PCH dir=in}
L 4 -100 140 -80 140 {}
T {PCH} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=PCHB dir=in}
L 4 -100 160 -80 160 {}
T {PCHB} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=HLD dir=in}
L 4 -100 180 -80 180 {}
T {HLD} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=HLDB dir=in}
L 4 -100 200 -80 200 {}
T {HLDB} -75 194 0 0 0.2 0.2 {}
T {@symname} -80 -210 0 0 0.3 0.3 {}
T {@name} -80 225 0 0 0.2 0.2 {}
