* HAMROT rotor switches, on-resistance and C_R share over VCM +- 100 mV
.include ../../build/netlists/rotor.spice
.include ../../build/netlists/clock_driver.spice
.include ../../build/netlists/bias.spice

* history levels around VCM: pattern p puts level (m + p) mod 4 on H_m
.param vcmlevel=0.6
.func level(i) {vcmlevel + (i==0 ? -0.1 : i==1 ? -0.05 : i==2 ? 0.05 : 0.1)}
.func wrap(i) {i>3 ? i-4 : i}

* run selection: rotation state in PA, level pattern, precharge run
.param state=0 pattern=0 pre=0
.param prev={pre==1 ? 0 : state==0 ? 3 : state-1}

Vdda vdda 0 {vdd}

* on-resistance: a static copy with the rotator X0-H0, the connect and reset
* gates of CR0 and the precharge gates closed, X0 and H1 1 mV above the rest
Vsweep sw 0 {vcmlevel}
Vdx0 x0s sw 1m
Vdx1 x1s sw 1m
Vdh1 h1s sw 1m
Vh0 h0s sw 0
Xstatic vdda 0 sw x0s x1s sw sw h0s h1s sw sw vdda 0 0 vdda 0 vdda 0 vdda vdda 0 vdda 0 vdda 0 0 vdda
+ rotor

* common mode from the bias cell, enabled throughout
Ven ens 0 {vdd}
Ren ens en 50
Xbias vdda 0 en vbp vbn vcm vcm vcmi vcmi vmon bias

* phase inputs: ideal, 50 ohm, 1 ns edges; one PB, then PA in the chosen state, then PB
Vrot0 rot0s 0 PWL(0 {vddd*(prev==0)} 125n {vddd*(prev==0)} 126n {vddd*(state==0)})
Vrot1 rot1s 0 PWL(0 {vddd*(prev==1)} 125n {vddd*(prev==1)} 126n {vddd*(state==1)})
Vrot2 rot2s 0 PWL(0 {vddd*(prev==2)} 125n {vddd*(prev==2)} 126n {vddd*(state==2)})
Vrot3 rot3s 0 PWL(0 {vddd*(prev==3)} 125n {vddd*(prev==3)} 126n {vddd*(state==3)})
Vpa pas 0 PULSE(0 {vddd*(1-pre)} 125n 1n 1n 124n 250n)
Vpb pbs 0 PULSE({vddd} {vddd*pre} 125n 1n 1n 124n 250n)
Vpre pres 0 PWL(0 0 10n 0 11n {vddd*pre})
Rrot0 rot0s rot0 50
Rrot1 rot1s rot1 50
Rrot2 rot2s rot2 50
Rrot3 rot3s rot3 50
Rpa pas pa 50
Rpb pbs pb 50
Rpre pres pre 50

Xdrv vdda 0 rot0 rot1 rot2 rot3 pa pb pre rt0 rtb0 rt1 rtb1 rt2 rtb2 rt3 rtb3 con conb rst rstb pch pchb 0 hld hldb
+ clock_driver
Xrot vdda 0 vcm x0 x1 x2 x3 h0 h1 h2 h3 rt0 rtb0 rt1 rtb1 rt2 rtb2 rt3 rtb3 con conb rst rstb pch pchb hld hldb
+ rotor

* transconductor outputs and output pins
Rx0 x0 vcm 10meg
Rx1 x1 vcm 10meg
Rx2 x2 vcm 10meg
Rx3 x3 vcm 10meg
Cx0 x0 0 25f
Cx1 x1 0 25f
Cx2 x2 0 25f
Cx3 x3 0 25f
Ch0 h0 0 100f
Ch1 h1 0 100f
Ch2 h2 0 100f
Ch3 h3 0 100f

.ic v(h0)={level(wrap(0+pattern))} v(h1)={level(wrap(1+pattern))}
+ v(h2)={level(wrap(2+pattern))} v(h3)={level(wrap(3+pattern))}

.options reltol=1e-4 chgtol=1e-16
.save v(vdda) v(vcm) v(con) v(rst) v(h0) v(h1) v(h2) v(h3)
+ v(xrot.cr0) v(xrot.cr1) v(xrot.cr2) v(xrot.cr3)
+ v(sw) v(x0s) v(h0s) v(xstatic.cr0) i(vdx0) i(vh0) i(vdh1)

