# HAMROT

HAMROT is a charge-domain complex band-pass channel filter for the low-IF receiver of a sub-GHz
wireless microcontroller, on SKY130. It takes the mixer's differential I and Q outputs at a 1 MHz IF,
passes the +1 MHz channel 200 kHz wide, or 134 kHz wide with NARROW high, and rejects the image at
-1 MHz. Its centre is set by the clock (f_clk/8) and its bandwidth by a capacitor ratio, so nothing
is trimmed, and it is awake in under 10 us in either bandwidth.

It works by charge rotation. Two inverter transconductors give four quadrature currents. A rotor of
transmission gates steers each current into one of four history capacitors C_H and steps one place
every update (250 ns at an 8 MHz clock), so the +1 MHz channel lands at DC. A rotating capacitor
C_R travels with each current, shares the history charge in phase PA and is reset to VCM in phase
PB, so every history capacitor keeps alpha1 = C_H/(C_H+C_R) of its charge per update. The result is
a first-order complex IIR whose pole alpha1 exp(j pi/2) sits at +f_clk/8.

Each C_R is three MIM units, and NARROW holds one of them at VCM, out of the rotation. C_R is then
two units against the 18 of C_H, alpha1 = 0.9, and the ideal bandwidth 134 kHz, with an image of
25.6 dB and 3.3 dB more gain. The phase generator changes the mode only at the end of an update,
when every C_R has just been reset to VCM, so the held unit joins and leaves without a step.

## Block diagram

```
                    VCMI (mixer common mode)
                      ^
 INIP,ININ ---+------>|---------+   X0 I+, X2 I-   +------------------------+
              |  +----------+   +----------------->|  rotor                 |---> OUTIP  (H0)
              |  | gm_cell I|--------------------->|  16 rotator gates      |---> OUTQP  (H1)
 INQP,INQN ---+  +----------+   X1 Q+, X3 Q-       |  4 C_R (3 units)       |---> OUTIN  (H2)
              |  +----------+--------------------->|  4 C_H (18 units)      |---> OUTQN  (H3)
              +->| gm_cell Q|                      |  reset, join, hold,    |      |
                 |          |                      |  precharge             |      |
                 +----------+                      +------------------------+      v
                    ^ VBP  ^ VCTRL                  ^ RT0..3, CON, RST, HLD, PCH  +---------+
              +------+  +------+                   +--------------+              | testbuf |--> TOUTP, TOUTN
  EN -------->| bias |  | cmfb |                   | clock_driver |              +---------+
              +------+  +------+                   +--------------+                   ^ TBEN, SEL0..3
                 | VCM, VMON                        ^ ROT0..3, PA, PB, PRE, NAR       |
                                                   +-----------------------------------+
  CLK, EN, TEST, NARROW, TBUF, TSEL1:0 ----------->| phasegen (sky130_fd_sc_hd logic)  |
                                                   +-----------------------------------+
```

## Results

Every row below is from the clean-clone CI run (`env HOME= bash .ci/run`, which runs `make test`) of
commit d3786d7, at the three locked corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, passives high) and
ff (1.98 V, 85 C, passives low). The commits after it change documents, plots and records only. Both
configurations (`signoff/hamrot.toml` and `signoff/rotor.toml`) ended SIGNOFF PASS. The view of each
figure is in the last column. "extracted rotor" means the rotor as drawn in Magic and extracted with
its wiring capacitance, with every other analog block from its xschem schematic (junction areas on
every device, estimated wire loads between blocks). The sign-off tool's table (`spec/values.csv`)
labels the rows of the plain decks and of the model bench "schematic" and those of the logic and
flow commands "configured". Its notes list the cells simulated from their SPICE netlists, and the
rotor is not among them. The phase generator runs as its synthesised gate-level netlist in XSPICE
gates in the filter, wakeup, testmode and model records, with the same typical delays at every
corner, and as sky130_fd_sc_hd transistors with each corner's models in the filter_cells, power and
powerdown records. The filter, wakeup and testmode records run both bandwidths, and the rows that
start with "narrow" are those of NARROW high.

