# HAMROT

HAMROT is a charge-domain complex band-pass channel filter for the low-IF receiver of a sub-GHz
wireless microcontroller, on SKY130. It takes the mixer's differential I and Q outputs at a 1 MHz IF,
passes the +1 MHz channel 200 kHz wide and rejects the image at -1 MHz. Its centre is set by the
clock (f_clk/8) and its bandwidth by a capacitor ratio, so nothing is trimmed, and it is awake in
under 10 us.

It works by charge rotation. Two inverter transconductors give four quadrature currents. A rotor of
transmission gates steers each current into one of four history capacitors C_H and steps one place
every update (250 ns at an 8 MHz clock), so the +1 MHz channel lands at DC. A rotating capacitor
C_R travels with each current, shares the history charge in phase PA and is reset to VCM in phase
PB, so every history capacitor keeps alpha1 = C_H/(C_H+C_R) of its charge per update. The result is
a first-order complex IIR whose pole alpha1 exp(j pi/2) sits at +f_clk/8.

## Block diagram

```
                    VCMI (mixer common mode)
                      ^
 INIP,ININ ---+------>|---------+   X0 I+, X2 I-   +------------------------+
              |  +----------+   +----------------->|  rotor                 |---> OUTIP  (H0)
              |  | gm_cell I|--------------------->|  16 rotator gates      |---> OUTQP  (H1)
 INQP,INQN ---+  +----------+   X1 Q+, X3 Q-       |  4 C_R (3 units)       |---> OUTIN  (H2)
              |  +----------+--------------------->|  4 C_H (18 units)      |---> OUTQN  (H3)
              +->| gm_cell Q|                      |  reset, precharge      |      |
                 +----------+                      +------------------------+      v
                    ^ VBP  ^ VCTRL                       ^ RT0..3, CON, RST, PCH  +---------+
              +------+  +------+                   +--------------+              | testbuf |--> TOUTP, TOUTN
  EN -------->| bias |  | cmfb |                   | clock_driver |              +---------+
              +------+  +------+                   +--------------+                   ^ TBEN, SEL0..3
                 | VCM, VMON                             ^ ROT0..3, PA, PB, PRE       |
                                                   +-----------------------------------+
  CLK, EN, TEST, TBUF, TSEL1:0 ------------------->| phasegen (sky130_fd_sc_hd logic)  |
                                                   +-----------------------------------+
```

## Results

Every row below is from the clean-clone CI run (`env HOME= bash .ci/run`, which runs
`signoff run signoff/hamrot.toml`) of commit e454d88, at the three locked corners: tt (1.8 V, 27 C),
ss (1.62 V, -40 C, passives high) and ff (1.98 V, 85 C, passives low). Both configurations ended
SIGNOFF PASS. The view of each figure is given in the last column. "extracted rotor" means the rotor
as drawn in Magic and extracted with its wiring capacitance, with every other analog block from its
xschem schematic (junction areas on every device, estimated wire loads between blocks). The sign-off
tool's table (`spec/values.csv`) labels every row "schematic", while its notes list the cells
simulated from their SPICE netlists, and the rotor is not among them. The phase generator runs as
its synthesised gate-level netlist in XSPICE gates in the filter, wakeup, testmode and model records,
with the same typical delays at every corner, and as sky130_fd_sc_hd transistors with each corner's
models in the filter_cells, power and powerdown records, so the cells' own timing at each corner is
simulated there.

