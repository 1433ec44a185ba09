# HAMROT datasheet

HAMROT is a complex channel filter for the low-IF receiver of a sub-GHz wireless microcontroller, on
SKY130. It takes the mixer's differential I and Q outputs, passes the channel at +1 MHz with a
bandwidth of about 200 kHz, or 134 kHz with NARROW high, and rejects the image at -1 MHz. The filter
works in the charge domain. An 8 MHz clock sets the centre at f_clk/8 and a capacitor ratio sets the
bandwidth, so the part is not trimmed. It is awake and settled within 10 us of enable, which suits duty-cycled listen windows.

## How it works

Two inverter transconductors (I and Q) turn the input voltages into four quadrature currents, I+,
Q+, I- and Q- (nodes X0 to X3). Four history capacitors C_H (H0 to H3) hold the filter state. A rotor
of transmission gates connects every current to a different history capacitor in each update and
steps one place per update, so each history capacitor is fed by I+, Q+, I- and Q- in turn. One
update lasts two clock periods (250 ns at 8 MHz), so the rotation repeats every 1 us and the +1 MHz
channel arrives at the history capacitors as DC.

Each current carries its own rotating capacitor C_R. In the first phase of an update (PA) C_R joins
the history capacitor, takes its share of the stored charge and integrates the input current
together with C_H. In the second phase (PB) C_R is disconnected and reset to the output common mode
VCM, which throws that share away. Each history capacitor therefore keeps

    alpha1 = C_H / (C_H + C_R)

of its charge per update and acts as a leaky integrator. Seen from the input, the filter is a
first-order complex IIR whose pole alpha1 exp(j pi/2) advances 90 degrees per update:

    H(f) = K W(f) / (1 - alpha1 exp(j pi/2) exp(-j 2 pi f / f_u)),   f_u = f_clk/2 = 4 MHz

The peak sits at f_u/4 = f_clk/8. The -3 dB bandwidth follows from alpha1 alone,

    BW = (f_u / pi) arccos(1 - (1 - alpha1)^2 / (2 alpha1))

and the image at -f_clk/8 is (1 + alpha1)/(1 - alpha1) below the centre. The centre gain is

    G = g T / C_R x (1 + alpha1) / (2 alpha1) x W,   T = 2 / f_clk = 250 ns

where g is the transconductance of one inverter and W is the response of the integration window
(weight alpha1 in PA, 1 in PB) to the centre tone, relative to DC. The drawn unit ratio is
C_H : C_R = 18 : 3 (9 pF and 1.5 pF of cap_mim_m3_1), which gives alpha1 = 0.857, W = 0.901
(-0.91 dB), 197 kHz and 22.3 dB. In the circuit the transconductor output node carries a little
charge from one history capacitor to the next at every update, so the effective pole of the rotating
filter is about 0.850: 208 kHz, a 22 dB image and a time constant of 6.1 updates (1.54 us). The
background for charge-sharing filters, including C_H, C_R, alpha1 and the complex band-pass, is in
*Evaluation of Discrete-Time Wideband Receivers for NB-IoT*, sections 2.4 to 2.6.

### Second bandwidth

NARROW takes one of the three units of every C_R out of the rotation, so C_R is 2 units against the
18 of C_H and alpha1 = 18/20 = 0.9. The same formulas then give a bandwidth of 134 kHz, an image of
25.6 dB, a centre gain 3.3 dB higher and a time constant of 9.5 updates (2.4 us). In the circuit
the pole is about 0.892, which gives about 146 kHz, 25 dB and 2.2 us. The unit that is taken out
sits on its own node (CRN) behind a transmission gate that joins it to C_R in wide mode. In narrow
mode that gate is open and a second one holds the unit at VCM, so it returns without a step. The
phase generator synchronises NARROW with two flip-flops, as it does TEST, and changes its output
NAR only at the end of an update, when every C_R has just been reset to VCM. A mode change while the
filter runs therefore needs no power-down and settles like a wake-up (section Power modes and
wake-up).

The output is taken at zero IF. OUTIP - OUTIN (H0 - H2) is the in-phase and OUTQP - OUTQN (H1 - H3)
the quadrature component, valid at the end of every PB (4 MS/s). The image lands at the output's
Nyquist frequency. The rotor also chops the transconductors, so their offset and 1/f noise appear at
-1 MHz and are filtered like the image.

### Block diagram