.control
set num_threads=1

* VCM of the bias cell at this corner sets the range
op
let vcm_op = v(vcm)
let low = vcm_op - 0.1
let high = vcm_op + 0.1
echo "vcm_v = $&vcm_op"
alterparam vcmlevel=$&vcm_op
reset

* on-resistance of each gate type
dc vsweep $&low $&high 0.005
let irot = i(vh0)
let icon = -i(vdx0) - i(vh0)
let ron_rot = (v(x0s) - v(h0s))/irot
let ron_con = (v(x0s) - v(xstatic.cr0))/icon
let ron_rst = (v(xstatic.cr0) - v(sw))/icon
let ron_pch = 1m/(-i(vdh1))
let ron_rot_max = vecmax(ron_rot)
let ron_con_max = vecmax(ron_con)
let ron_rst_max = vecmax(ron_rst)
let ron_pch_max = vecmax(ron_pch)
echo "ron_rot_max_ohm = $&ron_rot_max"
echo "ron_con_max_ohm = $&ron_con_max"
echo "ron_rst_max_ohm = $&ron_rst_max"
echo "ron_pch_max_ohm = $&ron_pch_max"

* share at the end of PA and reset at the end of PB, every state and level
set share_worst = 0
set reset_worst = 0
foreach st 0 1 2 3
  foreach pt 0 1 2 3
    alterparam state=$st
    alterparam pattern=$pt
    alterparam pre=0
    reset
    tran 0.2n 374n
    let half = 0.5*v(vdda)[0]
    meas tran tcon when v(con)=$&half rise=1 td=125n > /dev/null
    meas tran trst when v(rst)=$&half rise=1 td=250n > /dev/null
    let h_start = vector(4)
    let h_end = vector(4)
    let cr_start = vector(4)
    let cr_end = vector(4)
    let cr_reset = vector(4)
    let cr_done = vector(4)
    meas tran vcm_reset find v(vcm) at=$&trst > /dev/null
    meas tran vcm_done find v(vcm) at=374n > /dev/null
    let k = 0
    foreach node 0 1 2 3
      * a measure that fails leaves a huge error
      let hs = 1
      let he = 1e9
      let cs = 0
      let ce = 0
      let cr = 1
      let cd = 1e9
      meas tran hs find v(h$node) at=$&tcon > /dev/null
      meas tran he find v(h$node) at=249n > /dev/null
      meas tran cs find v(xrot.cr$node) at=$&tcon > /dev/null
      meas tran ce find v(xrot.cr$node) at=249n > /dev/null
      meas tran cr find v(xrot.cr$node) at=$&trst > /dev/null
      meas tran cd find v(xrot.cr$node) at=374n > /dev/null
      let h_start[k] = hs
      let h_end[k] = he
      let cr_start[k] = cs
      let cr_end[k] = ce
      let cr_reset[k] = cr - vcm_reset
      let cr_done[k] = cd - vcm_done
      let k = k + 1
    end

    * CR_k shares with H_((k - state) mod 4)
    let worst = $share_worst
    let k = 0
    while k < 4
      let m = k - $st
      if m < 0
        let m = m + 4
      end
      let error = abs((cr_end[k] - h_end[m])/(h_start[m] - cr_start[k]))
      let worst = max(worst, error)
      let k = k + 1
    end
    set share_worst = "$&worst"
    let worst = max($reset_worst, vecmax(abs(cr_done/cr_reset)))
    set reset_worst = "$&worst"
  end
end
let share_error = $share_worst*100
let reset_error = $reset_worst*100
echo "share_error_max_pct = $&share_error"
echo "reset_error_max_pct = $&reset_error"

* precharge: every H from its level to VCM within 1 us of PRE
alterparam state=0
alterparam pattern=0
alterparam pre=1
reset
tran 1n 1011n
meas tran vcm_start find v(vcm) at=10n > /dev/null
meas tran vcm_done find v(vcm) at=1011n > /dev/null
let worst = 0
foreach node 0 1 2 3
  let hs = 1
  let hd = 1e9
  meas tran hs find v(h$node) at=10n > /dev/null
  meas tran hd find v(h$node) at=1011n > /dev/null
  let worst = max(worst, abs((hd - vcm_done)/(hs - vcm_start)))
end
let precharge_error = worst*100
echo "precharge_error_max_pct = $&precharge_error"
.endc
.end