| row | limit | tt | ss | ff | bench | view |
|---|---|---|---|---|---|---|
| selectivity (main function) | at least 0 dB | 14.27 | 14.32 | 14.17 | filter | extracted rotor |
| centre frequency, MHz | 0.95 to 1.05 | 0.9928 | 0.9932 | 0.9920 | filter | extracted rotor |
| -3 dB bandwidth, kHz | 170 to 230 | 208.2 | 207.1 | 210.6 | filter | extracted rotor |
| centre gain, dB | at least 12 | 17.44 | 15.40 | 19.51 | filter | extracted rotor |
| image rejection at -1.00 MHz, dB | at least 18 | 21.96 | 22.01 | 21.86 | filter | extracted rotor |
| image rejection, 10 mismatch samples, dB | at least 18 | 21.95 worst |  |  | filter | extracted rotor |
| gain within 1 dB after EN, us | at most 10 | 5.69 | 5.69 | 5.69 | wakeup | extracted rotor |
| common mode within 10 mV after EN, us | at most 10 | 1.50 | 1.12 | 1.12 | wakeup | extracted rotor |
| active power, buffer off, mW | at most 0.8 (tt) | 0.185 |  |  | power | extracted rotor, logic as transistors |
| power-down current, clock stopped, uA | at most 1 (ff, 85 C) |  |  | 0.049 | powerdown | extracted rotor, logic as transistors |
| test-mode prediction error, dB | -1 to 1 | 0.267 | 0.266 | 0.308 | testmode | extracted rotor |
| smallest loop phase margin, deg | at least 45 | 77.1 | 78.0 | 75.8 | loops | schematic, the extracted rotor as the VCM loop's load |
| bias start-up (EN step, 100 us and 100 ms ramps), us | at most 10 | 1.12 | 1.42 | 0.85 | startup | schematic (bias, cmfb, gm_cell) |
| input noise, estimate (stretch), uV | at most 20 | 13.0 | 11.6 | 13.9 | noise | schematic, rotor extracted for C_H and C_R |
| model centre gain minus transistors, dB | -0.5 to 0.5 | +0.036 | +0.036 | +0.039 | model | model against extracted rotor |
| attenuation at +1.6 MHz (stretch), dB | at least 14 | 16.62 | 16.69 | 16.54 | model | model |
| phase generator bench failures | 0 | 0 |  |  | logic | RTL and gate-level netlist around the model |
| outputs unknown after reset | 0 | 0 |  |  | logic | gate-level netlist, kit cell models |
| setup slack, slow and fast, 5% derate, ns | at least 0 | 71.83 |  |  | flow | routed phase generator |
| hold slack, slow and fast, 5% derate, ns | at least 0 | 0.110 |  |  | flow | routed phase generator |
| routing and design-rule violations | 0 | 0 |  |  | flow | routed phase generator |
| *project rows* | | | | | | |
| narrow: selectivity | at least 0 dB | 17.26 | 17.36 | 17.09 | filter | extracted rotor |
| narrow: centre frequency, MHz | 0.95 to 1.05 | 0.9939 | 0.9944 | 0.9931 | filter | extracted rotor |
| narrow: -3 dB bandwidth, kHz | 114 to 154 | 146.2 | 144.4 | 149.0 | filter | extracted rotor |
| narrow: centre gain, dB | at least 12 | 20.49 | 18.52 | 22.49 | filter | extracted rotor |
| narrow: image rejection at -1.00 MHz, dB | at least 18 | 24.92 | 25.04 | 24.75 | filter | extracted rotor |
| narrow: image rejection, 10 mismatch samples, dB | at least 18 | 24.91 worst |  |  | filter | extracted rotor |
| narrow: gain within 1 dB after EN, us | at most 10 | 7.19 | 7.19 | 6.94 | wakeup | extracted rotor |
| narrow: common mode within 10 mV after EN, us | at most 10 | 1.50 | 1.12 | 1.12 | wakeup | extracted rotor |
| narrow: test-mode prediction error, dB | -1 to 1 | 0.474 | 0.437 | 0.542 | testmode | extracted rotor |
| narrow: model centre gain minus transistors, dB | -0.5 to 0.5 | +0.024 | +0.025 | +0.027 | model | model against extracted rotor |
| gain within 1 dB of the narrow mode after NARROW rises, us | at most 10 | 2.69 | 2.69 | 2.69 | wakeup | extracted rotor |
| gain within 1 dB of the wide mode after NARROW falls, us | at most 10 | 2.44 | 2.44 | 2.44 | wakeup | extracted rotor |
| mode changes and narrow wake-up settled: drift of the final window, mV | at most 2 | 0.0105 | 0.0035 | 0.0181 | wakeup | extracted rotor |
| rotation pattern at the output's Nyquist frequency, uV | at most 10 | 5.0 | 4.4 | 6.6 | filter | extracted rotor |
| the same, narrow, uV | at most 10 | 3.5 | 3.4 | 4.4 | filter | extracted rotor |
| image mirror at +1.1 MHz, dB | at least 18 | 68.2 | 63.4 | 69.2 | filter | extracted rotor |
| wake-up record settled: drift of the final window, mV | at most 2 | 0.0012 | 0.00003 | 0.0011 | wakeup | extracted rotor |
| lowest node from EN rising, against VSSA, mV | at least -50 | -9.0 | -6.9 | -10.0 | wakeup | extracted rotor |
| highest node from EN rising, against VDDA, mV | at most 50 | +6.2 | +7.8 | +5.6 | wakeup | extracted rotor |
| VCMI within 10 mV before PRE is released, by, us | at least 0 | 1.06 | 0.60 | 1.33 | wakeup | extracted rotor |
| power-down current at every corner, uA | at most 1 | 0.0036 | 0.0206 | 0.0488 | powerdown | extracted rotor, logic as transistors |
| lowest of VCMI and the inputs after EN falls, mV | at least -50 | 685 | 653 | 694 | powerdown | extracted rotor, logic as transistors |
| lowest node after EN falls, mV | at least -50 | 0.001 | 0.007 | 0.011 | powerdown | extracted rotor, logic as transistors |
| highest node after EN falls, against VDDA, mV | at most 50 | +3.4 | +4.3 | +1.1 | powerdown | extracted rotor, logic as transistors |
| PMOS tail VDS - VDSAT, inputs at VCMI +- 30 mV, mV | at least 50 | 441 | 106 | 737 | headroom | schematic |
| NMOS tail VDS - VDSAT, inputs at VCMI +- 30 mV, mV | at least 50 | 87.6 | 66.8 | 106.5 | headroom | schematic |
| model centre gain minus transistors, dB | -0.1 to 0.1 | +0.036 | +0.036 | +0.039 | model | model against extracted rotor |
| model as shipped (no parameter file), centre gain minus transistors, dB | -0.5 to 0.5 (tt) | +0.036 |  |  | model | model against extracted rotor |
| narrow: model as shipped, centre gain minus transistors, dB | -0.5 to 0.5 (tt) | +0.024 |  |  | model | model against extracted rotor |
| routed phase generator: bench and reset-test failures | 0 | 0 |  |  | flow | routed netlist, kit cell models |
| routed phase generator: outputs unknown after reset | 0 | 0 |  |  | flow | routed netlist, kit cell models |
| routed phase generator: points not proven equal | 0 | 0 |  |  | flow | routed netlist against the synthesised one |
| centre gain with the logic as transistors, dB | at least 12 | 17.42 | 15.40 | 19.50 | filter_cells | extracted rotor, logic as transistors |
| rotation not one-hot, phase ends | at most 0 | 0 | 0 | 0 | filter_cells | extracted rotor, logic as transistors |
| PA and PB not complementary, phase ends | at most 0 | 0 | 0 | 0 | filter_cells | extracted rotor, logic as transistors |
| NAR wrong before or after NARROW rises, or off an update boundary | at most 0 | 0 | 0 | 0 | filter_cells | extracted rotor, logic as transistors |

The logic and flow rows run once, with no corner; the flow times its own slow and fast Liberty
corners. The mismatch rows run ten fixed-seed samples at tt. The rows under the line are the
project's own, from the reviews (`doc/design_review.rst`) and the second bandwidth. The narrow rows
hold the same limits as the wide ones where the specification gives one, and the bandwidth is held
to 134 kHz within 15%.