```
               +-----------+  X0 (I+), X2 (I-)  +--------------------+
 INIP, ININ -->| gm_cell I |------------------->| rotor              |--> OUTIP (H0)
               +-----------+                    |                    |--> OUTQP (H1)
               +-----------+  X1 (Q+), X3 (Q-)  | 16 rotator gates   |--> OUTIN (H2)
 INQP, INQN -->| gm_cell Q |------------------->| 4 C_R, 4 C_H       |--> OUTQN (H3)
               +-----------+                    | reset, precharge   |      |
                 ^ VBP   ^ VCTRL                +--------------------+      v
               +------+ +------+                   ^ gate drive  ^ VCM  +---------+
 EN ---------->| bias | | cmfb |                +--------------+ |      | testbuf |--> TOUTP, TOUTN
               +------+ +------+                | clock_driver | |      +---------+
                 |   |                          +--------------+ |           ^
   VCMI <--------+   +---- VCM ------------------------|---------+           |
                                                       | ROT0..3, PA, PB,    | TBEN, SEL0..3
                                                       | PRE, NAR            |
               +-------------------------------------------------------------+--+
 CLK, EN, ---->| phasegen (sky130_fd_sc_hd, on VDDD)                            |
 TEST, NARROW, +----------------------------------------------------------------+
 TBUF, TSEL1:0
```

The bias block makes the transconductors' PMOS tail bias VBP, VCM (the common mode of the history
capacitors and C_R, about 0.6 V) and VCMI (the mixer's common mode, about 0.69 V, from a unity-gain
buffer). The CMFB sets the NMOS tails (VCTRL) so that a replica of the transconductor output sits at
VCM. EN turns all of them on and off directly. The clock driver gives break-before-make gate drive on VDDA. The phase
generator is synthesised to sky130_fd_sc_hd cells and runs on VDDD.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V | analog supply and ground |
| VDDD, VSSD | supply | 1.62 to 1.98 V | phase generator supply and ground |
| CLK | input | VSSD to VDDD | 8 MHz clock, which puts the centre at f_clk/8 |
| EN | input | VSSD to VDDD | enable. Low turns every analog block off and clears the phase generator at once, with or without a clock |
| TEST | input | VSSD to VDDD | test mode: the rotation is held in state 0, so the pass-band folds to DC. Synchronised by two flip-flops |
| NARROW | input | VSSD to VDDD | bandwidth: low for 200 kHz (C_R = 3 units), high for 134 kHz (C_R = 2 units). Synchronised by two flip-flops and applied at the next update boundary; it may change while EN is high |
| TBUF | input | VSSD to VDDD | test buffer on (only while EN is high) |
| TSEL1, TSEL0 | input | VSSD to VDDD | buffer source: 0 selects OUTIP and OUTIN (the I pair), 1 OUTQP and OUTQN, 2 VCM, 3 the bias monitor |
| INIP, ININ, INQP, INQN | input | VCMI +- 30 mV | mixer I and Q outputs, differential, about 1 kOhm source resistance each. Both transconductor tails keep 50 mV beyond saturation from VCMI - 49 mV to VCMI + 87 mV at every corner |
| VCMI | output | about 0.69 V | common-mode reference for the mixer, from a unity-gain buffer. It drives only the mixer's common-mode input, with no DC load. It sits at VDDA while EN is low. Its settling and undershoot at enable hold after a full power-down (EN low for at least 10 us, VCMI back at VDDA); after a shorter EN-low spell it undershoots by far more than 46 mV, which the mixer must tolerate |
| OUTIP, OUTQP, OUTIN, OUTQN | output | VCM, about 0.6 V | history capacitors H0 to H3, high impedance. At most 100 fF of continuous load |
| TOUTP, TOUTN | output | | test buffer outputs, for 10 pF of tester load |

The outputs must see a continuous load of at most 100 fF. A next stage that resets its own
capacitor before every sample takes part of the history with it each time: 100 fF reset against
9 pF removes 1.1% of the state per sample, which lowers alpha1 and widens the band. A sampling next
stage needs its own analysis.

VCMI is meant to be wired straight to the mixer's common-mode input. In every whole-circuit bench
each mixer output is VCMI plus half of its signal, through 1 kOhm, so the charge that the
transconductor inputs draw returns through VCMI as it would from a real mixer. While EN is low a weak
pull-up holds VCMI, and through the mixer the four inputs, at VDDA. At enable after a full
power-down (EN low for at least 10 us, so that VCMI is back at VDDA), VCMI falls to its final value
and is within 10 mV of it after 1.13 us at tt (0.86 to 1.59 us over the three corners of the
results), before the rotation starts. On the way it undershoots the final value by 39 mV at tt,
15 mV at ss and 46 mV at ff, and it never leaves the supply rails. After EN falls it takes up to
10 us (ss) to return to VDDA. After a shorter EN-low spell VCMI undershoots by far more than 46 mV at
the next enable, so that case fails these figures, and the mixer must tolerate that dip. The mixer must tolerate VDDA on its outputs while the filter is off.

