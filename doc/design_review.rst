HAMROT design review
====================

The plan of the charge-rotation filter was reviewed before any circuit was drawn, by reading and hand
calculation, and a second time later against the same plan. This table keeps what each review found,
how the design answers it, and which run or test shows it. Severity is the reviewers' own. Every run
named here is kept in the repository: CI benches are in ``signoff/hamrot.toml``, review runs are make
targets whose output (failures too) is recorded under ``runs/``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 follower needs about 0.9 V of V_SG at ss, 1.62 V, -40 C, so with its gate near
       0.8 V its source would sit above the supply and the test read fails.
     - high
     - The buffer is two pfet_01v8_lvt followers, 120/1 um in weak inversion, with their wells on
       their sources; VCM is about 0.6 V, and the buffer only has to follow VCM +- 100 mV.
     - ``make review-r1`` (``runs/r1_testbuf_dc.txt``): gain at least 0.97 at ss and ff with 10 pF;
       the testmode bench at every corner in CI.
   * - R2
     - With the inputs at VDDA/2 the PMOS tail of the transconductor has 0 to 60 mV left at ss,
       1.62 V, -40 C, and g falls 2 to 6 dB.
     - high
     - The IP drives the mixer's common mode through the output VCMI, a replica of the NMOS input
       stack, so both tails keep their headroom at every corner.
     - ``make review-r2`` (``runs/r2_gm_headroom.txt``); filter.gain_db at ss in CI.
   * - R3
     - With EN passing a synchroniser first, a host that stops the clock as it drops EN leaves the
       analog blocks on (about 140 uA), and start-up waits for clock edges.
     - high
     - EN acts on the analog blocks directly and clears the phase generator asynchronously; only
       the release of PRE is synchronised.
     - The powerdown bench (clock stopped 10 ns before EN falls, ff, 85 C) in CI; the logic bench
       (``benches/logic/bench_phasegen.sv``, row logic_bench) drops EN with no clock edge and checks
       that PRE, PA, PB and the rotation clear at once.
   * - R4
     - Each whole-circuit run with the phase generator as about 700 transistors takes 5 to 10
       minutes, so CI cannot finish in 30 minutes.
     - high
     - The long records (filter, wakeup, testmode) run the synthesised gate-level netlist as XSPICE
       gates; power and powerdown keep the cells' transistors. Every bench prints cpu_s.
     - cpu_s of every bench in the CI log; ``make review-r4`` (``runs/r4_cpu_ss.txt``) records the
       whole-circuit run times at ss.
   * - R5
     - The transconductor output node carries its charge to the next history capacitor at every
       update, in normal mode only, so the test prediction drifts by up to 1 dB.
     - medium
     - The rotor sits beside the transconductor outputs with small gates; the whole X node is about
       37 fF (under 40 fF), and the remaining carry is in the test-prediction budget.
     - ``make review-r5`` (``runs/r5_rotor_alpha.txt``): held and rotating alpha1 and their gain
       difference; the testmode bench at every corner in CI.
   * - R6
     - The bandwidth window is alpha1 = 0.835 to 0.875, and every leak lowers alpha1.
     - medium
     - The unit ratio is 18:3 (alpha1 = 0.857 ideal, about 0.852 with the carry).
     - filter.bw_khz at all three corners in CI.
   * - R7
     - A bench with tones at exactly +-1 MHz cannot see the I/Q mirror of the image inside the
       channel.
     - medium
     - The image tone is at -1.1 MHz, no tone's mirror lands on another tone, and image_db is the
       worse of the image's own response and its mirror.
     - ``tests/test_filter.py``: a synthetic record with the Q transconductor scaled by 0.74 reads
       16.5 dB.
   * - R8
     - The shared-tail pair reads a secant gain at large test levels (0.42 dB at +-20 mV).
     - medium
     - The test levels are +-5 mV.
     - ``make review-r8`` (``runs/r8_testmode_levels.txt``): testmode at +-5, +-10 and +-20 mV at ss.
   * - R9
     - At VCM = 0.81 V and ss, -40 C the rotor's gates conduct only near VCM.
     - medium
     - VCM is about 0.6 V, and every gate is sized at ss, 1.62 V, -40 C with its signal at
       VCM + 100 mV.
     - ``make review-r9`` (``runs/r9_rotor_switches.txt``): on-resistance and C_R share error over
       VCM +- 100 mV.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In test mode a history capacitor ramps within each update, so a tester reading DC sees the
       mean (0.70 dB below the end-of-PB value at alpha1 = 0.85), while a correction referred to
       the end of PB leaves the prediction 1.1 dB out.
     - high
     - The reading is the mean of TOUTP - TOUTN over whole updates, and the datasheet's fixed
       correction refers to it: -0.24 dB at alpha1 = 18/21 (window -0.91 dB, mean +0.67 dB).
     - The test_prediction row in CI, whose bench reads the mean; ``tests/test_testmode.py`` shows
       that an end-of-PB reading would sit 0.67 dB higher.
   * - S2
     - A 12 us wake-up record takes a slow common-mode tail for the final value and passes a
       circuit that settles in 13.9 us.
     - high
     - The wakeup record runs 29.5 us after EN, and the final values are the means of its last
       4 us. The common mode's drift across that window is a figure of its own.
     - The row wakeup_final_settled (final_drift_mv at most 2 mV, every corner) in CI;
       ``tests/test_wakeup.py`` plants a 40 mV tail of 10 us in a synthetic record.
   * - S3
     - Read against the centre gain, the image's mirror at +1.1 MHz looks 3 dB smaller than it is,
       so a mismatch sample 15.5 dB down passes the 18 dB row.
     - medium
     - The mirror is referred to the fitted gain at +1.1 MHz; the image's own response stays
       referred to the centre.
     - The row image_mirror (filter.image_mirror_db at least 18 dB, every corner) beside the image
       and image_mismatch rows in CI; ``tests/test_filter.py`` (planted 0.74 scale).