With NARROW high the centre gain is 3.0 to 3.1 dB above the wide mode's (ideally 3.3 dB), the band
146 kHz against the ideal 134 kHz and the image 24.9 dB against 25.6 dB. The transconductor output
node carries a little charge from one history capacitor to the next at every update, which lowers
the effective pole from 0.9 to 0.892, as it lowers the wide one from 0.857 to 0.850.

## Power-down, wake-up and headroom

Every node of the transconductors, their CMFB replica, the bias and VCMI has a defined state while
EN is low. EN holds SP (the input PMOS pair's source and well) and the replica's PMOS source at VDDA,
SN and the replica's NMOS source at VSSA, VCTRL at VSSA, VBP at VDDA, and the VCM follower's gate,
both references and the VCMI buffer's tail and mirror at VSSA. A weak pull-up (0.42/4 um) parks VCMI
at VDDA. The mixer's outputs ride on VCMI, so the four inputs sit at VDDA too, every input PMOS has
its gate at its source and is off, and the NMOS inputs hold X at VSSA through SN. The phase
generator's reset state joins X, H and C_R to VCM, which is at VSSA. Nothing carries current: the
power-down record reads 0.0036, 0.021 and 0.049 uA 10 us after EN falls at tt, ss and ff.

VCMI parks at VDDA rather than VSSA. With VCMI at VSSA and SP at VDDA, the input PMOS would be fully
on while rotation state 0 and precharge join X to VCM, so current would flow from SP to VSSA. With SP
at VSSA instead, the 3 uA tail must lift SP by 1.2 V through about 10 pF of pair gate at enable,
which takes 4 us. The pull-up is weak on purpose: a fast rise of VCMI would kick SP above VDDA
through the same gate capacitance. At ss VCMI takes about 10 us to reach VDDA, and the supply
current falls below 1 uA within 2 us of EN falling at ss.

VCMI is driven by a unity-gain buffer in the bias cell, a 13 uA lvt PMOS pair whose dominant pole is
the 25 pF of mixer inputs behind their 1 kOhm (phase margin 89 degrees at every corner, loops bench).
Its reference VCMR is the replica of the NMOS input stack that sets the NMOS tail's headroom, with
1 pF against the VBP step at enable. While PRE is high the CMFB's replica output is held at VCM, so
the error amplifier is balanced and the NMOS tails start at their final current. Its diodes are sized
so that balance gives the replica's NMOS tail exactly the replica's PMOS current, and VCTRL does not
move when PRE is released. From EN rising (wakeup bench, same CI run):

| figure | tt | ss | ff |
|---|---|---|---|
| VCMI within 10 mV of its final value, us | 1.13 | 1.59 | 0.86 |
| PRE released, us | 2.19 | 2.19 | 2.19 |
| VCMI final, V | 0.685 | 0.687 | 0.694 |
| VCMI's lowest value, from VDDA on its way down, V | 0.646 | 0.672 | 0.648 |
| output common mode within 10 mV, us | 1.50 | 1.12 | 1.12 |
| gain within 1 dB, us (limit 10) | 5.69 | 5.69 | 5.69 |
| gain within 1 dB, NARROW high, us (limit 10) | 7.19 | 7.19 | 6.94 |
| gain within 1 dB of the new mode after NARROW rises, us (limit 10) | 2.69 | 2.69 | 2.69 |
| gain within 1 dB of the new mode after NARROW falls, us (limit 10) | 2.44 | 2.44 | 2.44 |
| bias current within 5%, us (startup bench) | 1.12 | 1.42 | 0.85 |

After a full power-down (EN low for at least 10 us, so that VCMI is back at VDDA), VCMI starts at
VDDA and falls to its final value. It undershoots by at most 46 mV (ff) and never leaves the rails.
After a shorter EN-low spell VCMI undershoots by far more than 46 mV at the next enable, so that
case fails these figures, and the mixer must tolerate that dip. PRE keeps its 16 clocks after the two-flop synchroniser, and the gain is within
1 dB 4.3 us before the specification's 10 us at every corner, 2.8 us before it in narrow mode. The lowest and highest nodes come
from every node of both transconductors (SP, SN, the NMOS stacks' middle nodes, X0 to X3), the
CMFB replica's nodes, VCMI and the four inputs, on the simulator's own time steps.

The NMOS inputs are 12/4 under 48/1 (three times the first circuit's width), with the VCMI replica
and the CMFB replica scaled alike, and the NMOS tail is 40/4 (the same area as the first circuit's
20/8, four times its W/L). That lowers the NMOS input's V_GS by about 40 mV, and VCMI with it, which
the PMOS tail gains, and lowers the NMOS tail's VDSAT by 40 to 50 mV. The headroom bench (operating
points of both transconductors with 1 kOhm inputs) gives both tails at least 66.8 mV beyond
saturation with the inputs 30 mV either side of VCMI at every locked corner, and its sweep finds
that both keep 50 mV from VCMI - 49.8 mV to VCMI + 87.0 mV at ss (VCMI - 74 mV to + 424 mV at tt,
VCMI - 97 mV to + 721 mV at ff; headroom bench of the CI run quoted under Results).

## Drawn rotor

![rotor layout](doc/rotor_layout.png)

The rotor is drawn by `layout/rotor.py`, which places and wires the kit's own Magic device
generators (`make layout` writes `build/layout/rotor.gds`; `make layout-png` redraws the picture).
It is 332.7 x 151.0 um. The 84 MIM units sit in a 19 x 8 array inside a ring of dummies. The C_H
units and the eight fixed C_R units (two for each C_R) are point-mirror pairs about the array's
centre, so in narrow mode all eight capacitors share one centroid. The four switched units, one for
each C_R, take the corners of the C_R block. In wide mode each C_R's centroid therefore lies a third
of the way towards its switched unit, 13.75 um up or down and 5.84 um aside, and the mismatch runs
of both modes cover that residual. The 16 rotator and 4 precharge gates sit in a strip under the
array beside the X pins. The connect, reset, join and hold gates of the four C_R sit in a hub in the
middle of the array, in four columns mirrored about its centre, with the I pair on one side and the
Q pair on the other. Every fixed C_R unit borders the hub, each C_R leaves it once to each side, and
the control lines that switch run down its middle, so each C_R crosses each of them once. Metal 4
walls on VSSA stand between the hub and the units beside it. The X lines run up the centre column,
over dummies, to reach the hub.

`signoff run signoff/rotor.toml` checks it alone: Magic's and KLayout's DRC, netgen LVS, the
wiring of every X and C_R net in both modes, and the bandwidth of its free decay in both modes while
it rotates with its clock driver and transconductors. In wide mode a C_R is its CR net and its CRN
net joined by the join gate, and the wiring of both counts.

| net | extracted wiring, fF | budget, fF |
|---|---|---|
| X0, X1, X2, X3 | 20.3, 19.1, 19.1, 17.7 | 40 |
| C_R wide: CR0, CR1, CR2, CR3 with their CRN (top plates, besides the MIM) | 34.4, 34.4, 35.8, 35.4 (spread 1.5) | 40 |
| C_R narrow: CR0, CR1, CR2, CR3 alone | 23.5, 23.7, 24.2, 24.1 (spread 0.7) | 40 |
| H0, H1, H2, H3 | 240, 233, 231, 233 | none; it only narrows the band |

| rotor row | limit | tt | ss | ff | view |
|---|---|---|---|---|---|
| bandwidth of the drawn rotor's free decay, kHz | 170 to 230 | 207.9 | 206.4 | 210.4 | extracted rotor |
| the same with NAR high (narrow), kHz | 114 to 154 | 146.3 | 144.6 | 148.9 | extracted rotor |

These come from the rotor configuration in the CI run quoted under Results. The narrow decay is the
same record with NAR raised after the wide one, ten updates long.

The first redraw, with the C_R routed alike, still left the fixed rotation pattern at 40.4 uV at tt
(`runs/l5_pattern_before_shields.txt`). Its extraction put the cause in the strip under the array:
the lowest H bus (H3) ran beside the rotator's RT0B bus and took 1.2 fF from it, against about
0.1 fF for H0 to H2, so H3 moved by about 0.2 mV in one rotation state of four. VSSA shields in
metal 2 and metal 3 between the H buses and the p-gate buses bring H3's coupling to 0.067 fF, within
0.016 fF of the others, and the pattern to 5.0 uV (wide) and 3.5 uV (narrow) at tt. Only the nfet
guard rings tap the substrate (VSSA), and every port is labelled on metal.

## Real-number model

`model/hamrot_model.sv` is the filter in real numbers, driven by the phase generator's own outputs
(`model/model_bench.sv` puts both in one Icarus run). Each transconductor output X_k takes a current
of g v/2 less what its output resistance leaks, and in rotation state u it joins history capacitor
H_((k-u) mod 4) through the rotator's on-resistance. Its C_R joins it through the connect gate's
on-resistance in PA and is reset in PB. With NAR high, C_R and its connect path take their narrow
values (one unit held at VCM). The switches follow ROT, PA and PB with the clock driver's
delays, so X floats in the break-before-make gaps and carries its charge to the next history
capacitor. At every 0.25 ns step each X is solved together with the nodes joined to it, by a
backward-Euler step of that small RC network, which keeps their charge. The outputs are H0 - H2 and
H1 - H3 at the end of PB.

The model bench (`python3 -m measure.model`) runs at every corner on the same cells that the other
benches use, the extracted rotor among them. Its transistor runs are the project's own decks:
`benches/noise.sp` for the transconductor and rotor nodes, `benches/rotor.sp` for the rotating decay
and the switch delays, and `benches/model_reference.sp` for the whole-circuit centre tone. Every
parameter comes from the first two. The reference tone is only compared with.

| parameter | from | tt | ss | ff |
|---|---|---|---|---|
| g of one inverter, uS | AC at 1 MHz, outputs held at VCM, magnitude with the gate-drain feedthrough | 50.89 | 45.28 | 57.63 |
| output resistance, MOhm | a second transconductor at rest, its outputs driven in opposite phase | 9.10 | 10.41 | 7.25 |
| X node, fF | that transconductor's drains in the same mode, and rotor X with its switches open | 76.8 | 77.0 | 77.2 |
| C_R node, pF | extracted rotor, connect gate on minus off | 1.541 | 1.733 | 1.360 |
| C_R node with one unit held (narrow), pF | the same with HLD high | 1.027 | 1.156 | 0.907 |
| connect path on, Ohm | the same two rotor copies, real part of the difference; wide mode reaches the third unit through the join gate | 672 | 1209 | 538 |
| connect path on, narrow, Ohm | the same with HLD high | 543 | 957 | 438 |
| rotator gate on, Ohm | extracted rotor with the state-0 gates on, H0 held at VCM | 1127 | 2166 | 875 |
| C_H, pF | extracted rotor's H node on a copy of its own, plus the 100 fF of the output pin | 9.332 | 10.487 | 8.247 |
| switch delays on, ns (rotator, connect, reset) | free decay of the extracted rotor rotating with its clock driver and transconductors, inputs at VDDD/2 to gates at VDDA/2 | 2.9, 10.3, 10.4 | 4.6, 16.4, 16.5 | 2.0, 7.5, 7.5 |

The pole of that rotating run (alpha1) is not a parameter. It checks the model, whose own free decay
must land on it, since a loss that the model leaves out shows there first:

| pole | tt | ss | ff |
|---|---|---|---|
| transistors, rotating run of the extracted rotor | 0.8497 | 0.8507 | 0.8480 |
| model, its own free decay | 0.8500 | 0.8511 | 0.8484 |
| transistors, the same with NAR high | 0.8916 | 0.8927 | 0.8898 |
| model, its own free decay, narrow | 0.8918 | 0.8930 | 0.8900 |

The reference is a whole-circuit centre tone at f_clk/8 (2 mV, 19 us) on the transistors. Its
wide gain is the mean of the end-of-PB outputs from 11 to 15 us. NARROW rises at 15 us, and the
narrow gain is the settled level of a fit with the narrow pole's transient from the second narrow
update on, so the record need not wait for the slower mode to settle. The model runs the same tone,
NARROW and windows, then the filter bench's tone plan in each mode (fitted by the filter bench's own
code). It also runs the reference tone on the model with no parameter file, as a user receives it,
whose defaults are the typical corner's parameters of the table above, rounded
(`tests/cases/model/params_tt.txt` holds the file that the bench wrote at tt, and
`tests/test_model.py` holds the defaults to it within 0.01 dB of gain). Rows model_shipped and
model_shipped_narrow hold that run to the specification's 0.5 dB at tt. The datasheet's curves, sweeps of 79 tones from -1.95 to +1.95 MHz on the model in each mode
(`model_sweep.csv`, `model_sweep_narrow.csv`), cost more CPU than the rest of the model runs
together, so `make datasheet-plots` runs them in the model bench's folder at tt with the parameters
that the bench wrote there (`python3 -m measure.model --sweep FOLDER`).

| figure | tt | ss | ff | view |
|---|---|---|---|---|
| centre gain, model, dB | 17.476 | 15.462 | 19.535 | model |
| centre gain, reference tone, dB | 17.440 | 15.426 | 19.495 | extracted rotor |
| model minus transistors, dB | +0.036 | +0.036 | +0.039 | |
| centre gain, narrow, model, dB | 20.515 | 18.551 | 22.515 | model |
| centre gain, narrow, reference tone, dB | 20.491 | 18.527 | 22.488 | extracted rotor |
| model minus transistors, narrow, dB | +0.024 | +0.025 | +0.027 | |
| model with its defaults (no parameter file) minus transistors, dB (wide, narrow) | +0.036, +0.024 | +2.051, +1.989 | -2.019, -1.972 | |
| centre, model, MHz (wide, narrow) | 0.9926, 0.9937 | 0.9932, 0.9943 | 0.9918, 0.9929 | model |
| bandwidth, model, kHz (wide, narrow) | 207.1, 145.9 | 205.5, 144.2 | 209.5, 148.5 | model |
| image at -1.00 MHz, model, dB (wide, narrow) | 21.84, 24.86 | 21.92, 24.97 | 21.72, 24.68 | model |
| attenuation at +1.6 MHz, model, dB (wide, narrow) | 16.62, 19.59 | 16.69, 19.69 | 16.54, 19.45 | model |

The tables come from the model bench of the CI run quoted under Results, whose note lists every
analog cell but the rotor, which is extracted. The filter bench of the same run gives 0.9928, 0.9932
and 0.9920 MHz, 208.2, 207.1 and 210.6 kHz and 21.96, 22.01 and 21.86 dB for the same wide figures
on the transistors, and 0.9939, 0.9945 and 0.9932 MHz, 146.3, 144.4 and 149.0 kHz and 24.92, 25.04
and 24.75 dB for the narrow ones. The model's band reads 1.1 to 1.6 kHz narrow in wide mode and 0.3
to 0.6 kHz narrow in narrow mode, as its pole sits 0.0003 to 0.0004 (wide) and 0.0002 (narrow)
above the transistors'. The wide gain error is 0.013 dB larger than on the rotor before the redraw
(+0.023 to +0.025 dB). The wide C_R now reaches its third unit through the join gate, and its
connect path reads 672 Ohm at tt against 542 Ohm then, but what moved the error was not isolated. The project holds the gain error to 0.1 dB
(model_agreement_tight), inside the specification's 0.5 dB, and the narrow one to 0.5 dB
(model_agreement_narrow).

The model's own closed form, run with ideal switches, no output resistance, no X node and no gaps,
agrees with it within 0.1 dB, and the loss from the rotator's drop agrees within 5% with C_R alpha1
(C_H R_rot - C_R R_con) / (C_H + C_R) over the input charge of an update (`tests/test_model.py`).

### Why the model read 0.2 dB high

Before these parameters the model read 0.20 to 0.23 dB above the transistors at every corner, on the
circuit before the power-down work (commit f2751c8), where the figures below were found. The
bench then drove one transconductor output alone, took the in-phase part of g, had no switch
resistance, and set C_H so that the model's decay gave the rotating run's pole. The offset came from
two misread parameters and one missing one, each found and fixed from block runs. At tt, putting
them right one after another moves the error from +0.204 dB by -0.158, -0.048 and +0.022 dB to
+0.020 dB:

- Output resistance and X node, -0.158 dB. The filter's differential state drives the two outputs
  of each transconductor in opposite phase, and in that mode the output resistance is 9.7 MOhm at
  tt, flat from 10 kHz to 2.5 MHz. One output driven alone mostly moves the tail nodes that both
  inverters share, and read 70.7 MOhm at 1 MHz, 27 MOhm at 0.6 MHz and a negative value at 1.4 MHz,
  and 27.6 fF of the transconductor's drains against 31.8 fF. In a free decay of the rotating
  extracted rotor the differential H voltage falls between switch events with 106 us in PA (C_H,
  C_R and X) and 91 us in PB (C_H and X), which is the same 9.7 MOhm. The pole fit had put the
  missing leak into C_H (9.16 pF against the 9.34 pF measured), and since the centre gain follows
  the loss per update, the model read high.
- Rotator on-resistance, -0.048 dB. While the input current flows into H, X and C_R sit above H by
  its drop across the rotator, less C_R's own drop across the connect gate, and C_R leaves at the
  end of PA with that excess. The extracted rotor and clock driver, fed by ideal transconductors
  with the real ones' differential output resistance and capacitance, took 0.49% less input charge
  per update at the same pole than an ideal switched-capacitor netlist with the same capacitances
  and switch times. 1127 Ohm in the ideal netlist's rotator and 542 Ohm in its connect gate take
  0.56%.
- g, +0.022 dB. The in-phase part (43.34 uS at tt) leaves out the gate-drain feedthrough, -3.1 uS in
  quadrature at 1 MHz, which the history capacitors integrate as well, so it had held the model
  low. The real transconductors in the same rotor run took the same input per update as ideal ones
  of the magnitude (43.45 uS) within 0.02%, once the 0.19% is allowed for that the ideal ones lost
  by reading their input behind the mixer's 1 kOhm (the bench reads g on the mixer's side).