Every bench runs VDDA and VDDD at the same voltage. EN enters the analog blocks directly, which are
on VDDA, so the two supplies are expected to be equal.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| clock frequency | | 8 | | MHz |
| input common mode, specified (both tails keep 50 mV of saturation from VCMI - 49 mV to + 87 mV) | VCMI - 30 mV | VCMI | VCMI + 30 mV | |
| input source resistance, each input | | 1 | | kOhm |
| load on each of OUTIP, OUTQP, OUTIN, OUTQN, continuous | | | 100 | fF |
| load on each of TOUTP, TOUTN | | | 10 | pF |

The benches feed the clock and logic inputs through 50 Ohm with 1 ns edges and a 50% duty cycle,
and only an 8 MHz clock has been simulated. The filter bench's tones are 2 mV differential each in
the band and 5 mV for the image, and the test levels are +-5 mV.

## Electrical characteristics

The conditions are those of the table above, at the three locked corners: tt_027C_1v80 (tt, 1.8 V,
27 C), ss_m40C_1v62 (ss, 1.62 V, -40 C, passives high) and ff_085C_1v98 (ff, 1.98 V, 85 C, passives
low). Min and max are taken over those corners and, where a row says so, over the fixed-seed
mismatch samples at tt. The corner or sample that gives the min or max is in brackets. Nothing is
trimmed.

The runs are:

- **CI**: the clean-clone CI run (`env HOME= bash .ci/run`, which runs `make test` and with it
  `signoff run` on each configuration) of commit d3786d7. Both configurations ended SIGNOFF PASS.
  The commits after it change documents, plots and records only.
- **MM**: `make mismatch` (`runs/mismatch_tt.txt`), 30 fixed-seed samples of the filter bench and 10
  of the testmode bench at tt, each in both modes, on the same circuit.
- **R1**: `make review-r1` (`runs/r1_testbuf_dc.txt`), run on the first circuit. The test buffer's
  schematic has not changed since.

The views are:

- **extracted rotor**: the rotor as drawn in Magic and extracted with its wiring capacitance, every
  other analog block from its xschem schematic (junction areas on every device, estimated wire loads
  between blocks). The phase generator runs as its synthesised gate-level netlist in XSPICE gates
  with typical delays at every corner.
- **extracted rotor, logic as transistors**: the same, with the phase generator as sky130_fd_sc_hd
  transistors with each corner's models.
- **schematic**: xschem schematics alone.
- **model**: the real-number model.

