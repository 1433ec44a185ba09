# Design failures

Each entry is a failure met while designing, with its cause and fix. Figures come from the schematic
runs named in each entry.

## First circuit

### Transconductor and common-mode feedback

- **CMFB amplifier railed.** The replica output sat at 1.74 V because the error amplifier's tail was too small for the ratio of its diode loads. Fixed with a 16/2 tail and a 27/8 diode (cmfb).
- **Output resistance stuck near 8.6 MOhm.** A single nfet_01v8_lvt's output resistance did not rise with L at the transconductor's current in the model. Fixed by stacking two lvt devices (4/4 under 16/1) as each NMOS input (gm_cell). At ff, 85 C the output resistance is still 8.4 MOhm, under the 10 MOhm budget; the filter bench shows the bandwidth at 205 kHz there.
- **g fell 2.8 dB at ss.** The L = 8 um tails did not track an L = 2 um bias mirror (0.51 times the current against 0.71). Fixed by giving the bias mirror L = 8 um too (bias).

### Bias

- **Start-up overshoot.** A strong start-up kick drove the bias current to 7 uA, and it took 3 us to recover with a 1 uA core. Fixed with a start-up node that is kicked on the EN edge and drained once the core runs, an 8 uA core and shorter L in the multiplier pair.
- **Slow VCM precharge at ss.** The VCM amplifier slewed the 42 pF precharge load in about 1.5 us. Fixed with a follower that sources hard while VCM is low; the reference drop was retrimmed for its injection.
- **VCMI kicked to 1.45 V at enable.** The gm tails' source nodes rise from 0 V at enable and pull VCMI up through the input capacitance. A two-diode clamp limits it at tt and ff; at ss VCM, VCTRL and VCMI still settle in 2.1 to 2.5 us against a 1.5 us target. The wakeup bench measures the effect on the whole circuit.

### Rotor and clock driver

- **Delay lines too slow.** With 20 kOhm and 0.1 pF the break-before-make gap was 3.4 ns at tt and 5.5 ns at ss (limit 5 ns), and 60 kOhm with 0.2 pF made the PA/PB gap 15.5 ns at tt. The long-channel sense inverter switches near 0.55 V, so it crosses at about 1.2 RC rather than 0.69 RC. Fixed with 10 kOhm and 36 kOhm.
- **Driver leakage.** A pfet_01v8 of 0.84/0.15 leaks 37 nA at ff, 85 C. Every driver pfet has L = 0.25 um (6 pA).
- **Duplicate device name.** ngspice stopped with "device already exists" because the NAND and the output inverter of one channel both had a device MROT0BP. The NAND's devices were renamed.

### Test buffer

- **Follower headroom at ss.** With W = 20 to 40 um at 5 uA the current source kept only 60 to 100 mV at ss, -40 C with the input at 0.7 V, since the lvt V_SG is 0.68 to 0.72 V there. The followers are 120/1 um at 4 uA (weak inversion, 169 mV of headroom beyond VDSAT at VCM = 0.6 V).

### Phase generator

- **Hold race in the flip-flops as transistors.** PA and PB were both high from the third update on, because the bench's 1 ns clock edge went straight into the kit's flip-flops (no parasitics in their netlists) and new data raced through the master latch. Fixed by a clock buffer ahead of the flip-flops at synthesis.
- **Gear integration breaks the kit's flip-flops.** With method=gear the flip-flops toggled on the falling clock edge and PRE was never released. Benches with the flip-flops as transistors keep the default trapezoidal integration.
- **Synthesis check.** check -assert reported outputs with no driver until the Liberty cells were read as blackboxes first.

### Whole circuit and benches

