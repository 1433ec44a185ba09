* HAMROT rotor free decay, held and rotating, with the clock driver
.include ../../build/netlists/rotor.spice
.include ../../build/netlists/clock_driver.spice

* run selection: rot steps the rotation, clk runs PA and PB,
* hold0 holds ROT0 high, holdpb holds PB high, pre holds PRE high
.param rot=0 clk=1 hold0=1 holdpb=0 pre=0

* supplies and common mode (bias cell stand-in)
Vdda vdda 0 {vdd}
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 1k

* phase inputs from the phase generator: ideal, 50 ohm, 1 ns edges;
* each input is a clocked part plus a static part so that one netlist serves every run
Vrot0 rot0p 0 PULSE(0 {vddd*rot} 125n 1n 1n 249n 1u)
Vrot0s rot0s rot0p {vddd*hold0}
Rrot0 rot0s rot0 50
Vrot1 rot1s 0 PULSE(0 {vddd*rot} 375n 1n 1n 249n 1u)
Rrot1 rot1s rot1 50
Vrot2 rot2s 0 PULSE(0 {vddd*rot} 625n 1n 1n 249n 1u)
Rrot2 rot2s rot2 50
Vrot3 rot3s 0 PULSE({vddd*rot} 0 125n 1n 1n 749n 1u)
Rrot3 rot3s rot3 50
Vpa pas 0 PULSE(0 {vddd*clk} 125n 1n 1n 124n 250n)
Rpa pas pa 50
Vpb pbp 0 PULSE({vddd*clk} 0 125n 1n 1n 124n 250n)
Vpbs pbs pbp {vddd*holdpb}
Rpb pbs pb 50
Vpre pres 0 {vddd*pre}
Rpre pres pre 50

* device under test
Xdrv vdda 0 rot0 rot1 rot2 rot3 pa pb pre rt0 rtb0 rt1 rtb1 rt2 rtb2 rt3 rtb3 con conb rst rstb pch pchb 0 hld hldb
+ clock_driver
Xrot vdda 0 vcm x0 x1 x2 x3 h0 h1 h2 h3 rt0 rtb0 rt1 rtb1 rt2 rtb2 rt3 rtb3 con conb rst rstb pch pchb hld hldb
+ rotor

* transconductor outputs: 10 Mohm and 25 fF each, no signal current
Rx0 x0 vcm 10meg
Rx1 x1 vcm 10meg
Rx2 x2 vcm 10meg
Rx3 x3 vcm 10meg
Cx0 x0 0 25f
Cx1 x1 0 25f
Cx2 x2 0 25f
Cx3 x3 0 25f

* AC probes for the X-node capacitance, idle in the transients
Iac0 0 x0 dc 0 ac 1
Iac1 0 x1 dc 0 ac 1
Iac2 0 x2 dc 0 ac 1
Iac3 0 x3 dc 0 ac 1

* output pins, largest load allowed
Ch0 h0 0 100f
Ch1 h1 0 100f
Ch2 h2 0 100f
Ch3 h3 0 100f

* differential starting state
.ic v(h0)=0.65 v(h1)=0.6 v(h2)=0.55 v(h3)=0.6