| parameter | min | typ | max | limit | unit | bench, run | view |
|---|---|---|---|---|---|---|---|
| **NARROW low (200 kHz)** | | | | | | | |
| centre frequency | 0.9920 (ff) | 0.9928 | 0.9932 (ss) | 0.95 to 1.05 | MHz | filter, CI | extracted rotor |
| -3 dB bandwidth | 207.1 (ss) | 208.2 | 210.6 (ff) | 170 to 230 | kHz | filter, CI | extracted rotor |
| -3 dB bandwidth, 30 mismatch samples at tt | 208.0 (sample 7) | | 208.4 (sample 6) | 170 to 230 | kHz | filter, MM | extracted rotor |
| centre gain | 15.40 (ss) | 17.44 | 19.51 (ff) | at least 12 | dB | filter, CI | extracted rotor |
| centre gain, 30 mismatch samples at tt | 17.34 (sample 16) | | 17.59 (sample 13) | at least 12 | dB | filter, MM | extracted rotor |
| image rejection at -1.00 MHz, worse of own response and I/Q mirror | 21.86 (ff) | 21.96 | 22.01 (ss) | at least 18 | dB | filter, CI | extracted rotor |
| image rejection, 10 mismatch samples at tt | 21.95 (sample 8) | | 21.96 | at least 18 | dB | filter, CI | extracted rotor |
| image rejection, 30 mismatch samples at tt | 21.95 (sample 8) | | 21.97 (sample 24) | at least 18 | dB | filter, MM | extracted rotor |
| image's I/Q mirror in the channel, against the gain where it lands | 46.4 (MM sample 22) | 68.2 | 69.2 (ff) | at least 18 | dB | filter, CI and MM | extracted rotor |
| selectivity: centre gain over the largest out-of-channel tone | 14.17 (ff) | 14.27 | 14.32 (ss) | at least 0 | dB | filter, CI | extracted rotor |
| rotation pattern at the output's Nyquist frequency | 4.4 (ss) | 5.0 | 6.6 (ff) | at most 10 | uV | filter, CI | extracted rotor |
| attenuation at +1.6 MHz, transistors | | 16.55 | | | dB | filter, CI (tt) | extracted rotor |
| attenuation at +1.6 MHz, stretch | 16.54 (ff) | 16.62 | 16.69 (ss) | at least 14 | dB | model, CI | model |
| model centre gain minus transistors | +0.036 (tt) | +0.036 | +0.039 (ff) | -0.5 to 0.5 (project: -0.1 to 0.1) | dB | model, CI | model against extracted rotor |
| centre gain, logic as transistors | 15.40 (ss) | 17.42 | 19.50 (ff) | at least 12 | dB | filter_cells, CI | extracted rotor, logic as transistors |
| phase ends with the rotation not one-hot, or PA and PB not complementary | | 0 | 0 | 0 | | filter_cells, CI | extracted rotor, logic as transistors |
| gain within 1 dB of final, from EN | 5.69 | 5.69 | 5.69 | at most 10 | us | wakeup, CI | extracted rotor |
| output common mode within 10 mV of final, from EN | 1.12 (ss, ff) | 1.50 | 1.50 (tt) | at most 10 | us | wakeup, CI | extracted rotor |
| test-mode prediction error, correction -0.24 dB | 0.266 (ss) | 0.267 | 0.308 (ff) | -1 to 1 | dB | testmode, CI | extracted rotor |
| test-mode prediction error, 10 mismatch samples at tt | 0.250 (sample 3) | | 0.293 (sample 9) | -1 to 1 | dB | testmode, MM | extracted rotor |
| **NARROW high (134 kHz)** | | | | | | | |
| centre frequency | 0.9931 (ff) | 0.9939 | 0.9944 (ss) | 0.95 to 1.05 (project) | MHz | filter, CI | extracted rotor |
| -3 dB bandwidth | 144.4 (ss) | 146.2 | 149.0 (ff) | 114 to 154 (project) | kHz | filter, CI | extracted rotor |
| -3 dB bandwidth, 30 mismatch samples at tt | 146.1 (sample 7) | | 146.4 (sample 8) | 114 to 154 | kHz | filter, MM | extracted rotor |
| centre gain | 18.52 (ss) | 20.49 | 22.49 (ff) | at least 12 (project) | dB | filter, CI | extracted rotor |
| image rejection at -1.00 MHz, worse of own response and I/Q mirror | 24.75 (ff) | 24.92 | 25.04 (ss) | at least 18 (project) | dB | filter, CI | extracted rotor |
| image rejection, 10 mismatch samples at tt | 24.91 (sample 8) | | 24.93 | at least 18 (project) | dB | filter, CI | extracted rotor |
| image rejection, 30 mismatch samples at tt | 24.91 (sample 30) | | 24.93 (sample 7) | at least 18 | dB | filter, MM | extracted rotor |
| image's I/Q mirror in the channel, against the gain where it lands | 45.6 (MM sample 20) | 65.6 | 67.7 (ff) | | dB | filter, CI and MM | extracted rotor |
| selectivity | 17.09 (ff) | 17.26 | 17.36 (ss) | at least 0 (project) | dB | filter, CI | extracted rotor |
| rotation pattern at the output's Nyquist frequency | 3.4 (ss) | 3.5 | 4.4 (ff) | at most 10 (project) | uV | filter, CI | extracted rotor |
| attenuation at +1.6 MHz, transistors | | 19.54 | | | dB | filter, CI (tt) | extracted rotor |
| model centre gain minus transistors | +0.024 (tt) | +0.024 | +0.027 (ff) | -0.5 to 0.5 (project) | dB | model, CI | model against extracted rotor |
| gain within 1 dB of final, from EN | 6.94 (ff) | 7.19 | 7.19 (tt, ss) | at most 10 (project) | us | wakeup, CI | extracted rotor |
| output common mode within 10 mV of final, from EN | 1.12 (ss, ff) | 1.50 | 1.50 (tt) | at most 10 (project) | us | wakeup, CI | extracted rotor |
| test-mode prediction error, correction -0.45 dB | 0.437 (ss) | 0.474 | 0.542 (ff) | -1 to 1 (project) | dB | testmode, CI | extracted rotor |
| test-mode prediction error, 10 mismatch samples at tt | 0.458 (sample 5) | | 0.493 (sample 2) | -1 to 1 | dB | testmode, MM | extracted rotor |
| **Mode change while enabled** | | | | | | | |
| gain within 1 dB of the narrow mode's final value, from NARROW rising | 2.69 | 2.69 | 2.69 | at most 10 (project) | us | wakeup, CI | extracted rotor |
| gain within 1 dB of the wide mode's final value, from NARROW falling | 2.44 | 2.44 | 2.44 | at most 10 (project) | us | wakeup, CI | extracted rotor |
| centre gain step, wide to narrow | 2.95 (ff) | 3.01 | 3.05 (ss) | | dB | wakeup, CI | extracted rotor |
| **Both modes** | | | | | | | |
| VCMI within 10 mV of final, from EN | 0.86 (ff) | 1.13 | 1.59 (ss) | before PRE is released (2.19) | us | wakeup, CI | extracted rotor |
| lowest node from EN (transconductors, their replica, VCMI, inputs) | -9.97 (ff) | -8.98 | -6.86 (ss) | at least -50 | mV | wakeup, CI | extracted rotor |
| output common mode (VCM), settled | 0.587 (ff) | 0.595 | 0.616 (ss) | | V | wakeup, CI | extracted rotor |
| VCMI, settled | 0.685 (tt) | 0.685 | 0.694 (ff) | | V | wakeup, CI | extracted rotor |
| active power, both supplies, test buffer off, tt | | 0.185 | | at most 0.8 | mW | power, CI | extracted rotor, logic as transistors |
| active supply current, VDDA and VDDD, tt | | 99.7 and 2.90 | | | uA | power, CI | extracted rotor, logic as transistors |
| power-down current, VDDA, clock stopped, 10 us after EN falls | 0.0036 (tt) | 0.0036 | 0.049 (ff) | at most 1 (ff, 85 C) | uA | powerdown, CI | extracted rotor, logic as transistors |
| power-down current, VDDD, clock stopped, ff and 85 C | | | 0.0074 | | uA | powerdown, CI | extracted rotor, logic as transistors |
| test buffer gain over VCM +- 100 mV, 10 pF load, ss and ff | 0.979 (ss) | | 0.982 (ff) | | V/V | r1_testbuf_dc, R1 | schematic |
| transconductor tails beyond saturation, worse tail, inputs at VCMI +- 30 mV | 66.8 (ss) | 87.6 | 106.5 (ff) | at least 50 | mV | headroom, CI | schematic |
| smallest phase margin of the CMFB, VCM and VCMI loops | 75.8 (ff) | 77.1 | 78.0 (ss) | at least 45 | deg | loops, CI | schematic, with the extracted rotor as the VCM loop's load |
| bias start-up, worst of an EN step and 100 us and 100 ms supply ramps | 0.85 (ff) | 1.12 | 1.42 (ss) | at most 10 | us | startup, CI | schematic |
| in-channel input-referred noise, wide mode, estimate, stretch | 11.6 (ss) | 13.0 | 13.9 (ff) | at most 20 | uV rms | noise, CI | schematic, C_H and C_R from the extracted rotor |
| phase generator bench failures, both modes | | 0 | | 0 | | logic, CI | RTL and gate-level netlist around the model |
| outputs unknown after reset, 42 power-up orders | | 0 | | 0 | | logic, CI | gate-level netlist, kit cell models |
| worst setup slack, slow and fast corners, 5% derate | 71.83 (slow) | | | at least 0 | ns | flow, CI | routed phase generator |
| worst hold slack, slow and fast corners, 5% derate | 0.110 (fast) | | | at least 0 | ns | flow, CI | routed phase generator |
| routing and design-rule violations | | 0 | | 0 | | flow, CI | routed phase generator |
| routed netlist: bench and reset-test failures, unknown outputs, unproven points | | 0 | | 0 | | flow, CI | routed phase generator, kit cell models |