- **Whole-circuit run too slow with the logic as transistors.** A 30 us filter record ran at about 2 us a minute at tt (about 15 minutes): the phase generator's 667 transistors are 72% of the devices, and the circuit has 4,995 equations. Fixed by running the synthesised netlist as XSPICE gates in the long records (filter, wakeup, testmode) and the KLU solver; the filter record then takes about 200 s at each corner. Power and powerdown keep the transistors.
- **Gate-level netlist under d_cosim lost count.** With Icarus inside d_cosim and the analog core attached, PRE was released after 15 clocks instead of 18 and every output went unknown, while the logic alone ran correctly. The cause was not established. The synthesised netlist is now flattened to Yosys's simple gates and run as XSPICE primitives, which release PRE at the 18th clock.
- **Loop gains came out as noise.** With four broken copies of the loops (four 1 GH and 1 GF pairs) in one matrix, the CMFB loop gain jumped by 200 dB between points at tt. One copy per loop, with the rotor's state switched between .ac runs, gives clean data.
- **Hand runs at the wrong supply.** flow/simulate.py put the corner's header after the title, so a deck's own .param vdd default won and ss runs ran at 1.8 V. The corner's parameters now come last, as in a sign-off run.
- **Pass-band fit biased by the integration window.** A bare first-order pole fitted to the four in-band tones read an ideal rotor's centre 4 kHz low and its bandwidth 1% narrow, because the integration window tilts the pass-band by 0.5 dB across 300 kHz. The fit now includes the window's response and reads the ideal centre within 0.3 kHz.
- **Reversed rotation gave no figure.** A record with the rotation reversed made the pole fit fail, so the bench would have stopped rather than failed its rows. Selectivity now uses the fitted gain at f_clk/8 and the image's power on both sides, and reads -57 dB on such a record.
- **A settled drift read as a unit slip.** The row wakeup_final_settled failed its first CI run because the sign-off tool took a drift of 0.0004 mV against a 2 mV limit for a figure printed in the wrong unit. The drift really is that small in a settled record, so the wakeup bench lists final_drift_mv as printed as it is.
- **alterparam and reset lost the kit's model parameters.** A deck that changed a parameter between transients with alterparam and reset ran its second transient without the models' parameters. The testmode bench is therefore one 36 us record in three parts (+5 mV, -5 mV, then the centre tone), and the loops bench switches the rotor's state with an alter on a plain source between .ac runs.

## Corners, mismatch and the drawn rotor

### Benches and measurements