Review of the first circuit
---------------------------

The landed first circuit was reviewed from its netlists, its measurements and decks run on cases that
the project's benches did not run. Each finding below has its failing case as it was reported, and
what the design does about it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With the phase generator as sky130_fd_sc_hd transistors, the filter record at tt lost its
       output after 6.94 us: ROT0..3 stopped being one-hot (two bits at 7.0 us, four from 15 us),
       history capacitors were shorted through the rotator, and the gain read -49.8 dB. The old
       ring had no way back to one-hot.
     - high
     - The cause was not a hold race. All fifteen flops sit on one clock buffer (10 ps of spread),
       and the rotation flops' data moves 0.64 ns after their clock. ngspice took the whole clock
       edge in one 280 to 600 ps step, and inside it a flop of the kit's parasitic-free cell
       netlists lost its stored state with its input steady. Every deck that runs the cells as
       transistors now puts breakpoints through each clock edge (``benches/clock_edges.spice``).
       The ring is also made self-correcting (the first bit takes the NOR of the other three, and
       PB follows PA), so any corrupted state is one-hot again within three updates.
     - The logic bench (``benches/logic/bench_phasegen.sv``, row logic_bench) forces all sixteen
       rotation values and PA equal to PB, high and low, in Icarus on the RTL and the gate-level
       netlist (53 failures and a time-out on the RTL of commit afc7f12). The bench
       ``filter_cells`` runs the whole filter with the cells as transistors at every corner in CI,
       with the rows logic_cells_gain, logic_cells_rotation and logic_cells_phases.
       ``make review-a1`` (``runs/a1_filter_cells_old_tt.txt``) runs that bench on the old phase
       generator at tt with and without the breakpoints. With the first circuit's analog cells the
       run without breakpoints lost the one-hot state at the 6,937.5 ns edge (35 rotation faults,
       image 4.8 dB; the record as committed in 0befb67). With today's analog cells neither run
       loses it: the state loss hangs on the exact time steps, which is why the Icarus test, not
       this record, is the check that fails on the old design.
   * - F2
     - The bias start-up was kicked through a capacitor on the EN edge, so with EN tied high and
       VDDA ramping over 100 ms it never started (5,051 us at tt, 319,229 us at ss).
     - high
     - The capacitor is gone. A pfet_01v8 of 0.42/10 with its gate on VSSA holds the start node
       high whenever EN is high and the core is off, and a stronger drain device (16/1) pulls it
       down once the core runs. The start-up device has L = 2 um against overshoot on an EN step.
     - The startup bench adds a 100 ms VDDA ramp with EN high at every corner in CI.
       ``runs/a2_startup_old_tt.txt`` shows the old bias never starting on it. The planted
       start-up fault is still caught by the startup row.
   * - F3
     - The XSPICE gates of the long records have the same delays at every corner, so the cells'
       timing at ss (clock to output up to 1.1 ns) was never simulated.
     - medium
     - Covered by F1's run: ``filter_cells`` simulates the synthesised cells as transistors with
       each corner's models. The XSPICE gates keep their typical delays, which the README states.
     - The ``filter_cells`` rows at every corner in CI.
   * - F4
     - image_db was read at -1.10 MHz. At exactly -1.00 MHz the image read 22.09 dB at tt where the
       bench printed 22.27 dB.
     - medium
     - The filter records carry a second image tone at exactly -1.00 MHz. It lands on the output's
       Nyquist frequency with the switch-charge pattern of the rotation, so the deck reverses its
       sign halfway and the fit separates the two. The -1.10 MHz tone stays for the in-channel
       mirror. image_db is the worse of the two.
     - filter.image_db in CI. ``tests/test_filter.py`` checks the figure against the rotor's own
       response to a lone -1.00 MHz tone within 0.03 dB (the -1.10 MHz response lies 0.17 dB away),
       and that a planted Nyquist pattern of 1 or 3 mV leaves it unchanged.
   * - F5
     - The input sources read v(vcmi) with no load, so the enable kick through the transconductor
       inputs never reached VCMI. Loaded as a mixer would load it, VCMI peaked at 1.165 V at ss and
       the common mode settled in 3.19 us, not 1.63 us.
     - medium
     - Every whole-circuit bench drives the inputs through ``benches/mixer.spice``: the mixer's
       common mode is VCMI itself and each output has its 1 kOhm. The pin table states this load.
       The wakeup bench prints the peak of VCMI.
     - The wakeup rows in CI: with the mixer's load and the wider input pair of F8, the common mode
       at ss settles in 5.19 us and VCMI peaks at 1.23 V (CI run of e85baa6). ``tests/test_decks.py``
       fails on a deck that reads v(vcmi) without loading it (it fails on the old decks).
   * - F6
     - Three mutations of the measurements passed their tests: the best loop taken for the worst,
       a figure halved in the --column scaling of supply, and g doubled in noise's command line.
     - medium
     - The command lines of every measurement are tested as the sign-off tool runs them, on files
       written as the decks write them, with unequal values in both orders and known scales.
     - ``tests/test_commands.py``, ``tests/test_noise.py``. Each of the three mutations, and two
       of the new parameter readers, was applied once by hand and failed the tests.
   * - F7
     - ``.ci/run`` asked for numpy>=1.26, but np.trapezoid came with NumPy 2.0.
     - medium
     - It asks for numpy>=2.0.
     - ``tests/test_decks.py`` (fails on the old ``.ci/run``).
   * - F8
     - The transconductor's PMOS tail kept about 20 mV beyond saturation at ss, -40 C, with the
       inputs 30 mV off VCMI.
     - medium
     - A wider tail or L = 4 um on the same VBP keeps the same current density, so its VDSAT does
       not fall. The input pfets are widened instead (72/8, nf = 4, and the CMFB replica with
       them), which lowers their V_SG and gives the tail 51 mV of saturation margin there. g rises
       6 to 9%.
     - ``make review-r2`` (``runs/r2_gm_headroom.txt``) prints VDS - VDSAT of both tails.
   * - F9
     - The measurements' arguments repeated the decks' parameters with nothing to check them.
     - low
     - Each deck prints the parameters that its measurement needs (levels, times, the tone plan)
       into its run folder, and the measurement reads them there. The filter measurement checks
       the deck's tone plan against its own.
     - ``tests/test_commands.py``, ``tests/test_filter.py``.
   * - F10
     - The noise estimate used nominal capacitors and a formula gain, left out the C_R reset noise
       and counted the transconductor's noise only from 0.9 to 1.1 MHz.
     - low
     - The noise deck measures C_H and C_R on the rotor at its corner, and the gain uses them with
       the corner's g. The transconductor's density is read up to 100 MHz, so the noise that the
       window folds from 1 + 4k MHz is counted (x1.21 at tt). The reset of C_R and the opening of
       its connect gate are both counted. Together they settle to kT/C_H on each history
       capacitor, of which the channel keeps its share. The gain is still the formula's, which
       reads about 0.4 dB above the filter bench because it has no carry.
     - ``tests/test_noise.py``. Stretch row only.
   * - F11
     - The README quoted better run times than the runs gave.
     - low
     - The README quotes the CPU time of each whole-circuit bench from the final CI run, and that
       run's wall time.
     - The CI log prints cpu_s of every run.
   * - F12
     - A next stage that resets its 100 fF between samples takes 1.1% of the history each time.
     - low
     - The pin table states 100 fF of continuous load, and what a sampling load costs.
     - Documented only.

