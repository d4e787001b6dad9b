Design review
=============

The plan of xosc was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. Each finding below was worked through a concrete failing case, and the
plan was fixed before the blocks were sized. A second set of cases came from a later reading of
the plan and the specification (numbered R2-1 to R2-3). The last column names the test or run that
covers each case. A run named "signoff run" is the whole sign-off of ``signoff/xosc.toml`` at its
five corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With XI and XO at one DC level, the gain device leaves saturation at its current peak once
       the amplitude exceeds Vth/2, so drain clipping sets the amplitude.
     - serious
     - Cc couples XI to the gate, and a DC loop biases the gate through Rb so that XO rests near
       0.8 V.
     - The osc bench prints XO's extremes and mean and the gain device's VDS - VDSAT at the
       current peak (``xo_min_v``, ``xo_max_v``, ``vds_margin_v``) at every corner, including
       ff_125C_1v98 and ss_n40C_1v62. The margin is at least 0.17 V (ss_125C_1v62) and XO stays
       within 0.23-1.21 V. The dcloop bench gives the row dc_loop.
   * - 2
     - A set point made of IBIAS across res_high_po spreads 1.40x and a plain n Ut threshold 1.71x,
       against a 1.33x window between 250 mV and the 80 uW drive cap.
     - serious
     - The regulator drops the core to a mirror of IBIAS once the swing is near, and the class-C
       limit of the core at that current sets the amplitude. The rectifier threshold only switches.
     - ``make regsweep`` sweeps the regulator alone at the five corners (recorded in
       ``doc/results/regsweep.txt``): the settled current stays within 24.3-25.0 uA, while the
       threshold moves over 159-247 mV and the start-up current over 26-52 uA. Rows amplitude
       and drive_level at every corner, with eight mismatch samples for amplitude and for the
       drive level (R2-3).
   * - 3
     - Trapezoidal integration lowers the crystal's frequency by (w h)^2/12, so a 2 ns step reads
       the clock about 3,400 ppm low.
     - serious
     - Steps of at most 0.15 ns where a frequency is read and 0.5 ns where only an envelope is.
     - Unit test ``test_crystal_rings_at_analytic_frequency_and_decay``: the crystal with a linear
       resistor rings within 20 ppm of its analytic frequency and decays within 2 % of
       -(Rm + R)/(2 Lm) at both steps.
   * - 4
     - The gm window left out gds, Rf and the unit switches, so rneg fails slow and hot and the
       screen ratio fails fast and cold.
     - serious
     - Window recomputed with gm/gds of at least 50, Rf of 150 kohm and switch degeneration:
       effective start-up gm 5.0-8.5 mS at every corner, with a start-up current that rises with
       temperature.
     - The zcore bench at the five corners (rows rneg and screen_ratio) prints the gain device's
       gm and gm/gds (80-87 at the corners).
   * - 5
     - A dead crystal after a passing window leaves a stale pass in the counter, or hangs the
       tester.
     - serious
     - Window and decision in the reference domain, asynchronous clear of the CLK counter at every
       start, Gray-coded crossing, and a window without CLK toggles fails.
     - Not built yet: the counter bench (dead clock, clock stopping mid-window, stale count). Listed
       in signoff/pending.
   * - 6
     - A part at exactly 3x margin settles at 25-40 mV in SCREEN mode, under a 40 mV comparator
       floor.
     - minor
     - The comparator squares from 20 mV peak, with 2-4 mV of hysteresis and at most 6 mV offset
       (3 sigma).
     - cmp_start drives XI with 20 mV peak; the project's row cmp_screen (R2-2).
   * - 7
     - At a 1:3 mirror the ICORE branch takes 97 uA and the supply current reaches 452 uA.
     - minor
     - Mirror ratio 1:10, with its own budget line.
     - Row idd.
   * - 8
     - An .ac pulling bench at the start-up gm sees Im Z spread 91 ppm, though the running core
       works at gm_crit.
     - minor
     - Im Z is taken with the core biased where Re Z = -Rm.
     - The pull bench searches the core's bias to Re Z = -Rm at fs at each supply and temperature
       before it reads Im Z (stretch row pulling).
   * - 9
     - Leeson's known answer is -111.85 dBc/Hz, so a test tighter than 0.05 dB around -111.8
       fails a correct function.
     - minor
     - The test holds -111.8 within 0.1 dB.
     - Not built yet: the model's Leeson test. Listed in signoff/pending.
   * - 10
     - The growth time constant over the gm window is 47-92 us, not 67-100 us.
     - minor
     - Text corrected.
     - Not built yet: the model's start-up time. Listed in signoff/pending.
   * - R2-1
     - IBIAS normally rises while VDD is already steady. A start-up pulse from the VDD edge is
       spent by then, and the self-biased pair can stay at zero current.
     - serious
     - The regulator's start-up kick is a mirror of IBIAS itself, so the pair starts whenever
       IBIAS arrives, and a pull-up holds it off while IBIAS is zero.
     - The project's row reg_start_ibias: VDD steady, IBIAS at zero for 1 ms, then stepped to
       10 uA, at every corner, within 50 us.
   * - R2-2
     - No row holds the comparator at the 25-40 mV that a good part reaches in SCREEN mode, so
       good parts can be rejected on the tester.
     - serious
     - cmp_start runs at 20 mV peak, and a whole-circuit run in SCREEN mode checks the clock.
     - The project's row cmp_screen: the whole circuit with SCREEN high, started at 20 mV peak,
       must give one CLK edge pair in every crystal cycle at every corner.
   * - R2-3
     - The drive level is not held under mismatch, and the amplitude row alone allows 146 uW.
     - serious
     - A row holds the drive level to 80 uW over the same eight mismatch samples.
     - The project's row drive_level_mismatch.