| row | limit | tt | ss | ff | bench | view |
|---|---|---|---|---|---|---|
| selectivity (main function) | at least 0 dB | 14.46 | 14.51 | 14.38 | filter | extracted rotor |
| centre frequency, MHz | 0.95 to 1.05 | 0.9943 | 0.9948 | 0.9938 | filter | extracted rotor |
| -3 dB bandwidth, kHz | 170 to 230 | 203.9 | 202.7 | 205.9 | filter | extracted rotor |
| centre gain, dB | at least 12 | 16.25 | 14.46 | 18.13 | filter | extracted rotor |
| image rejection at -1.00 MHz, dB | at least 18 | 22.10 | 22.16 | 22.01 | filter | extracted rotor |
| image rejection, 10 mismatch samples, dB | at least 18 | 22.09 worst | | | filter | extracted rotor |
| gain within 1 dB after EN, us | at most 10 | 5.69 | 5.94 | 5.69 | wakeup | extracted rotor |
| common mode within 10 mV after EN, us | at most 10 | 1.12 | 5.19 | 1.50 | wakeup | extracted rotor |
| active power, buffer off, mW | at most 0.8 (tt) | 0.160 |  |  | power | extracted rotor, logic as transistors |
| power-down current, clock stopped, uA | at most 1 (ff, 85 C) |  |  | 0.084 | powerdown | extracted rotor, logic as transistors |
| test-mode prediction error, dB | -1 to 1 | 0.203 | 0.211 | 0.228 | testmode | extracted rotor |
| smallest loop phase margin, deg | at least 45 | 80.5 | 81.0 | 79.2 | loops | extracted rotor as the VCM loop's load |
| bias start-up (EN step, 100 us and 100 ms ramps), us | at most 10 | 1.05 | 1.13 | 0.78 | startup | schematic (bias, cmfb, gm_cell) |
| input noise, estimate (stretch), uV | at most 20 | 14.2 | 12.7 | 15.1 | noise | schematic, rotor extracted for C_H and C_R |
| model centre gain minus transistors, dB | -0.5 to 0.5 | +0.204 | +0.231 | +0.223 | model | model against extracted rotor |
| attenuation at +1.6 MHz (stretch), dB | at least 14 | 16.74 | 16.77 | 16.68 | model | model |
| phase generator bench failures | 0 | 0 | | | logic | RTL and gate-level netlist around the model |
| outputs unknown after reset | 0 | 0 | | | logic | gate-level netlist, kit cell models |
| setup slack, slow and fast, 5% derate, ns | at least 0 | 70.14 | | | flow | routed phase generator |
| hold slack, slow and fast, 5% derate, ns | at least 0 | 0.112 | | | flow | routed phase generator |
| routing and design-rule violations | 0 | 0 | | | flow | routed phase generator |
| *project rows* | | | | | | |
| image mirror at +1.1 MHz, dB | at least 18 | 64.8 | 63.5 | 65.1 | filter | extracted rotor |
| wake-up record settled: drift of the final window, mV | at most 2 | 0.0005 | 0.0002 | 0.0001 | wakeup | extracted rotor |
| centre gain with the logic as transistors, dB | at least 12 | 16.26 | 14.45 | 18.13 | filter_cells | extracted rotor, logic as transistors |
| rotation not one-hot, phase ends | at most 0 | 0 | 0 | 0 | filter_cells | extracted rotor, logic as transistors |
| PA and PB not complementary, phase ends | at most 0 | 0 | 0 | 0 | filter_cells | extracted rotor, logic as transistors |

The logic and flow rows run once, with no corner; the flow times its own slow and fast Liberty
corners. The mismatch row runs ten fixed-seed samples at tt in CI. The rows under the line are the project's
own, from the reviews (`doc/design_review.rst`). The test-mode prediction error grew from 0.09 dB on
the first circuit to about 0.2 dB: the drawn rotor's X wiring and the wider transconductor inputs
carry more charge between history capacitors in normal mode, which test mode does not see.

The common mode at ss now takes 5.19 us to settle (1.63 us on the first circuit). The benches load
VCMI as a mixer does, and the wider input pair couples more of the enable kick into it: VCMI rises to
1.23 V at ss and takes about 1.8 us to come back to 0.74 V. The transconductors' common-mode current
over that time is integrated once precharge ends, and the output common mode peaks 34 mV above its
final value at 3.25 us (read from the ss wakeup record of the same CI run). The row is met with 4.8 us to spare. The transconductor's PMOS tail keeps
51 mV of saturation margin (VDS - VDSAT) at ss with the inputs 30 mV above VCMI, and its NMOS tail
32 mV at ff with them 30 mV below (`runs/r2_gm_headroom.txt`).

## Drawn rotor

![rotor layout](doc/rotor_layout.png)

The rotor is drawn by `layout/rotor.py`, which places and wires the kit's own Magic device
generators (`make layout` writes `build/layout/rotor.gds`; `make layout-png` redraws the picture).
It is 367.7 x 134.5 um (49,439 um2). The 84 MIM units sit in a 21 x 7 array inside a ring of
dummies. Each C_R's three units are placed about the array's centre, and the C_H units are point
mirrors about the same point, so all eight capacitors share one centroid. The 16 rotator and 4
precharge gates sit in a strip under the array beside the X pins. The 4 C_R connect and 4 reset gates
sit in a two-unit hub at the centre, among the C_R units, because beside the X pins each C_R would
have needed 34 to 38 fF of wire. The X lines run up the centre column, over dummies, to reach them.
Only the nfet guard rings tap the substrate (VSSA), and every port is labelled on metal.

