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

Every figure below comes from the schematic view (xschem netlists with junction areas and estimated
wire loads; the phase generator synthesised to sky130_fd_sc_hd) in the CI run `signoff run
signoff/hamrot.toml`, at the three locked corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, passives high)
and ff (1.98 V, 85 C, passives low). Nothing has been drawn or extracted yet.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| centre frequency | 0.95 to 1.05 MHz | 0.9957 | 0.9960 | 0.9954 | filter |
| -3 dB bandwidth | 170 to 230 kHz | 203.6 | 202.4 | 205.4 | filter |
| centre gain | at least 12 dB | 15.86 | 14.13 | 17.63 | filter |
| image rejection | at least 18 dB | 22.27 | 22.33 | 22.19 | filter |
| image rejection, 10 mismatch samples | at least 18 dB | 22.27 worst | | | filter |
| selectivity (main function) | at least 0 dB | 14.47 | 14.52 | 14.39 | filter |
| gain within 1 dB after EN | at most 10 us | 5.69 | 5.69 | 5.69 | wakeup |
| common mode within 10 mV after EN | at most 10 us | 1.25 | 1.63 | 1.25 | wakeup |
| active power, buffer off | at most 0.8 mW (tt) | 0.157 | | | power |
| power-down current, clock stopped | at most 1 uA (ff, 85 C) | | | 0.085 | powerdown |
| test-mode prediction error | -1 to 1 dB | 0.085 | 0.098 | 0.096 | testmode |
| smallest loop phase margin | at least 45 deg | 80.5 | 80.8 | 79.3 | loops |
| bias start-up | at most 10 us | 1.02 | 1.26 | 0.79 | startup |
| input noise, estimate (stretch) | at most 20 uV | 14.0 | 12.4 | 15.1 | noise |
| image mirror at +1.1 MHz (project row) | at least 18 dB | 71.3 | 70.3 | 72.1 | filter |
| wake-up record settled: drift of the final window (project row) | at most 2 mV | 0.0004 | 0.00001 | 0.0002 | wakeup |

The mismatch row runs ten fixed-seed samples at tt; the worst image mirror among them is 51 dB below
the channel, so the image's own response (22.3 dB) decides the row. The last two rows are the
project's own, kept from the second review of the plan (`doc/design_review.rst`). Each whole-circuit
run takes 2 to 4.7 minutes of CPU on one thread at ss (`runs/r4_cpu_ss.txt`), and a whole CI run
about 12 minutes on 8 cores. Rows not built yet are listed in `signoff/pending` and below.

The review runs in `runs/` add block figures at the corners: the test buffer's gain is 0.979 to 0.982
over VCM +- 100 mV at ss and ff (R1); the transconductor's tails keep 111 mV or more at ss with the
inputs 30 mV off VCMI (R2); the rotor's alpha1 is 0.855 held and 0.851 to 0.853 rotating, a carry of
0.18 to 0.23 dB (R5); the C_R share error is at most 0.03% at ss (R9).

## Pins

| pin | direction | description |
|---|---|---|
| VDDA, VSSA | supply | analog, 1.62 to 1.98 V |
| VDDD, VSSD | supply | phase generator, 1.62 to 1.98 V |
| CLK | input | 8 MHz clock; the centre is f_clk/8 |
| EN | input | enable; low powers every analog block down at once and clears the phase generator, with or without a clock |
| TEST | input | test mode: rotation held in state 0, so the pass-band folds to DC |
| TBUF, TSEL1:0 | input | test buffer on; selects the I pair (0), the Q pair (1), VCM (2) or the bias monitor (3) |
| INIP, ININ, INQP, INQN | input | mixer I and Q, common mode at VCMI +- 30 mV |
| VCMI | output | input common-mode reference for the mixer, high impedance |
| OUTIP, OUTQP, OUTIN, OUTQN | output | history capacitors H0 to H3: zero-IF I = OUTIP - OUTIN and Q = OUTQP - OUTQN, valid at the end of PB, at most 100 fF load |
| TOUTP, TOUTN | output | test buffer, 10 pF load |

The outputs are valid at the end of each PB (4 MS/s). After EN rises, the phase generator holds
precharge until 16 clocks after its two-flop synchroniser, then starts the rotation.

## Test mode

In test mode the tester applies +5 mV and -5 mV differential on I and Q, reads TOUTP - TOUTN through
the buffer as its mean over whole updates, and takes the difference of the two readings over 10 mV as
the DC gain. The centre gain in normal mode is predicted as that DC gain plus a fixed correction of
-0.24 dB: the integration window at 1 MHz (-0.91 dB) less the ramp of a held history capacitor within
each update (+0.67 dB), both at alpha1 = 18/21. Larger test levels read the secant gain of the
weakly inverted pair (`make review-r8`).

## Using the repository

Two commands on a fresh machine of this kind (ngspice, xschem, Yosys, Icarus and the SKY130 kit under
PDK_ROOT are installed there):

    make            # build every netlist from source, then run the whole filter at tt and print its table
    make test       # the measurements' own tests, the logic's test, then signoff run on each configuration

The project needs `signoff`, the sign-off tool installed on the machine, to judge every row. Its last
line is the verdict, and only SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN: every row that
is built is met, and the parts below are open in `signoff/pending`. CI (`.ci/run`) installs what it
uses and calls `make test`.

| what | where |
|---|---|
| leaf cells (xschem, with symbols) | `xschem/` |
| top level | `spice/hamrot.spice` |
| phase generator | `rtl/phasegen.sv`, synthesised by `flow/synth.tcl` |
| testbenches (plain ngspice decks) | `benches/` |
| measurements of the benches, and their tests | `measure/`, `tests/` |
| sign-off configuration, locked limits, open items | `signoff/` |
| design review, design failures | `doc/design_review.rst`, `doc/failures.md` |
| recorded review runs | `runs/` |

The long records (filter, wakeup, testmode) run the phase generator as its synthesised gate-level
netlist in XSPICE gates (`benches/hamrot_gates.spice`); the power and powerdown benches run its
sky130_fd_sc_hd transistors. Every bench prints its CPU time as cpu_s.

## Open items

Not built yet: the real-number model and its agreement row, the phase generator's bench and flow and
their rows, the drawn rotor with its DRC, LVS and extraction, the datasheet, and the planted faults
that come with the layout, the model and the logic. The crossed-corner runs come with closing the
corners. `signoff/pending` lists each with its reason.