- **Behavioural mixer sources stalled the test-mode record.** Floating B sources on VCMI whose value read other nodes (the test levels and the tone's envelope) took about 30 Newton iterations a time point after EN, so the testmode record at tt ran for more than 16 minutes of CPU instead of about 4. The mixer stand-in (`benches/mixer.spice`) uses linear controlled sources instead: 82 s at tt.
- **The image's reversal left a transient in the fit.** Reversing the -1.00 MHz image at 18 us starts the pole's own transient, and with only the first 4 us after it dropped, the mirror of an ideal rotor read 55 dB instead of an infinite rejection. What is left of the transient is now fitted as a decaying tone at the pole found by a first fit: the ideal rotor's mirror reads above 80 dB and its image within 0.02 dB of its lone-tone response.

### Phase generator

- **A flip-flop lost its state inside one time step.** With the phase generator as the kit's cells (netlists with no junction areas or wiring), ngspice took a whole clock edge in one 280 to 600 ps step, and the master latch of a rotation flop flipped with its D input steady. The old one-hot ring could not recover, so two, then four, history capacitors were shorted together and the gain collapsed. The cells' nodes hold a few fC, below ngspice's default charge tolerance, so the step control ignored them. Fixed with breakpoints every 0.25 ns over the first 1.75 ns of each clock edge (`benches/clock_edges.spice`) in every deck that runs the cells as transistors, and a self-correcting ring.
- **The slow corner was not safe either.** With default steps the new logic at ss also took an extra ROT bit at 6.56 us. The ring recovered within three updates, but the record counted 6 rotation faults. Same fix.
- **A PWL clock with a repeat lost breakpoints.** Some edges of a PWL clock with `r=` got no breakpoint, and PA's delay scattered by 62 ps at tt. Two idle pulse sources give the breakpoints instead.
- **A tighter charge tolerance cost too much.** chgtol=1e-16 resolved the edges too but took 636 s at ss. Not used.
- **Icarus cannot force an automatic variable.** The logic test forces a static one.

### Bias and transconductor

- **Pull-up beside the edge capacitor overshot.** With the 0.42/10 pull-up added to the start node and the EN-edge capacitor kept, the start node reached 1.6 V, the bias current overshot to 2.2 times its final value, and the EN-step settling at ss rose from 1.26 to 1.70 us. Fixed by removing the capacitor and giving the start-up device L = 2 um: 1.13 us at ss.
- **Drain device too weak against the pull-up.** At 8/1 the device that drains the start node once the core runs left it at 50 mV at ff, close to turning the start-up device on. Fixed with 16/1 (19 mV).
- **A 0.42/20 pull-up fell in a bad model bin.** At ss its bin fails the BSIM parameter check (negative Pclm) without ng_nomodcheck. L = 10 um is used.
- **A wider or shorter PMOS tail gave no headroom.** On the same VBP a tail keeps its current density, so 22/4 gave 17 mV and 88/8 or 44/4 doubled the current with negative margin. Halving the density of the whole VBP family gave 44 mV but slowed the bias start-up to 2.81 us at ss. Fixed by widening the input pfets to 72/8 (51 mV at ss).

### Drawn rotor

- **A spread C_R plan went over its budget.** The schematic's plan put each C_R's units two pitches apart across a 15 x 9 array. At about 0.16 fF/um of route that is about 210 um of wire a C_R, well over 40 fF. Fixed by clustering the C_R units around a switch hub at the array's centre (21 x 7 array) with the connect and reset gates in the hub.
- **The MIM top-plate contact added 22 fF a unit.** The generator's full top-plate contact extracts about 22 fF to its own bottom plate. A 0.32 um contact strip (`ccov 1`) brings it to about 2.9 fF.
- **Rows too close.** Abutted rows put the MIM plates 0.4 um apart (capm.2a needs 0.84 um) and the bottom-plate contacts 0.12 um apart (m4.2). Fixed with a 16.5 um row pitch and metal 3 filled between rows.
- **Guard rings shared between unlike devices.** Rings shared between nfets of different widths put contact rows at different heights and broke licon and mcon spacing. Ring sides are shared only between like devices, unlike ones sit 2.05 um apart, and the hub is built in two tiers.
- **A stale Magic cell.** Magic loaded the previous run's rotor.mag and drew over it, which gave LVS shorts. The script deletes old .mag and .gds files first.
- **Metal notches.** Path corners and via pads wider than their rails left m2.2, m3.2, m4.1 and m5.1 errors. Segments run on by half a width, and rails and jogs are as wide as their pads.

## Model, logic bench and flow

### Model and its bench

- **The rotor's test currents moved VCM.** The first block run read the transconductor's output resistance as -41 kOhm and its output capacitance as 25 pF. The 1 A AC test currents of the rotor copies drove their nets to kilovolts, and those copies shared VCM with the transconductors. The rotors now sit on a copy of VCM made by a unity controlled source, and the output resistance then read 71 MOhm at tt.
- **Measures that could not be read back.** ngspice printed the `.meas` results of the switch delays but the control section could not use them as vectors. The delays are now read from the driver's waveforms by `measure/model.py`, which has its own tests.
- **A case statement on a string in Icarus.** The parameter reader's `case (name)` failed at run time with an operand width error and went on with the defaults. It is an if/else chain now, and an unknown name stops the run.
- **No tones, no run.** A free decay wrote an empty tone file, which the bench refused as garbled. The tone file is given only when there are tones.
- **A cell missing from the command bench.** Without testbuf in the bench's cell list the whole-circuit reference stopped at an unknown subcircuit. Every analog cell is listed.
- **An unstable step for a floating X node.** The explicit step of the model's first version went unstable for an X capacitance below step/(2 r_out), about 0.06 fF at the first default parameters. The step became the exact solution for a current held over the step, and is now a backward-Euler step of each X with its joined nodes, which is stable at any capacitance as well.
- **The history node read beside a driven X.** The first block deck read the H node (8.89 pF at tt) on the same rotor copy whose X0 took a 1 A test current, and the off switches coupled it in. The noise bench reads it on a copy of its own, 9.24 pF. That figure only checks the model's set C_H, so no row moved.
- **Copies of the project's decks.** The model bench first carried its own copies of the rotor bench and of the noise bench's node measurements. It now runs `benches/rotor.sp` and `benches/noise.sp` themselves, with the sign-off netlist's cells in place of their includes, and the noise deck gained the output resistance and the X node.
- **Magnitude in place of the in-phase transconductance.** Taking g as the magnitude of the complex gm at 1 MHz, as the noise estimate does, adds the gate-drain feedthrough and raised the model's gain error by 0.02 to 0.03 dB. The model took the in-phase part until the two causes below were found.
- **Default parameters that did not give their own pole.** The first defaults (8.8 pF, 2 MOhm, 60 fF) gave an effective pole of 0.839, not the 0.850 they were meant to. The defaults are now the model bench's figures at tt.
- **Defaults left from an older circuit.** The model's defaults were the model bench's tt figures of the circuit before the wider NMOS inputs and the redrawn rotor (g 43.45 uS against 50.89 uS). The bench always passed its own parameter file, so no row ran the model as a user receives it, and with no file it read 1.17 dB (wide) and 1.02 dB (narrow) below the transistors at tt (`runs/model_shipped_before.txt`). The bench now also runs the model with no file (rows model_shipped and model_shipped_narrow at tt), the defaults are the tt figures that the bench wrote (`tests/cases/model/params_tt.txt`), and `tests/test_model.py` holds the two within 0.01 dB. The same run reads +0.036 and +0.024 dB.
- **Output resistance read with one output driven.** The model read 0.20 to 0.23 dB above the transistors at every corner. The noise deck drove one output of a transconductor at rest, which mostly moves the tail nodes that both inverters share, and read 70.7 MOhm at 1 MHz at tt (27 MOhm at 0.6 MHz, negative at 1.4 MHz). The filter's differential state drives both outputs in opposite phase, and there the transconductor leaks through 9.7 MOhm, which a free decay of the rotating extracted rotor shows as well (106 us in PA, 91 us in PB). The same drive read 27.6 fF of the transconductor's drains against 31.8 fF. Setting C_H to the rotating run's pole had hidden the leak in a C_H of 9.16 pF against the 9.34 pF measured, and together these left the gain 0.16 dB high. The deck now drives both outputs in opposite phase, and C_H is the measured node with its 100 fF pin. The model's own pole is printed beside the transistors' (0.8526 against 0.8523 at tt).
- **C_R left with the rotator's drop.** While the input current flows into H, C_R sits above H by the drop across the rotator, and at the end of PA it carries that excess off: 0.57% of an update's input at tt, or 0.05 dB. The extracted rotor and clock driver with ideal transconductors took 0.49% less input per update than an ideal switched-capacitor netlist with the same capacitances and delays, and the rotator's 1127 Ohm with the connect gate's 542 Ohm in that netlist take 0.56%. The noise deck now reads both on-resistances on rotor copies, the model steps each X with its joined nodes through them by backward Euler, and it takes the magnitude of g again, since the history capacitors integrate the feedthrough too (0.02 dB the other way). The model then reads +0.020, +0.024 and +0.021 dB at tt, ss and ff.

### Logic bench

- **The RTL cannot be reset-tested from time zero.** With EN low from the start, `always_ff @(posedge CLK or negedge EN)` sees no edge in Icarus, so the RTL's registers stay unknown until the first clock. The netlist's flops clear on the level, as the silicon does, so the reset test runs on the netlist.
- **A reset test that never armed.** For the power-up order with EN low from time zero, the test waited for an EN edge that never came. It waits for the level.
- **Test-mode checks one phase off.** The first draft read test mode one phase early. The bench waits for PB first.

### Flow

- **Delay buffers with DRC markers.** Magic's DRC of the first routed phase generator gave 34 licon.8a markers. The resizer had used `clkdlybuf4s15_1` as port and hold buffers, and that cell's own GDS gives 2 markers. `DONT_USE_CELLS` leaves the clkdlybuf4s cells out, and Magic reports none.
- **No slack for each corner.** The flow's final report and metrics give only the worst slack over both corners. A hook after the final report writes each corner's slack, which the measurement checks against the flow's own worst within 2 ps.
- **DRC reports written nowhere.** The first `make flow-drc` gave no count from any KLayout deck, while KLayout itself ended with status 0. The decks were given a relative report path, which KLayout takes from the GDS's folder, and that folder had no such subfolder. `flow/orfs/drc.sh` passes absolute paths, and the record says "no count: the run failed" wherever a report is missing.
- **Upsets that missed the routed registers.** The first run of the logic bench on the routed netlist counted 15 failures, each an upset of ROT that did not take. The flow puts a buffer between every register and its output port, so a force on ROT changed the port alone and the registers went on as before. The bench now forces the nets that the registers drive, which `flow/upset_nets.py` finds by tracing each output back through its buffers, and the routed netlist passes with no failure.
- **A proof that paired unrelated nets.** The first equivalence run of the routed netlist against the synthesised one left PA, PB and PRE unproven, because only the ports were paired: after flattening, the register nets had taken names from cell pins. Keeping every name instead left 48 of 60 points unproven, since both netlists number their own cells and nets (`_35_`, `_00_`) and equiv_make paired nets that had only a name in common. `flow/equiv.tcl` splits the register vectors into bits and hides the numbered and pin-derived names, so only the ports and the registers with their RTL names are paired, and all 18 points are proven.

## Quiet wake-up and power-down, tail headroom

### Power-down states

- **SP at VDDA with the inputs at VSSA draws current.** The first plan held SP at VDDA and VCMI at VSSA in power-down. The phase generator's reset state keeps rotation state 0 and precharge on, so X, H and VCM are joined, and VCM is pulled to VSSA: the input PMOS, fully on with their gates at VSSA, would have carried current from SP through the rotor to VSSA. VCMI is parked at VDDA instead (a weak pull-up, 0.42/4), so the input PMOS are off with SP at VDDA, and the NMOS inputs hold X at VSSA with SN.
- **VCMR below VSSA.** With VCMI driven by a buffer, its reference node VCMR took the VBP step at enable through M7's gate-drain capacitance and reached -0.24 V at tt. A 1 pF MIM capacitor on VCMR keeps it above -1 mV.

### Common-mode feedback at wake-up

- **The CMFB held the tail off for 1.3 us.** In power-down the replica output RO sits at VSSA, so at enable the error amplifier gave all its current to the wrong side and VCTRL stayed near 0.35 V while RO charged from 1.5 uA into its 2.45 pF. The NMOS tails were off, the common-mode current pushed VCM 40 mV high through precharge, and the CMFB woke only at 1.75 us (tt) and 3 us (ss), around the release of PRE, where it kicked VCMI by 10 mV and SN to 1.37 V. Widening the NMOS inputs made it worse (VCTRL held until 2.5 us at tt, RSN at -132 mV). RO is now held at VCM while PRE is high, so the amplifier is balanced from the start.
- **The CMFB sense lagged the inputs.** The four 520 kOhm resistors into the sense node and its 6 pF of gate gave a 0.77 us time constant, and CMS lagged VCMI by 0.2 to 0.5 us at enable. They are 130 kOhm now (0.2 us), which costs 0.07 dB of gain against the 1 kOhm mixer.
- **VCTRL moved when precharge ended.** With RO held at VCM the error amplifier is balanced, and its diode then gave the replica's NMOS tail only 77% of the replica's PMOS current, because it was sized for 1.35 times the tail's current density. VCTRL rose 14 mV after PRE was released, and the output common mode took 3.69 us to settle at tt. The diodes are 40/4, which gives the replica tail the PMOS current at balance within 1 mV of VCTRL at every corner.

### Benches

- **A figure near zero taken for a missing unit prefix.** The power-down record's highest node is 1 mV above VDDA at ff, which the sign-off tool took for a figure printed without its prefix. The bench lists it, with the wake-up record's highest node, under as_printed.
- **A unit test that needed the build.** The model bench's test of a failing reference run read the real reference deck, which includes the built phase generator, so the first clean-clone CI run of this change stopped in the unit tests. The test gives the bench a deck of its own.
- **CI over its time.** The first clean-clone CI run that passed took 28.9 minutes on 8 cores. signoff starts the runs in the order of the rows, so the three longest runs (filter_cells, 470 to 510 s each) started last, the model bench ran its three ngspice and four Icarus runs one after another, twice over in the faults, and the rotor deck took steps of 0.2 ns. The filter_cells rows now come first among the project's rows, the model bench runs its children side by side, the model's dense sweep for the datasheet (79 tones over 60 us in Icarus, 47 s of CPU, a third of the bench) runs in `make datasheet-plots` alone, the rotor deck takes steps of up to 5 ns (the same pole within 1e-7 at 2.6 times less CPU), and the drawn rotor's configuration runs beside the whole circuit's. A configuration of its own for filter_cells, run beside the whole circuit, shortened the wall time to 22.3 minutes but put up to 14 simulations on 8 cores, where each run's CPU time grew by up to half, and CI took 146 to 161 minutes of CPU. That configuration was dropped again.
- **A floating gate in the VCM buffer.** The first CI run with the power-down record at every corner read 14.3 uA of power-down current at ss (0.43 uA at tt, 0.091 uA at ff). The gate of the VCM source follower (VG) had no power-down state. At ss it kept 0.74 V for tens of microseconds after EN fell, so the follower went on driving VCM against its pull-down. VG, the VCM reference, the VCMI reference, the buffer's tail and its mirror gate are now pulled to VSSA while EN is low, and the row powerdown_every_corner holds the power-down current to 1 uA at every corner. The current at ss is then 0.016 uA after 11 us.

### CI time

- **CI over its time on a slower machine.** The clean-clone CI run of commit 64a14e4 took 39.7 minutes of wall time and 221 minutes of CPU on 8 cores here, where the runner that landed it had taken 25.6 minutes. Every run took about 1.5 times its CPU time alone (the filter at tt 408 s against 272 s), and a run of commit f2751c8's filter bench on the same machine took 242 s, so the machine, not the circuit, set most of it. The filter_cells runs start last, after every locked row's runs, and set the wall time. With the two shorter decks below and the unit tests run beside the sign-off, the CI of commit 9842223 took 35.1 minutes and 204 minutes of CPU here, still over the budget of 25 minutes and 150 minutes. It is listed under the README's open items.
- **A start-up deck that simulated its bias three times.** The startup bench held three copies of the loaded bias, one for each record, and each of its three transients simulated all three. The deck now has one copy and alters its supply and EN sources between the transients. At tt the three records agree within 0.1 nA at nine points across each, the start-up figures of the CI run are the same at all three corners, and the run takes 19.5 s of CPU in place of 87 s alone.
- **A filter record too short for its fit.** To save CPU the filter record was cut from 30 us to 22 us (image reversed at 14 us, 7 us and 3 us dropped), as filter_cells runs it. At tt the gain read 17.40 dB against 17.51 dB and the band 209.9 kHz against 206.4 kHz, and dropping one more microsecond moved them by 0.09 dB and 3 kHz. The fit has 48 samples for 23 tones there. On a synthetic ideal rotor the short plan reads the image within 0.003 dB, as the long one does, so the difference most likely comes from the circuit's own start-up beyond the pole's decay, which the fit does not model and the short record does not leave behind. That was not isolated. The filter keeps its 30 us record. The filter_cells record has the same weakness, and only its gain is a row.
- **Rows that cannot be put first.** Listing the filter_cells rows in a file included before the locked limits, or its bench before the filter bench, did not change the order: signoff still started the filter runs first. The order follows the rows, the locked ones first.
- **The wake-up record ran longer than it needed.** Every figure of the 30 us wake-up records of the three corners is the same when they are cut at 20 us, and the final gain differs by less than 0.001 dB, so the record now ends at 20 us.

## Second bandwidth

- **Subcircuits that lost their last pins.** With the join and hold gates the rotor's and the clock driver's pin lists grew past one line, and xschem continues a long `**.subckt` line with a `*+` line. The Makefile's sed uncommented the first line only, so the subcircuits ended before HLD and HLDB. The sed now restores the continuation as well.
- **Narrow test-mode parts too short.** With 12 us parts in narrow mode, the testmode measurement read -0.09 dB on a synthetic ideal rotor, because the narrow pole (2.2 us) had not settled from the previous part. The narrow parts are 14 us, which reads -0.03 dB there (16 us would read -0.01 dB for 6 us more of record).
- **A final window too close to the mode change.** The narrow-to-wide record's final window first began 4 us after the change, while the gain still moved, and the step read 0.14 dB short on the synthetic record. The record now runs 10 us past the change, so its 4 us window begins 6 us after it.
- **A redrawn rotor that kept its pattern.** The C_R wiring was redrawn with every C_R routed alike and the connect and reset lines crossing each C_R once, and the filter bench still printed a 40.4 uV rotation pattern at tt in both modes (`runs/l5_pattern_before_shields.txt`). The coupling of each net to every switching line in the extraction showed the cause in the strip under the array: the lowest H bus ran 0.65 um from the RT0B bus and took 1.2 fF from it, against about 0.1 fF for the other three, so H3 moved by about 0.2 mV in state 0 alone. A VSSA line in metal 2 beside RT0B did not help much (0.70 fF), because the fringe to RT0B came from above. A second one in metal 3 over RT0B brings H3 to 0.067 fF, and the pattern to 5.0 uV (wide) and 3.5 uV (narrow) at tt.
- **A figure that read as a missing prefix.** The mode changes' drift of the final window is about 0.01 mV, which the sign-off tool took for a figure printed without its prefix, as it had the wake-up record's drift. The wakeup bench lists mode_drift_mv under as_printed.
- **Tests of the old record formats.** The command-line tests still wrote one-mode filter, wake-up and test-mode records, so the first unit-test run after the two-mode records failed in four of them. They now write the two-mode records as the decks do and check the narrow figures too.

### CI time

- **The narrow mode doubles the long records.** The filter record grew from 30 to 46 us, the wake-up records from 20 us to 32.5 and 30.5 us, and the test-mode record from 36 to 72 us, and the model bench runs a longer reference and two more model runs. Three steps were tried against the CPU this costs. A longer maximum time step (10 and 20 ns against 5 ns) left the filter's CPU time where it was. Running both modes in one record, rather than a record of its own for the narrow mode, shares each record's wake-up and settling. A relative tolerance of 3e-3 in place of 1e-3 gave the same centre, bandwidth and gain on the filter record at tt, the image within 0.001 dB, the mirror within 0.05 dB and the rotation pattern within 0.03 uV, for 35% less CPU, and the whole-circuit decks use it. On the machine of that CI run, CI still took more than the project's budget; on a later machine the same CI took 14.2 minutes and 79.5 minutes of CPU (README, Run times).
- **A crossed-corner run that timed out.** The crossed corners ran beside the mismatch run and a CI run, so up to 16 simulations shared 8 cores, and the filter record with the logic as transistors at ff, -40 C, 1.98 V did not finish within its 40 minutes. Rerun beside fewer runs, it took 2275 s of CPU and met every row there. It is the slowest of these records, as it was in the crossed run before this change (931 s against 580 s at ss, 85 C). The crossed corners and the mismatch run should run alone.