C_R was suspected as well, but the rotating rotor sees what the AC run reads. 1 fC injected into X0
of the bare extracted rotor during PB reads 9.370 pF on H0 and X0 (AC: 9.344 + 0.026), and its share
at the next connect gives 1.529 pF for C_R (AC: 1.530).

These diagnostic runs were ngspice runs (one thread) of copies of `benches/rotor.sp` and
`benches/noise.sp` at tt, with the corner header and cell netlist of the tt model bench run (extracted
rotor), the ideal switched-capacitor netlist on its own. They are not kept in the repository. The
bench now makes the two measurements that matter on every run, and the pole check above shows a loss
that is missing.

![frequency response](doc/frequency_response.png)

The transistor tones of the filter record at tt over the model's sweep (`make datasheet-plots`, from
the filter and model benches at tt of the CI run quoted under Results).

A planted fault swaps the C_R connect and reset drives at the rotor in the top level
(`tests/faults/rotor_drives_swapped.patch`). The block runs still see correct cells, and the model's
gain error moves to +0.69 dB at tt, so model_agreement fails, and model_agreement_tight with it
(`signoff sim` of the model bench at tt on a patched copy of the repository).

## Phase generator: bench and flow

The logic bench (`benches/logic/bench_phasegen.sv`) runs the phase generator, as RTL and as the
synthesised gate-level netlist with the kit's cell models, around the filter model in Icarus. It
computes its own expectations from the model's parameters and the closed form, and checks that the
+1 MHz tone passes with the model's gain and the -1 MHz image is rejected by its ratio (within
1 dB), that PRE is released exactly 16 clocks after the synchronised EN, that EN falling with no
clock clears PRE, PA, PB and the rotation at once, that every one of the 16 rotation values and
PA = PB recover, that test mode holds state 0 and folds the pass-band to DC, and that TBUF and TSEL
select as the pin table says. The reset test (`benches/logic/reset_phasegen.sv`) runs the
gate-level netlist through 14 orders of EN and CLK at power-up, each with TEST and TBUF low, high and
switching, and counts every output that is X or Z afterwards. The RTL cannot take that test in
Icarus for EN low from time zero, because `negedge EN` then never fires. The netlist's flops clear on
the level, as the silicon does. A planted fault reverses the rotation order
(`tests/faults/phasegen_rotation_reversed.patch`), and the bench then counts 290 failures.