`signoff run signoff/rotor.toml` checks it alone: Magic's and KLayout's DRC, netgen LVS, and the
bandwidth of its free decay while it rotates with its clock driver and transconductors.

| net | extracted wiring, fF | budget, fF |
|---|---|---|
| X0, X1, X2, X3 | 20.6, 18.4, 21.2, 18.4 | 40 |
| CR0, CR1, CR2, CR3 (top plates, besides the MIM) | 28.8, 26.9, 25.1, 28.1 | 40 |
| H0, H1, H2, H3 | 252, 264, 218, 210 | none; it only narrows the band |

| rotor row | limit | tt | ss | ff | view |
|---|---|---|---|---|---|
| bandwidth of the drawn rotor's free decay, kHz | 170 to 230 | 203.9 | 202.9 | 205.8 | extracted rotor |

Not modelled: the hub has no dummy units around it, so CR1 has two units facing it and the other
C_R one each. Any systematic edge effect on those units is not in the mismatch models.

## Real-number model

`model/hamrot_model.sv` is the filter in real numbers, driven by the phase generator's own outputs
(`model/model_bench.sv` puts both in one Icarus run). Each transconductor output X_k takes a current
of g v/2 less what its output resistance leaks, and in rotation state u it joins history capacitor
H_((k-u) mod 4). Its C_R joins it in PA and is reset in PB. The switches follow ROT, PA and PB with
the clock driver's delays, so X floats in the break-before-make gaps and carries its charge to the
next history capacitor. At every 0.25 ns step the nodes that are joined share their charge and
integrate their current. The outputs are H0 - H2 and H1 - H3 at the end of PB.

The model bench (`python3 -m measure.model`) runs at every corner on the same cells that the other
benches use, the extracted rotor among them. Its transistor runs are the project's own decks:
`benches/noise.sp` for the transconductor and rotor nodes, `benches/rotor.sp` for the rotating decay
and the switch delays, and `benches/model_reference.sp` for the whole-circuit centre tone.

| parameter | from | tt | ss | ff |
|---|---|---|---|---|
| g of one inverter, uS | AC at 1 MHz, outputs held at VCM, the part in phase with the input | 43.3 | 39.7 | 47.8 |
| output resistance, MOhm | the same run | 70.7 | 77.7 | 41.5 |
| X node, fF | transconductor drains and rotor X with its switches open | 53.6 | 55.8 | 54.1 |
| C_R node, pF | extracted rotor, connect gate on minus off | 1.530 | 1.723 | 1.350 |
| pole alpha1 | free decay of the extracted rotor rotating with its clock driver and transconductors | 0.8523 | 0.8530 | 0.8511 |
| C_H, pF | set so that the model's own rotating decay gives alpha1 (the node alone reads 9.24, 10.40, 8.16, and the output pin adds 0.1) | 9.16 | 10.33 | 8.06 |
| switch delays on, ns (rotator, connect, reset) | the same rotating run, inputs at VDDD/2 to gates at VDDA/2 | 2.9, 10.3, 10.3 | 4.6, 16.4, 16.4 | 2.0, 7.5, 7.5 |