The mismatch samples record centre gain, bandwidth and image, but not the centre frequency. The
mismatch run covers tt only.

![frequency response](frequency_response.png)

The frequency response above comes from the filter and model benches at tt_027C_1v80 of the CI run,
drawn by `doc/plots.py` (`make datasheet-plots`). Each marker is one tone of the filter bench's
record (extracted rotor), fitted as the filter bench's own measurement fits it: four tones in the
band, tones at 0.4 and 1.6 MHz, and the image tones at -1.00 and -1.10 MHz, in each mode from its
own part of the record. The lines are the model's sweeps of 79 tones in each mode, run by
`make datasheet-plots` with the parameters that the model bench of the same run wrote at the same
corner (model). The lower panel shows each tone against its own mode's curve.

## Power modes and wake-up

| mode | EN | TBUF | what runs | supply current |
|---|---|---|---|---|
| active | high | low | everything but the test buffer | 99.7 uA VDDA, 2.90 uA VDDD at tt (0.185 mW) |
| buffer on | high | high | everything, with the buffer driving TOUTP and TOUTN | not measured |
| power-down | low | any | nothing, and the phase generator is cleared | VDDA 0.0036 uA at tt, 0.021 uA at ss, 0.049 uA at ff and 85 C, 10 us after EN falls, clock stopped |

EN acts on the analog blocks directly. When EN falls, the bias, VCM, VCMI, the CMFB and the
transconductors turn off and the phase generator is cleared asynchronously (PRE high, PA low, PB
high, rotation state 0), so power-down needs no clock edge. The powerdown bench stops the clock 10 ns
before EN falls. The filter state is lost in power-down, and every wake-up starts from precharge.