The flow (`flow/orfs/`) takes rtl/phasegen.sv through the stock OpenROAD flow for sky130hd with
CORNERS = slow fast (ss_n40C_1v60 and ff_100C_1v95), a 5% derate in the SDC, a 0.1 ns hold margin and
a fixed seed, on a 50 x 50 um die (72 cells). `make flow` runs it by hand into build/flow. Setup
slack is 71.83 ns (slow corner) and hold slack 0.110 ns (fast corner), with no route DRC, antenna or
final-report violation. The worst setup path runs from EN to SEL2 through the test-buffer select,
from input to output with no register on the way, and the flow's reports give no slack for the
paths between registers. The flow's `make lvs` fails as installed and is left out.

### Routed netlist

The flow synthesises the RTL itself, so the netlist it routes (`6_final.v`) is not the one that
ngspice and the logic bench simulate, which comes from `flow/synth.tcl`. Once the flow has finished,
the flow bench checks the routed netlist in its own folder (`make flow-measure FLOW_OUT=...`):

| check | what runs | row | figure |
|---|---|---|---|
| equivalence | Yosys proves `6_final.v` equal to build/phasegen/phasegen.v at its outputs and registers (`flow/equiv.tcl`) | logic_routed_equivalent | routed_equiv_unproven |
| logic bench | `bench_phasegen.sv` around the filter model, on `6_final.v` as zero-delay kit cell models | logic_routed | routed_failures |
| reset test | `reset_phasegen.sv` on `6_final.v`, the same 42 power-up runs | logic_routed, logic_routed_reset | routed_failures, routed_unknown_outputs |