The reference is a whole-circuit centre tone at f_clk/8 (2 mV, 15 us) on the transistors, read as
the mean of the end-of-PB outputs from 11 to 15 us. The model runs the same tone and window, then
the filter bench's tone plan (fitted by the filter bench's own code) and a sweep of 79 tones from
-1.95 to +1.95 MHz (`model_sweep.csv`, the datasheet's curve).

| figure | tt | ss | ff | view |
|---|---|---|---|---|
| centre gain, model, dB | 16.45 | 14.68 | 18.34 | model |
| centre gain, reference tone, dB | 16.24 | 14.45 | 18.11 | extracted rotor |
| model minus transistors, dB | +0.204 | +0.231 | +0.223 | |
| centre, model, MHz | 0.9942 | 0.9945 | 0.9935 | model |
| bandwidth, model, kHz | 203.7 | 202.7 | 205.5 | model |
| image at -1.00 MHz, model, dB | 21.99 | 22.04 | 21.90 | model |
| attenuation at +1.6 MHz, model, dB | 16.74 | 16.77 | 16.68 | model |

The gain errors are the CI run's. The other figures come from `signoff sim signoff/hamrot.toml model
--corner C` runs of the same circuit, made after the bench moved onto the project's own decks, whose
gain errors equal the CI run's within 1e-5 dB. The
filter bench gives 0.9943, 0.9948 and 0.9938 MHz, 203.9, 202.7 and 205.9 kHz and 22.10, 22.16 and
22.01 dB for the same figures on the transistors. The model reads 0.20 to 0.23 dB high at every
corner. Its own closed form, run with no output resistance, no X node and no gaps, agrees with it
within 0.1 dB (`tests/test_model.py`). With the measured C_H node and pin load (9.34 pF at tt) in
place of the set 9.16 pF, the model's pole rises to 0.8548 against the transistors' 0.8523 and its
gain moves by only 0.02 dB, so the offset lies in the transconductor or window parameters. Which of
them was not isolated.

![frequency response](doc/frequency_response.png)

The transistor tones of the filter record at tt over the model's sweep (`make datasheet-plots`, from
`signoff sim` runs of the filter and model benches at tt on commit e454d88).

A planted fault swaps the C_R connect and reset drives at the rotor in the top level
(`tests/faults/rotor_drives_swapped.patch`). The block runs still see correct cells, and the model's
gain error moves to +0.87 dB at tt, so model_agreement fails.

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
slack is 70.14 ns (slow corner) and hold slack 0.112 ns (fast corner), with no route DRC, antenna or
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

`signoff sim signoff/hamrot.toml flow --out build/sim-flow`, run on the tree of the commit that added
these checks, met all six flow rows:

| figure | value |
|---|---|
| setup slack, slow and fast, ns | 70.142 |
| hold slack, slow and fast, ns | 0.112 |
| routing and design-rule violations | 0 |
| routed_failures (bench 0, reset test 0) | 0 |
| routed_unknown_outputs, over 42 power-up runs | 0 |
| routed_equiv_unproven (18 points proven) | 0 |

The routed bench read the same model figures as the RTL and the synthesised netlist: 16.461 dB centre
gain against 16.817 dB expected, and a 22.000 dB image ratio against 21.967 dB. The bench took
178 s of CPU (132 s in the flow's stages on two cores, 46 s in the two Icarus runs) and 2 min 52 s
of wall time, on a machine shared with other jobs.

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

`make crossed-corners` runs each block's bench, the filter and testmode records and the filter record
with the logic as transistors once at six crossings of the locked corners, on the extracted rotor
(ss at 85 C and 1.62 V;
ff at -40 C and 1.98 V; ff at 85 C and 1.62 V with high passives; ss at -40 C and 1.62 V with low
passives; tt at -40 C and at 85 C), and writes `runs/crossed_corners.txt`. Every row held at every
crossing. The lowest centre gain is 14.08 dB (ff, 85 C, 1.62 V, high passives), the widest band
205.25 kHz and the worst test-mode prediction error 0.26 dB (both ss, -40 C, low passives), and the
smallest phase margin 77.7 degrees. The thinnest margin seen is the transconductor's PMOS tail at ss,
-40 C, 1.62 V with low passives and the inputs 30 mV above VCMI: 5 mV beyond saturation (51 mV at
the locked ss corner). Low passives raise the bias current there. Nothing failed with it, and the
filter's gain at that crossing is 18.4 dB.

`make mismatch` runs 30 fixed-seed samples of the filter and 10 of the testmode record at tt,
untrimmed, and writes `runs/mismatch_tt.txt`. The worst image is 22.09 dB, the worst in-channel
mirror 47.7 dB below the channel, the centre gain spreads over 0.22 dB (16.15 to 16.37 dB, sigma
0.06 dB), and the worst test-mode prediction error is +0.23 dB.

## Pins

| pin | direction | description |
|---|---|---|
| VDDA, VSSA | supply | analog, 1.62 to 1.98 V |
| VDDD, VSSD | supply | phase generator, 1.62 to 1.98 V |
| CLK | input | 8 MHz clock; the centre is f_clk/8 |
| EN | input | enable; low powers every analog block down at once and clears the phase generator, with or without a clock |
| TEST | input | test mode: rotation held in state 0, so the pass-band folds to DC |
| TBUF, TSEL1:0 | input | test buffer on; selects the I pair (0), the Q pair (1), VCM (2) or the bias monitor (3) |
| INIP, ININ, INQP, INQN | input | mixer I and Q, common mode at VCMI +- 30 mV, about 1 kOhm source resistance |
| VCMI | output | the mixer's output common mode: it may drive the mixer's common-mode input directly, with each mixer output returning its input charge through VCMI (about 1 kOhm each). At enable it kicks up to 1.27 V (1.23 to 1.27 V over the corners) and settles with the filter's common mode |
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
each update (+0.67 dB), both at alpha1 = 18/21. Larger test levels read the secant gain of the
weakly inverted pair (`make review-r8`).

## Using the repository

Two commands on a fresh machine of this kind (ngspice, xschem, Magic, Netgen, KLayout, Yosys,
OpenROAD with its flow scripts under FLOW_HOME, Icarus and the SKY130 kit under PDK_ROOT are installed
there):

    make            # build every netlist and the rotor's layout from source, then run the whole filter at tt and print its table
    make test       # the measurements' own tests, then signoff run on each configuration (the logic bench and the flow among its benches)

The project needs `signoff`, the sign-off tool installed on the machine, to judge every row. Its last
line is the verdict, and only SIGNOFF PASS is signed off. Today both `signoff/hamrot.toml` and
`signoff/rotor.toml` end SIGNOFF PASS, and `signoff/pending` holds no row. `signoff run --release`
of both configurations, run once in the clean clone of commit e454d88 after its CI run, also ended
SIGNOFF PASS. CI (`.ci/run`) installs
what it uses and calls `make test`. The datasheet's plots (`make datasheet-plots`) need matplotlib
(`python3 -m pip install matplotlib`) and are not part of CI.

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
| recorded runs | `runs/` |

## Run times

These are the CPU seconds of each run in the CI run of commit e454d88 (one ngspice thread a run), at
tt, ss and ff where a bench runs at all three:

| bench | record | CPU, s |
|---|---|---|
| filter (XSPICE logic) | 30 us | 93 to 109, over the three corners and the ten mismatch samples |
| filter_cells (logic as transistors) | 22 us | 249, 273, 244 |
| wakeup | 30 us | 96, 100, 100 |
| testmode | 36 us | 85, 85, 85 |
| power (logic as transistors) | 7 us | 82 |
| powerdown (logic as transistors) | 8 us | 55 |
| model (block runs, a 15 us reference and the model runs in Icarus, every child process) | 15 us | 160, 165, 159 |
| rotor (signoff/rotor.toml) | 5.2 us | 63, 66, 57 |
| startup (bias only, three records) | up to 100 ms | 20 |
| logic (Icarus, three runs) | | 39 |
| flow (OpenROAD, two cores) | | 72 |

The flow bench has since taken on the routed netlist's proof and Icarus runs, and took 178 s of CPU
in the run quoted under "Routed netlist" (132 s of it in the flow's stages).

The faults rerun their rows: the start-up and model faults at every corner, the logic fault once.
The whole clean-clone CI run (`bash .ci/run` with an empty HOME, which calls `make test`) took
16 min 52 s on 8 cores. `make review-r4` records the whole-circuit runs at ss alone
(`runs/r4_cpu_ss.txt`); filter_cells is the longest, at 306 s.

The records in `runs/` that come from make targets name their run. `r1` and `r9` (test buffer and
rotor switches) were recorded on the first circuit and their blocks have not changed since. `r5`
(rotor free decay on the schematic with estimated wire loads) is from the first circuit and is
replaced by the rotor configuration's own bench.

## Open items

Every row and part of the specification is built, and `signoff/pending` holds no row. These are
known and are not rows:

- The model reads 0.20 to 0.23 dB above the transistors, for a reason not yet isolated.
- VCMI dips to -0.12 V for about 0.2 us after EN, before its 1.27 V kick (wakeup record at tt, ss and
  ff not read).
- Mismatch runs at tt only.
- Only the rotor is drawn.
- The routed netlist's rows (logic_routed, logic_routed_reset, logic_routed_equivalent) have been run
  with `signoff sim` but not yet in a clean-clone CI run.
- The routed phase generator's signal pins are on the pin purpose alone (18 markers of the kit's pin
  check in `runs/flow_drc.txt`).
- No slack is reported for the phase generator's paths between registers.