Every node of the analog core has a defined level while EN is low. The transconductors' tails are
off, with SP at VDDA and SN at VSSA, VCMI and through the mixer the four inputs sit at VDDA, and
the history capacitors, C_R and VCM sit at VSSA. The supply current while VCMI returns to VDDA is
below 1 uA within 2 us of EN falling at ss; at tt and ff it takes longer than 2 us. No node leaves the rails
by more than 4.3 mV in the 11 us after EN falls (powerdown bench, every corner).

Wake-up follows from EN rising, after a full power-down (EN low for at least 10 us):

1. The bias, VCM, VCMI, the CMFB and the transconductors turn on at once, and PRE holds the history
   capacitors and C_R at VCM. The CMFB is held balanced through precharge, so the transconductors'
   tails start at their final currents. The bias current settles within 1.42 us and VCMI within
   1.60 us at every corner.
2. EN passes a two-flop synchroniser on CLK, and PRE is held for 16 more clocks. The rotation starts
   2.19 us after EN in the wakeup bench.
3. The filter then settles with its own time constant, about 1.54 us wide and 2.2 us narrow. The
   gain is within 1 dB of final 5.69 us after EN in wide mode and 6.94 to 7.19 us in narrow mode,
   and the output common mode within 10 mV after at most 1.50 us, at every corner.

No node of the transconductors, their CMFB replica, VCMI or the inputs goes more than 10.2 mV below
VSSA or 7.8 mV above VDDA during wake-up at any corner.

The clock must run while EN is high. The benches start it before EN rises.

![wake-up](wakeup.png)

The wake-up records above are the wakeup bench at tt_027C_1v80 of the CI run (extracted rotor),
drawn by `doc/plots.py`, one with NARROW low and one with it high. EN rises at time 0 with a 5 mV
centre tone on the input. The top traces are the tone's gain at each end of PB against its final
value, the middle ones the output common mode against its final value, and the bottom one VCMI. The
grey bands are the 1 dB and 10 mV tolerances, and the dashed line is the specification's 10 us
limit. The final values are the means over the last 4 us before the mode change, 20 us after EN.

### Changing the bandwidth

NARROW may change while EN is high. The phase generator applies it at the end of the update after
its synchroniser, two to four clocks after the pin (314 ns in the filter_cells record at tt). The
history capacitors keep their charge, and the filter moves to the new mode's gain with the new
mode's time constant, like a wake-up without the precharge. The centre gain steps by about 3 dB, and
it is within 1 dB of the new mode's final value 2.69 us after NARROW rises and 2.44 us after it
falls, at every corner (wakeup bench, CI). The output common mode does not move by 10 mV in either
change.

## Production test

Test mode lets a tester read the filter's gain at DC, without a 1 MHz source. With TEST high the
rotation is held in state 0, so each transconductor output always feeds the same history capacitor.
The same leaky integrator then sits at DC instead of at +1 MHz, so the pass-band folds to DC and a DC
input settles to the pass-band gain. The procedure, as the testmode bench runs it, is:

1. Power up with EN, TEST and TBUF high and TSEL = 0, so TOUTP follows OUTIP and TOUTN follows OUTIN.
2. Apply +5 mV differential to both I and Q around VCMI, hold it for 12 us, and read TOUTP - TOUTN at
   the end as its mean over whole updates (the bench uses the last 4 updates, 1 us, from one PA
   rising edge to another).
3. Apply -5 mV for another 12 us and read again in the same way.
4. The test-mode DC gain is the difference of the two readings over 10 mV. The predicted centre gain
   is that DC gain plus the fixed correction of its mode: **-0.24 dB** with NARROW low and
   **-0.45 dB** with NARROW high.

Test mode works in both bandwidths, and NARROW may stay as it is for the whole test. With NARROW
high each part must last at least 14 us, because the narrow pole settles more slowly (the testmode
bench runs 14 us parts in narrow mode and 10 us parts in wide mode).

Larger test levels read the secant gain of the weakly inverted input pair, so the levels must stay at
+-5 mV. A mean over whole updates is needed because the held history capacitor ramps within each
update, as shown below. A reading at the end of PB instead would sit 0.67 dB higher.

The correction is derived as follows. In normal mode the centre tone turns 90 degrees per update,
and the window weights the charge of PA by alpha1 (the share that C_R takes away at reset) and that of
PB by 1. Its response to the centre tone against DC is W = 0.901 (-0.91 dB) at alpha1 = 18/21. In test
mode the same history capacitor integrates a DC current, and its end-of-PB value would give the centre
gain divided by W. The tester, however, reads the mean of a sawtooth. Take the end-of-PB value as 1.
When C_R joins at the start of PA the voltage drops to alpha1. The current then raises it by
alpha1 s during PA (C_H and C_R together) and by s during PB (C_H alone). The update must end where it
started, so s = (1 - alpha1)/(1 + alpha1). The mean of the two linear ramps is

    M = [ (alpha1 + alpha1 (1 + s)) / 2 + (alpha1 (1 + s) + 1) / 2 ] / 2