The flow writes `6_final.v` without power pins and without its fill and tap cells, so the kit's
models are compiled without USE_POWER_PINS, as they are for the synthesised netlist. The flow also
puts a buffer between every register and its output port, and a force on the port would leave the
register as it was. The bench therefore forces its upsets on the nets that the registers drive,
which `flow/upset_nets.py` traces back through the buffers (ROT0 is net9 in the current run, behind
the buffer output10). The proof pairs the two netlists' ports and the registers that keep their RTL
names, and an undecided point counts as unproven, so it fails the row. Against the synthesised
netlist of the planted rotation fault, 4 of the 18 points (ROT0 to ROT3) stay unproven.

The CI run quoted under Results met all six flow rows:

| figure | value |
|---|---|
| setup slack, slow and fast, ns | 71.829 |
| hold slack, slow and fast, ns | 0.110 |
| routing and design-rule violations | 0 |
| routed_failures (bench 0, reset test 0) | 0 |
| routed_unknown_outputs, over 42 power-up runs | 0 |
| routed_equiv_unproven (18 points proven) | 0 |

The setup slack read 70.142 ns and the hold slack 0.112 ns in the CI runs of bb70632 and f263a4d,
on another machine, with the same RTL and flow settings. What moved them was not isolated.

The logic bench runs the model with its defaults. On the RTL, the synthesised netlist and the routed
netlist alike it reads 17.486 dB centre gain against 18.166 dB from the closed form, and a 21.852 dB
image ratio against 21.821 dB (CI). The closed form leaves out the output resistance, the X node and
the switches' on-resistance, so the gain is held to 1 dB of it. In CI the flow bench took 85 s of
CPU.

### DRC of the routed layout

`make flow-drc` checks the GDS that `make flow` wrote and records the result in
`runs/flow_drc.txt`. Every KLayout deck runs on one thread. The platform's deck, which the flow's
own `make drc` runs, asks for four threads in its text, so it runs from a copy set to one.

| deck | rules | markers |
|---|---|---|
| platform's KLayout deck (BEOL and off-grid rules, as the flow's `make drc`) | 145 | 0 |
| kit's KLayout deck (`sky130A_mr.drc`, FEOL, BEOL and off-grid rules) | 236 | 0 |
| kit's pin check (`pin_label_purposes_overlapping_drawing.rb.drc`) | | 18 |
| Magic, drc(full) | | 0 |