Review of the landed specification
----------------------------------

With the whole specification built, the landed design was reviewed again: its netlists, layout
script and extraction read as a designer would, its configurations, tests, model and documents
audited, and decks of the reviewers' own run on the extracted rotor. Every row held. The findings are
about the circuit's edges and the documents. ``make review-quiet`` (``runs/quiet_old_design.txt``)
runs today's wakeup and powerdown decks and measurements on the analog cells of that design, and
records its own headroom run, so each circuit finding below has a run that fails on the old design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - EN rising at tt: SP, SN, VCMI and the mixer inputs float in power-down. The bias start pulls
       SP to -0.164 V through the PMOS tail's gate-drain capacitance (the pair's well is forward
       biased), SN and the CMFB replica's source are thrown above VDDA, and VCMI goes from
       -0.116 V to its 1.27 V clamp.
     - high
     - Every node has a power-down state. EN holds SP and the replica's PMOS source at VDDA, SN and
       the replica's NMOS source at VSSA, and VCMI at VDDA through a weak pull-up, so the input
       PMOS are off and the NMOS inputs hold X at VSSA with the precharge. The VCM follower's gate,
       both references and the VCMI buffer's tail and mirror are held at VSSA. VCMI is driven by a
       unity-gain buffer (13 uA, lvt PMOS pair) from a reference node with 1 pF against the VBP
       step. The CMFB's replica output is held at VCM through precharge, so the NMOS tails start
       balanced. The clamp is gone.
     - Rows wakeup_node_low (at least -50 mV), wakeup_node_high (at most 50 mV) and
       wakeup_vcmi_ready (VCMI within 10 mV before PRE is released) at every corner. On the old
       cells the node record reads -164 mV and +843 mV at tt, -92 mV and +625 mV at ss.
   * - L2
     - EN low for 20 us at tt after a normal run: VCMI and the four inputs drift to -0.29 V.
     - high
     - VCMI and, through the mixer, the inputs sit at VDDA while EN is low.
     - Rows powerdown_inputs_low, powerdown_nodes_low, powerdown_nodes_high and
       powerdown_every_corner, the powerdown record with EN low for 11 us at every corner. The old
       cells read -292 mV at tt.
   * - L3
     - At ss the output common mode settles in 5.19 us because VCMI is still high when the
       rotation starts and the PMOS tail is in triode.
     - medium
     - L1's fixes. VCMI settles 0.6 us before PRE is released at ss, and the CMFB is balanced from
       the start, so PRE keeps its 16 clocks.
     - Rows wakeup_cm and wakeup_vcmi_ready. On the old cells at ss, VCMI settles 0.41 us after
       PRE is released and the common mode takes 5.19 us.
   * - L4
     - The NMOS tail kept 32 to 46 mV of VDS - VDSAT with the inputs 30 mV below VCMI (32 mV at
       ff), and the PMOS tail 5 mV at ss, -40 C, 1.62 V with low passives and the inputs 30 mV
       above.
     - medium
     - The NMOS inputs are three times wider (12/4 under 48/1), with the VCMI replica and the
       CMFB replica, which lowers V_GS by about 40 mV and VCMI with it, so the PMOS tail gains.
       The NMOS tail is 40/4 in place of 20/8 (same area, four times W/L), so its VDSAT falls by
       40 to 50 mV. g rises by about 17%.
     - Rows tail_headroom_p and tail_headroom_n (headroom bench, at least 50 mV) at every corner;
       ``make crossed-corners`` runs the same bench at the six crossings. The old cells' own run
       reads 31.6 mV at ff and 41.2 mV at ss on the NMOS tail.
   * - L5
     - The drawn rotor's fixed rotation pattern is about 100 times the schematic's: the filter
       bench fitted away 32 to 51 uV at its output's Nyquist frequency at the crossed corners
       (``runs/crossed_corners.txt`` as committed at cfacc26), against 1.6 uV on the schematic
       rotor at tt.
     - medium
     - The C_R units and their gates were redrawn with the second bandwidth: four gate columns in a
       hub between the units, each C_R with one exit to each side, the control lines down the
       middle, metal 4 VSSA walls beside the hub, and the narrow mode's units in point-mirror
       pairs. That alone left the pattern at 40.4 uV at tt (``runs/l5_pattern_before_shields.txt``).
       Its extraction showed the cause elsewhere: the lowest H bus (H3) took 1.2 fF from the
       rotator's RT0B bus beside it, against about 0.1 fF for H0 to H2, so H3 moved by about
       0.2 mV in one rotation state of four. VSSA shields in metal 2 and metal 3 between the H
       buses and the RT*B buses bring H3 to 0.067 fF, within 0.016 fF of the others, and the
       pattern to 5.0 uV (wide) and 3.5 uV (narrow) at tt. A copy of the filter record at tt with
       every tone silent (not kept) shows 0.33 uV at that frequency, so most of what the bench
       still prints comes with the tones.
     - Project rows rotation_pattern and rotation_pattern_narrow (at most 10 uV, filter bench,
       extracted rotor) at every locked corner; the crossed corners in ``runs/crossed_corners.txt``.
       The rows fail on the rotor before the shields (40.4 and 41.2 uV at tt). In CI the rows read
       4.4 to 6.6 uV (wide) and 3.4 to 4.4 uV (narrow).
   * - L6
     - The model reads 0.20 to 0.23 dB above the transistors, and the documents put the cause in a
       parameter that cannot move the gain.
     - medium
     - Three parameters were misread or missing. The transconductor's output resistance is read
       with both outputs driven in opposite phase, as the filter drives them (9.7 MOhm at tt, not
       70.7 MOhm), and C_H is the measured node rather than a fit to the rotating pole, which had
       hidden that leak (-0.158 dB). The rotator's and connect gate's on-resistances are read on
       the extracted rotor and stepped in the model, since C_R leaves PA with the rotator's drop
       (-0.048 dB). g is the magnitude with the gate-drain feedthrough, which the history
       capacitors integrate too (+0.022 dB). The model then reads +0.023 to +0.025 dB. It no
       longer loads alpha1 but computes its pole from its own parameters, and the bench prints the
       transistors' rotating pole beside the model's own decay, as a check.
     - Project row model_agreement_tight (within 0.1 dB) at every corner; the gain-error path's
       test in ``tests/test_model.py``.
   * - L7
     - The routed phase generator is never simulated or compared with the netlist that ngspice and
       Icarus simulate.
     - medium
     - The flow bench proves the routed netlist equal to the simulated one with Yosys and runs the
       logic bench and the reset test on it. ``make flow-drc`` records the routed layout's DRC.
     - Rows logic_routed, logic_routed_reset and logic_routed_equivalent; ``runs/flow_drc.txt``.
   * - L8
     - The documents quoted the CI run of an earlier commit.
     - low
     - README and datasheet quote the clean-clone CI run of the final commit.
     - Documented only.
   * - L9
     - Stale review runs, a wrong sentence on the sign-off table, two untested paths, an unmarked
       generated picture, python3 and pip not checked by CI.
     - low
     - R1 and R9 are rerun. The README says which rows the table labels "configured". The picture
       of the rotor carries the names of the scripts that drew it, and ``.ci/run`` checks python3
       and pip.
     - ``tests/test_wakeup.py`` (end of PB against end of PA), ``tests/test_model.py`` (gain error
       of a known ratio).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Model with no parameter file, tt: 1.17 dB (wide), 1.02 dB (narrow) below the transistors.
     - low
     - Defaults are the final circuit's tt parameters.
     - Rows model_shipped, model_shipped_narrow; ``runs/model_shipped_before.txt``.
   * - M2
     - VCMI's enable figures hold only after a full power-down; the power-down current takes over
       2 us at tt and ff.
     - low
     - Documents state the condition and the corner.
     - Documented only.
