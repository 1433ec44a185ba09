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
     - The powerdown bench (clock stopped 10 ns before EN falls, ff, 85 C) in CI;
       ``tests/logic/test_phasegen.sv`` drops EN with no clock edge.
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