which is 0.926 (-0.67 dB) at alpha1 = 18/21. The centre gain is therefore the mean reading times W/M,
and the correction is 20 log10(W/M) = -0.91 + 0.67 = -0.24 dB. In narrow mode, at alpha1 = 18/20,
W is 0.901 (-0.91 dB) again, but the sawtooth is smaller: s = 0.053 and M = 0.949 (-0.46 dB), so the
correction is -0.91 + 0.46 = -0.45 dB. Each correction is fixed at its drawn unit ratio and is the
same for every part and corner. The poles of the built circuit sit slightly below the
drawn ratio's, which moves the exact correction by a few hundredths of a dB. That is part of the
prediction error.

The prediction error is the predicted minus the measured centre gain. The bench reads both from one
record: the two test-mode parts, then a normal-mode centre tone of 5 mV with the buffer off. It is
0.31 to 0.35 dB over the corners (table above), against the specification's 1 dB. It comes mostly
from the charge that the transconductor output node (about 77 fF) carries between history capacitors
in normal mode. That lowers the centre gain but not the test-mode gain,
and the buffer's gain of about 0.98 (-0.17 dB) offsets part of it. The testmode bench reads only the
I pair (TSEL = 0).

## Noise

The in-channel input-referred noise is an estimate. ngspice has no periodic noise analysis, and its
devices make no noise in a transient, so the figure is not taken from a simulation of the clocked
circuit. The noise bench adds two terms in power:

- The transconductor's input-referred density from .noise over the 0.9 to 1.1 MHz channel, driven
  through the mixer's 1 kOhm source resistors (whose noise is included), times the share that the
  integration window folds onto the channel from 1 + 4k MHz (x1.21 at tt).
- The sampling noise of the history capacitors. The C_R reset and the opening of its connect gate
  settle through the pole to kT/C_H on each history capacitor. The share of it inside the channel is
  referred to the input through the centre gain formula, with the corner's g and with C_H and C_R
  measured on the extracted rotor.

The estimate is 13.0 uV rms at tt (11.6 to 13.9 uV over the corners) against the specification's
stretch goal of 20 uV, in wide mode. The gain formula has no carry and reads 0.7 to 0.8 dB above
the filter bench, which makes the sampling term several percent low. No estimate is made for the
narrow mode.

## Rotor layout

![rotor layout](rotor_layout.png)

The rotor (rotator, connect, reset, join, hold and precharge gates, with C_H and C_R) is the one
block drawn in Magic, by `layout/rotor.py`. It is 332.7 x 151.0 um. Its 84 MIM units sit in a 19 x 8
array in a ring of dummies. The 72 C_H units and the eight fixed C_R units (two for each C_R) are
point-mirror pairs about the centre of the array, so in narrow mode every capacitor shares one
centroid. The four switched units sit at the corners of the C_R block, one for each C_R, so in wide
mode each C_R's centroid lies a third of the way towards its switched unit (13.75 um up or down and
5.84 um aside). The mismatch rows of both modes cover that residual.

The C_R gates sit in a hub in the middle of the array, in four columns mirrored about its centre.
Every fixed C_R unit borders the hub, each C_R leaves it once to each side, and the control lines
that switch run down the middle, so every C_R crosses each of them once. Metal 4 walls on VSSA stand
between the hub and the units beside it. Under the array, VSSA shields in metal 2 and metal 3
separate the H buses from the rotator's p-gate buses. Without them the lowest H bus took 1.2 fF
from RT0B, against about 0.1 fF for the others, and left a fixed line of 40 uV at the output (see
the rotation pattern rows).

| extracted wiring, besides the MIM units | CR0 | CR1 | CR2 | CR3 | spread | budget |
|---|---|---|---|---|---|---|
| C_R top plate, wide mode (CR and CRN joined), fF | 34.4 | 34.4 | 35.8 | 35.4 | 1.5 | 40 |
| C_R top plate, narrow mode (CR alone), fF | 23.5 | 23.7 | 24.2 | 24.1 | 0.7 | 40 |

The X nets carry 17.7 to 20.3 fF and the H nets 231 to 240 fF. The picture is drawn from the
layout with `make layout-png`. The rotor passes Magic's and KLayout's DRC and netgen LVS in `signoff run signoff/rotor.toml`.

## Real-number model

`model/hamrot_model.sv` is a real-number SystemVerilog model of the filter for system simulation. It
takes the phase generator's outputs, so it runs with the real `rtl/phasegen.sv` in front of it, and
the differential inputs as reals.