The 18 markers are the 18 signal pins. The flow draws each pin's stub to the die edge on the pin
purpose alone (69/16 on met2 at the bottom edge, 70/16 on met3 at the sides), and the drawn metal
under it stops 0.34 to 0.78 um short of the edge. The kit's deck reads only drawn metal and the
platform's deck reads the pin purpose as metal, so neither flags it. Whatever connects to the phase
generator must draw its metal over these stubs.

## Corners beyond CI

`make crossed-corners` runs each block's bench, the headroom bench, the rotor bench, the filter and
testmode records and the filter record with the logic as transistors once at six crossings of the
locked corners, on the extracted rotor and in both bandwidths (ss at 85 C and 1.62 V; ff at -40 C
and 1.98 V; ff at 85 C and 1.62 V with high passives; ss at -40 C and 1.62 V with low passives; tt
at -40 C and at 85 C), and writes `runs/crossed_corners.txt`. It was run on commit 66dbf2c, whose
circuit and decks are those of the CI run quoted under Results, beside the mismatch run and the
first CI run of this circuit, so that all 8 cores were shared by up to 16 runs. There the filter
record with the logic as transistors at ff, -40 C, 1.98 V did not finish within its 40 minutes. It
was rerun beside fewer runs afterwards (2275 s of CPU), and that run is appended to the record. Every
row held at every crossing. The thinnest case is ss, -40 C, 1.62 V with low passives: both tails keep 61.6 mV (PMOS)
and 65.1 mV (NMOS) beyond saturation with the inputs 30 mV off VCMI, the band is widest (210.6 kHz,
narrow 148.4 kHz), the test-mode prediction error largest (0.34 dB, narrow 0.56 dB), the phase
margin smallest (75.0 degrees) and the rotation pattern largest (8.0 uV, narrow 5.9 uV). The lowest
centre gain is 15.34 dB (narrow 18.42 dB) at ff, 85 C, 1.62 V with high passives, and the highest
noise estimate 15.6 uV at the same crossing. The wakeup and powerdown records do not run at the
crossings.

`make mismatch` runs 30 fixed-seed samples of the filter and 10 of the testmode record at tt, both
in both bandwidths, untrimmed, and writes `runs/mismatch_tt.txt` (run on commit 66dbf2c, whose
records are those of CI). In wide mode the worst image is 21.95 dB, the worst in-channel mirror
46.4 dB below the channel, and the centre gain spreads over 0.24 dB (17.34 to 17.59 dB, sigma
0.075 dB). In narrow mode the worst image is 24.91 dB, the worst mirror 45.6 dB, and the gain
spreads over 0.24 dB (20.40 to 20.64 dB, sigma 0.074 dB). The worst test-mode prediction error is
+0.29 dB in wide mode and +0.49 dB in narrow mode.

## Pins

| pin | direction | description |
|---|---|---|
| VDDA, VSSA | supply | analog, 1.62 to 1.98 V |
| VDDD, VSSD | supply | phase generator, 1.62 to 1.98 V |
| CLK | input | 8 MHz clock; the centre is f_clk/8 |
| EN | input | enable; low powers every analog block down at once and clears the phase generator, with or without a clock |
| TEST | input | test mode: rotation held in state 0, so the pass-band folds to DC |
| NARROW | input | bandwidth: low for 200 kHz (C_R = 3 units), high for 134 kHz (C_R = 2 units); synchronised like TEST and applied at the end of an update, so it may change while the filter runs |
| TBUF, TSEL1:0 | input | test buffer on; selects the I pair (0), the Q pair (1), VCM (2) or the bias monitor (3) |
| INIP, ININ, INQP, INQN | input | mixer I and Q, about 1 kOhm source resistance. Specified common mode VCMI +- 30 mV; both transconductor tails keep 50 mV beyond saturation from VCMI - 49 mV to VCMI + 87 mV at every locked corner (headroom bench) |
| VCMI | output | the mixer's common mode, 0.685 to 0.694 V, from a unity-gain buffer: it may drive the mixer's common-mode input directly, with each mixer output returning its input charge through VCMI (about 1 kOhm each). At VDDA while EN is low; at enable after a full power-down (EN low for at least 10 us) it falls to its final value within 0.86 to 1.60 us and undershoots by at most 46 mV, at the three corners above. After a shorter EN-low spell it undershoots by far more than 46 mV at the next enable, which the mixer must tolerate |
| OUTIP, OUTQP, OUTIN, OUTQN | output | history capacitors H0 to H3: zero-IF I = OUTIP - OUTIN and Q = OUTQP - OUTQN, valid at the end of PB. At most 100 fF of continuous load. A load that is reset between samples takes its share of the history at every sample (1.1% for 100 fF against 9 pF), which lowers alpha1 and widens the band |
| TOUTP, TOUTN | output | test buffer, 10 pF load |

The outputs are valid at the end of each PB (4 MS/s). After EN rises, the phase generator holds
precharge until 16 clocks after its two-flop synchroniser, then starts the rotation. The rotation
state comes back to one-hot within three updates from any corrupted value.

## Test mode

In test mode the tester applies +5 mV and -5 mV differential on I and Q, reads TOUTP - TOUTN through
the buffer as its mean over whole updates, and takes the difference of the two readings over 10 mV as
the DC gain. The centre gain in normal mode is predicted as that DC gain plus a fixed correction of
-0.24 dB: the integration window at 1 MHz (-0.91 dB) less the ramp of a held history capacitor within
each update (+0.67 dB), both at alpha1 = 18/21. With NARROW high the correction is -0.45 dB: the
same window (-0.91 dB) less a smaller ramp (+0.46 dB) at alpha1 = 18/20. The testmode record runs
both modes, narrow first with 14 us parts for its slower pole, then wide with 10 us parts. Larger
test levels read the secant gain of the weakly inverted pair (`make review-r8`).

## Using the repository

Two commands on a fresh machine of this kind (ngspice, xschem, Magic, Netgen, KLayout, Yosys,
OpenROAD with its flow scripts under FLOW_HOME, Icarus and the SKY130 kit under PDK_ROOT are installed
there):

    make            # build every netlist and the rotor's layout from source, then run the whole filter at tt and print its table
    make test       # the measurements' own tests beside signoff run on each configuration (the logic bench and the flow among its benches)