.options reltol=1e-4 chgtol=1e-16
.save v(vdda) v(h0) v(h1) v(h2) v(h3) v(pa) v(x0) v(x1) v(x2) v(x3) v(vcm) i(vdda)
+ v(rt0) v(rt1) v(rt2) v(rt3) v(rtb0) v(rtb1) v(rtb2) v(rtb3) v(con) v(conb) v(rst) v(rstb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* X-node capacitance with every gate open, less the 25 fF stand-in
alterparam rot=0
alterparam clk=0
alterparam hold0=0
alterparam holdpb=0
reset
ac lin 1 1meg 1meg
let cx0 = imag(1/v(x0))/(2*pi*1meg)*1e15 - 25
let cx1 = imag(1/v(x1))/(2*pi*1meg)*1e15 - 25
let cx2 = imag(1/v(x2))/(2*pi*1meg)*1e15 - 25
let cx3 = imag(1/v(x3))/(2*pi*1meg)*1e15 - 25
let cx_node = max(max(cx0, cx1), max(cx2, cx3)) + 25
echo "cx0_ff = $&cx0"
echo "cx1_ff = $&cx1"
echo "cx2_ff = $&cx2"
echo "cx3_ff = $&cx3"
echo "cx_node_max_ff = $&cx_node"

* held: state 0 throughout
alterparam clk=1
alterparam hold0=1
reset
tran 0.2n 5.2u
let pa = v(pa)
wrdata decay_held.txt v(h0) v(h1) v(h2) v(h3) pa

* rotating
alterparam rot=1
alterparam hold0=0
reset
tran 0.2n 5.2u
let pa = v(pa)
wrdata decay_rot.txt v(h0) v(h1) v(h2) v(h3) pa

* driver timing over the second rotation, 50% crossings
let half = 0.5*v(vdda)[0]
let gap = vector(4)
let conlag = vector(4)
let phasegap = vector(8)
let skew = vector(24)
foreach j 0 1 2 3
  let previous = $j - 1
  if previous < 0
    let previous = 3
  end
  set old = "$&previous"
  let start = 1115e-9 + 250e-9*$j
  let middle = start + 125e-9

  * PB to PA: the old state goes, the new one comes, RST ends and CON starts
  meas tran off$j when v(rt$old)=$&half fall=1 td=$&start > /dev/null
  meas tran offb$j when v(rtb$old)=$&half rise=1 td=$&start > /dev/null
  meas tran on$j when v(rt$j)=$&half rise=1 td=$&start > /dev/null
  meas tran onb$j when v(rtb$j)=$&half fall=1 td=$&start > /dev/null
  meas tran rstf$j when v(rst)=$&half fall=1 td=$&start > /dev/null
  meas tran rstbf$j when v(rstb)=$&half rise=1 td=$&start > /dev/null
  meas tran conr$j when v(con)=$&half rise=1 td=$&start > /dev/null
  meas tran conbr$j when v(conb)=$&half fall=1 td=$&start > /dev/null

  * PA to PB
  meas tran conf$j when v(con)=$&half fall=1 td=$&middle > /dev/null
  meas tran conbf$j when v(conb)=$&half rise=1 td=$&middle > /dev/null
  meas tran rstr$j when v(rst)=$&half rise=1 td=$&middle > /dev/null
  meas tran rstbr$j when v(rstb)=$&half fall=1 td=$&middle > /dev/null

  let gap[$j] = on$j - off$j
  let conlag[$j] = conr$j - on$j
  let phasegap[2*$j] = conr$j - rstf$j
  let phasegap[2*$j + 1] = rstr$j - conf$j
  let skew[6*$j] = abs(on$j - onb$j)
  let skew[6*$j + 1] = abs(off$j - offb$j)
  let skew[6*$j + 2] = abs(conr$j - conbr$j)
  let skew[6*$j + 3] = abs(conf$j - conbf$j)
  let skew[6*$j + 4] = abs(rstr$j - rstbr$j)
  let skew[6*$j + 5] = abs(rstf$j - rstbf$j)
end
let bbm_min = vecmin(gap)*1e9
let bbm_max = vecmax(gap)*1e9
let con_after_rt = vecmin(conlag)*1e9
let phase_gap = vecmin(phasegap)*1e9
let edge_skew = vecmax(skew)*1e9
echo "bbm_gap_min_ns = $&bbm_min"
echo "bbm_gap_max_ns = $&bbm_max"
echo "con_after_rt_min_ns = $&con_after_rt"
echo "phase_gap_min_ns = $&phase_gap"
echo "edge_skew_max_ns = $&edge_skew"

* gate drive power over one rotation
meas tran idrive avg i(vdda) from=1125n to=2125n > /dev/null
let drive_power = -idrive*v(vdda)[0]*1e6
echo "drive_power_uw = $&drive_power"

* leakage, inputs static: precharge state, then every input low
alterparam rot=0
alterparam clk=0
alterparam hold0=1
alterparam holdpb=1
alterparam pre=1
reset
tran 1n 1u
meas tran ileak1 avg i(vdda) from=0.5u to=1u > /dev/null
let leak1 = -ileak1*1e9
set leak1 = "$&leak1"
alterparam hold0=0
alterparam holdpb=0
alterparam pre=0
reset
tran 1n 1u
meas tran ileak2 avg i(vdda) from=0.5u to=1u > /dev/null
let leakage = max($leak1, -ileak2*1e9)
echo "leakage_na = $&leakage"

.endc
.end