| port | direction | type | description |
|---|---|---|---|
| EN | input | logic | enable, as the pin |
| ROT[3:0], PA, PB, PRE, NAR | input | logic | phase generator outputs |
| vin_i, vin_q | input | real | INIP - ININ and INQP - INQN, V |
| out_a, out_b | output | real | OUTIP - OUTIN and OUTQP - OUTQN, V, valid at the end of PB |

Its parameters are the transconductance, output resistance, the X, C_R and C_H nodes, the
on-resistance of the rotator and the connect gate, the clock driver's switch delays, and C_R and the
connect path with one unit held for narrow mode. The model bench writes them at each corner from
block runs of the transistors, into `model_params.txt` in its run folder, one `name = value` a line,
and the model loads such a file with `+model_params=FILE`. With no file it runs with its defaults,
which are the bench's parameters at tt (1.8 V, 27 C, extracted rotor), rounded:

| default | value |
|---|---|
| g of one transconductor inverter | 50.894 uS |
| output resistance, differential | 9.098 MOhm |
| X node | 76.78 fF |
| C_R node, wide and narrow | 1.5405 pF, 1.0272 pF |
| C_H node with the output pin's 100 fF | 9.3319 pF |
| rotator gate on | 1127.1 Ohm |
| connect path on, wide and narrow | 672.2 Ohm, 542.9 Ohm |
| switch delays on, rotator, connect, reset | 2.924, 10.314, 10.383 ns |
| switch delays off, rotator, connect, reset | 0.645, 0.661, 0.674 ns |

Run with these defaults, the model's centre gain reads +0.036 dB (wide) and +0.024 dB (narrow)
against the transistors' at tt (rows model_shipped and model_shipped_narrow, CI). At another corner
the defaults do not hold: against that corner's transistors they read +2.05 dB (wide) and +1.99 dB
(narrow) at ss and -2.02 and -1.97 dB at ff (CI), so a system simulation there loads the parameter
file of that corner. The
bench checks the model with each corner's file against a whole-circuit centre tone in each mode. The model reads 0.036 to 0.039 dB above the transistors in
wide mode and 0.024 to 0.027 dB in narrow mode at the three corners (CI), against the
specification's 0.5 dB and the project's 0.1 dB (wide). Its band is 1.1 to 1.6 kHz narrower than
the filter bench's in wide mode and 0.3 to 0.6 kHz in narrow mode, and its image about 0.1 dB lower
(CI).
It has no noise, no mismatch, no tanh of the input pair and no switch charge, and its outputs hold
no common mode.

## What was not simulated

- Noise of the clocked circuit. The noise figure is the estimate above, made for the wide mode only.
- Layout of anything but the rotor. The transconductors, CMFB, bias, clock driver, test buffer,
  phase generator and top-level wiring are schematic, with estimated wire loads between blocks, and
  the rotor is extracted for capacitance only.
- The phase generator's own timing at the corners in the filter, wakeup and testmode records, where
  it runs as XSPICE gates with typical delays. The filter_cells, power and powerdown benches run it
  as the kit's cell transistors, whose netlists carry no parasitics or junction areas.
- The routed phase generator in ngspice. The flow synthesises the RTL itself. Its routed netlist is
  proved equal to the one that ngspice simulates (from `flow/synth.tcl`) and runs the logic bench and
  the reset test in Icarus with the kit's zero-delay cell models, but it is not simulated as
  transistors. The flow's own LVS fails as installed and is not run. Its layout passes the platform's
  and the kit's KLayout DRC and Magic's DRC, and the kit's pin check flags its 18 signal pins, which
  are drawn on the pin purpose alone (`make flow-drc`, `runs/flow_drc.txt`).
- Clock frequencies other than 8 MHz, clock jitter and duty cycles other than 50%.
- VDDA and VDDD at different voltages, supply noise and supply rejection.
- Input common mode beyond VCMI +- 30 mV in the filter records, and large-signal linearity or
  blocking. The headroom bench sweeps the input common mode at the transconductors' operating point
  only.
- Mismatch at ss and ff. Mismatch runs at tt only.
- Test mode through the Q pair (TSEL = 1), and power with the test buffer on.
- Systematic edge effects on the C_R units beside the rotor's central switch hub. Every fixed C_R
  unit borders the hub alike, but the mismatch models do not contain such effects.
- Crossings of the locked corners in CI. They were run once outside it, in both bandwidths
  (`make crossed-corners`, `runs/crossed_corners.txt`, commit 66dbf2c, the circuit of the CI run),
  and every row held there. The lowest centre gain there is 15.34 dB wide and 18.42 dB narrow (ff,
  85 C, 1.62 V, high passives), the largest rotation pattern 8.0 uV (ss, -40 C, 1.62 V, low
  passives), and both tails keep at least 61.6 mV beyond saturation. The wakeup and powerdown
  records were not run at the crossings.