The project needs `signoff`, the sign-off tool installed on the machine, to judge every row. Its last
line is the verdict, and only SIGNOFF PASS is signed off. Today `signoff/hamrot.toml` and
`signoff/rotor.toml` both end SIGNOFF PASS. `signoff/pending`, which CI prints, holds no row. The release run (`signoff run --release`) was not made on this commit. CI (`.ci/run`) installs what it
uses, runs `make test` and prints its wall and CPU time. The datasheet's plots
(`make datasheet-plots`) need matplotlib (`python3 -m pip install matplotlib`) and are not part of CI.

| what | where |
|---|---|
| datasheet | `doc/datasheet.md` |
| leaf cells (xschem, with symbols) | `xschem/` |
| top level | `spice/hamrot.spice` |
| drawn rotor | `layout/rotor.py` |
| phase generator | `rtl/phasegen.sv`, synthesised by `flow/synth.tcl` |
| real-number model | `model/hamrot_model.sv`, `model/model_bench.sv` |
| testbenches (plain ngspice decks) | `benches/` |
| logic bench and reset test (Icarus) | `benches/logic/` |
| OpenROAD flow of the phase generator | `flow/orfs/`, `make flow` |
| routed phase generator: proof, logic bench and reset test | `flow/equiv.tcl`, `flow/upset_nets.py`, `make flow-measure` |
| DRC of the routed phase generator | `flow/orfs/drc.sh`, `make flow-drc` |
| measurements of the benches, and their tests | `measure/`, `tests/` |
| sign-off configurations, locked limits, open items | `signoff/` |
| planted faults | `tests/faults/` |
| crossed corners and mismatch beyond CI | `flow/crossed_corners.toml`, `flow/mismatch.toml`, `make crossed-corners`, `make mismatch` |
| design review, design failures | `doc/design_review.rst`, `doc/failures.md` |
| review runs on the cells before the power-down work | `make review-quiet` (`runs/quiet_old_design.txt`) |
| recorded runs | `runs/` |

## Run times

These are the CPU seconds of each run in the clean-clone CI run of commit d3786d7, one ngspice
thread a run, on this machine's 8 cores:

| bench | record | CPU, s (tt, ss, ff) |
|---|---|---|
| filter (XSPICE logic, both modes) | 46 us | 127, 131, 135; the ten mismatch samples 100 to 137 |
| filter_cells (logic as transistors) | 24 us | 268, 308, 266 |
| wakeup (two records, each with a mode change) | 32.5 and 30.5 us | 133, 135, 142 |
| testmode (both modes) | 72 us | 153, 155, 155 |
| power (logic as transistors, tt) | 7 us | 124 |
| powerdown (logic as transistors) | 14 us | 65, 79, 94 |
| model (block runs, a 19 us reference and the model runs in Icarus) | 19 us | 123, 129, 118 as the bench counts its children; ngspice alone reports 130, 140, 127 |
| rotor (signoff/rotor.toml, both modes) | 5.2 and 2.7 us | 82, 88, 81 |
| startup (one loaded bias, three records) | up to 100 ms | 9, 10, 9 |
| loops, noise | | 1.3 to 2.4, 1.1 to 2.3 |
| logic (Icarus, three runs) | | 57 |
| flow (OpenROAD on two cores, the routed netlist's proof and Icarus runs) | | 85 |

The whole clean-clone CI run (`bash .ci/run` with an empty HOME, which calls `make test`) took
854 s (14.2 minutes) of wall time and 4768 s (79.5 minutes) of CPU, within the project's budget of
25 minutes on 8 cores and 150 minutes of CPU. The faults took 146 s (whole circuit) and 203 s (rotor)
of wall time at the end. The CPU time depends on the machine: the CI of commit f263a4d, with the same
figures in every row, took 2480 s and 14,380 s (240 minutes) of CPU on the 8 cores of another
machine, where each run took about 3.3 times the CPU that it takes here (the filter at tt 424 s
against 127 s), and the runner that landed commit 3ba143c took 2593 s of wall time. A two-core
machine as slow as that one would be over the CPU budget. The whole-circuit decks take a relative
tolerance of 3e-3, which cut the filter's CPU by a third at the same figures (doc/failures.md, CI
time). `make review-r4` records the whole-circuit runs at ss alone (`runs/r4_cpu_ss.txt`, recorded at
commit e85baa6, before the power-down work).

The records in `runs/` that come from make targets name their run. `r1` (test buffer) was recorded
on the first circuit, and the test buffer's schematic has not changed since. `r9` (rotor switches)
was rerun on the circuit of the quiet wake-up (commit e240807). `r5`
(rotor free decay on the schematic with estimated wire loads) is from the first circuit and is
replaced by the rotor configuration's own bench.

## Open items

`signoff/pending` holds no row. These are known and are not rows:

- Only the rotor is drawn. Mismatch runs at tt only.
- The model reads 0.036 to 0.039 dB above the transistors in wide mode and 0.024 to 0.027 dB in
  narrow mode. Its pole sits 0.0002 to 0.0004 above the rotating run's, and the rest was not
  isolated.
- The filter bench's Nyquist line (the rotation pattern rows, 3.4 to 6.6 uV) is larger than the
  fixed pattern that a copy of the filter record at tt with every tone silent shows at that
  frequency in wide mode (0.33 uV, with 6.4 uV at -1 MHz and 2.8 uV at DC). What else lands there with the tones
  present was not isolated. That run is not kept.
- The filter_cells bench fits 23 tones to 48 samples, and its figures move by up to 0.1 dB and
  4 kHz when the fit starts one microsecond earlier. Its row holds the gain to 12 dB, with 3.4 dB to
  spare, and the datasheet takes every other filter figure from the filter bench's record.
- The noise estimate is made for the wide mode only.
- The wakeup and powerdown records do not run at the crossed corners.
- The routed phase generator's signal pins are on the pin purpose alone (18 markers of the kit's pin
  check in `runs/flow_drc.txt`). No slack is reported for its paths between registers.
