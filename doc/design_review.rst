Design review
=============

The plan of xosc was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. Each finding below was worked through a concrete failing case, and the
plan was fixed before the blocks were sized. A second set of cases came from a later reading of
the plan and the specification (numbered R2-1 to R2-3), and a third from a review of the first
circuit's netlists and benches, with two runs of the whole circuit (R3-1 to R3-10). The layout risks
of the core and the regulator were reviewed before those blocks were drawn (L-1 to L-4), and L-5
and L-6 cover the comparator's layout and the assembly of the macro. A review of the first
release, with the drawn blocks, the model and the counter, gave R4-1 to R4-7. A review of the
drawn macro gave R5-1 to R5-6, and a review of the plan for the admitted crystals and the modes
gave P5-1 to P5-5. Most of those fix the plan and are not built yet, which their last column says
and ``signoff/pending`` lists. R6-1 is a later finding on the regulator's VGS/R loop, and R6-2 one
on the documents. The last column
names the test or run that covers each case. A run named "signoff run" is the whole sign-off of ``signoff/xosc.toml`` at its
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
       ff_125C_1v98 and ss_n40C_1v62. In the CI run that the README names, the margin is at least
       0.16 V (ss_125C_1v62, row headroom) and XO stays within 0.24-1.22 V. The dcloop bench gives the row
       dc_loop.
   * - 2
     - A set point made of IBIAS across res_high_po spreads 1.40x and a plain n Ut threshold 1.71x,
       against a 1.33x window between 250 mV and the 80 uW drive cap.
     - serious
     - The set point is the rectifier's n Ut term balanced by a VGS/R threshold less half of the
       PTAT reference, with both resistors made of one bar size, and the crystal settles on a steep
       cut (R4-1). The first fix, a plateau at a mirror of IBIAS, is described under R4-1.
     - ``make regsweep`` sweeps the regulator alone at the five corners (recorded in
       ``doc/results/regsweep.txt``). Rows amplitude and drive_level at every corner, with eight
       mismatch samples for amplitude and for the drive level (R2-3), and the regulation bench's
       rows at Rm 50 and 115 ohm.
   * - 3
     - Trapezoidal integration lowers the crystal's frequency by (w h)^2/12, so a 2 ns step reads
       the clock about 3,400 ppm low.
     - serious
     - Steps of at most 0.3 ns where a frequency is read, which is then taken back through the
       run's own steps, and 2.5 ns where only an envelope is.
     - Unit tests ``test_crystal_rings_at_analytic_frequency_and_decay`` (the crystal with a
       linear resistor decays within 2 % of -(Rm + R)/(2 Lm)) and
       ``test_trapezoidal_frequency_of_ringing_crystal_is_analytic`` (its corrected frequency
       lies within 0.5 ppm of the analytic one at 0.15, 0.3 and 1 ns).
   * - 4
     - The gm window left out gds, Rf and the unit switches, so rneg fails slow and hot and the
       screen ratio fails fast and cold.
     - serious
     - Window recomputed with gm/gds of at least 50, Rf of 150 kohm and switch degeneration:
       effective start-up gm 5.0-8.5 mS at every corner, with a start-up current that rises with
       temperature.
     - The zcore bench at the five corners (rows rneg and screen_ratio) prints the gain device's
       gm and gm/gds (83.2-91.7 at the corners on the extracted core in the CI run that the README
       names).
   * - 5
     - A dead crystal after a passing window leaves a stale pass in the counter, or hangs the
       tester.
     - serious
     - Window and decision in the reference domain, asynchronous clear of the CLK counter at every
       start, Gray-coded crossing, and a window without CLK toggles fails.
     - counter_tb (rows counter_bench and counter_reset): a dead clock, a clock that stops
       mid-window, a pass followed by a dead clock with the product's parameters, and a restart
       after a pass, each against the testbench's own model of the counter. The planted fault
       ``tests/faults/counter_gray_decode.patch`` is caught there.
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
     - ``tests/test_model.py::test_leeson_known_answer`` holds -111.8 dBc/Hz within 0.1 dB, and
       ``test_leeson_doubles_with_f_and_falls_with_offset`` catches a factor of 2.
   * - 10
     - The growth time constant over the gm window is 47-92 us, not 67-100 us.
     - minor
     - Text corrected.
     - The model bench prints the start-up time from noise in normal and SCREEN mode
       (``t_start_us``, ``t_start_screen_ms``) at the five corners, and
       ``tests/test_model.py::test_envelope_grows_with_its_time_constant`` checks the envelope
       equation on a known time constant.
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
   * - R3-1
     - The regulator was a relay. It integrated the rectified current against a reference and
       switched the boost, so the envelope loop had no stable point on the step. With SCREEN high
       and a crystal of Rm 85 ohm at ff_125C_1v98, ICORE switched every 40-50 us.
     - serious
     - The rectified current is averaged in a capacitor-loaded diode, and ICORE follows it through a
       continuous cut past a threshold (R4-1), so nothing integrates.
     - The project's rows screen_settle and screen_settle_clock (SCREEN high from 200 mV, every
       corner), and the envelope rows at Rm 50, 100 and 115 ohm (envelope, envelope_rm50,
       envelope_rm115, envelope_hunting, envelope_hunting_rm50, envelope_hunting_rm115), every
       corner. The envelope loop's margin at the five corners is recorded in
       ``doc/results/envelope_loop.txt``.
   * - R3-2
     - Ten res_high_po used widths of 0.5 or 1 um, which the kit cannot draw, so no layout could
       match them.
     - serious
     - Every resistor moved to a kit width (the core's to 0.69 um, the PTAT resistor to 1.41 um),
       with its length solved for the same value.
     - Unit test ``tests/test_cells.py`` rejects any other width. zcore and dcloop at the five
       corners (rows rneg, screen_ratio, dc_loop).
   * - R3-3
     - reg_start and reg_start_ibias judged ICORE and XO against their own final values, so a
       regulator without its start current passed at ss_n40C_1v62.
     - serious
     - ICORE is judged against the start-up value of an operating point at the final supply, XO
       against 4/9 of VDD, with no swing allowed, and ICORE must fall once XI swings.
     - reg_start and reg_start_ibias. A copy of the regulator with the PTAT copy cut fails both
       (150-160 us against 50 us at tt).
   * - R3-4
     - The lock held amplitude and duty on the eight tt samples only, so their every-corner rows
       rested on project rows.
     - serious
     - The lock now holds amplitude and duty at every corner, and amplitude_mismatch and
       duty_mismatch on the samples.
     - The locked rows.
   * - R3-5
     - With IBIAS at zero the self-biased comparator drew 10-28 uA and CLK was undefined.
     - serious
     - The regulator hands its IBIAS detector to the comparator as ENABLE, which cuts its
       reference and mirrors and holds OUT low.
     - The project's rows off_current and off_clock at every corner.
   * - R3-6
     - The amplitude was set by the current, so a crystal of Rm 50 ohm settled at 545 mV and
       106.6 uW at tt, with the gain device out of saturation.
     - serious
     - The regulator's cut lowers ICORE past its threshold, down to zero.
     - The regulation bench's rows drive_rm50, amplitude_rm50, gate_amplitude_rm50 and
       headroom_rm50 at every corner.
   * - R3-7
     - In a fresh clone, CI ended SIGNOFF FAIL because four 600 us envelope runs passed their
       30-minute time-out on a loaded machine, and osc took about 8 CPU-minutes a run.
     - serious
     - osc narrows its search and reads edges over fewer cycles. Envelope-only runs use 2.5 ns, at
       which the crystal's decay test still passes, and the envelope run lasts 150 us (107-153 s a
       run; 120 us since commit 948b8e2, and screen_settle 80 us since commit 0088b25). CI prints its CPU time and fails past 210 CPU-minutes (136.9 in the CI run that the
       README names).
     - The CI wall time and each bench's time in the README.
   * - R3-8
     - Comments claimed that XMPULL draws under 1 uA and that the MIM bottom plates sit on the
       pins.
     - minor
     - The comments give the measured 7.0-7.4 uA, and every coupling MIM is turned so that its
       bottom plate sits on XI.
     - Reading, and a 2 us transient of xosc_top with SCREEN driven high at tt and ff_125C_1v98,
       outside CI.
   * - R3-9
     - osc reported the window mean of its last run, which drifts 1.4 % above the zero of the
       growth rate.
     - minor
     - osc reports the zero.
     - osc (rows amplitude, amplitude_mismatch, drive_level).
   * - R3-10
     - The gain device's gate sees about 0.93 of XI, which no row held.
     - minor
     - osc prints the gate amplitude.
     - The project's row gate_amplitude at every corner.
   * - L-1
     - Coupling between XI and XO adds to C3 and compresses Re Z at high gm. screen_ratio was
       already 0.408 at ff_n40C_1v98 on the schematic against 0.42, and the first review's
       estimate gives about +0.018 for each pF between the pins.
     - serious
     - XI and XO trunks at the two ends of the core's wiring channel, with the XO wiring short.
     - Extraction gives 0.13 fF between the pins in the core. screen_ratio on the extracted core
       is 0.371-0.412 in both configurations in the CI run that the README names.
   * - L-2
     - rneg rests on Cc and on the gain device. Wiring on the gate and on XI, and the MIM bottom
       plates on XI, could lower it below 300 ohm at ss_125C_1v62, where the schematic gave
       352.5 ohm.
     - serious
     - Cc's bottom plates on XI, the gain units in one row next to the Cc array.
     - rneg in ``signoff/xosc_core.toml`` on Magic's own netlist and in ``signoff/xosc.toml``:
       337.0-436.0 ohm in the CI run that the README names.
   * - L-3
     - The architecture's pin budget (at most 1.5 pF on-chip on each pin and 0.3 pF between them)
       could be used up by Cc's 5,000 um2 of bottom plate and the wiring.
     - minor
     - Plates and wiring measured from the extracted netlists.
     - The extracted core has 102 fF from XI to VSS, the regulator 4.6 fF, and XO 32 fF to VSS
       with about 220 fF to the core's own nets (``signoff extract``, README "Layout").
   * - L-4
     - The regulator's set point rests on the rectifier pair, on the PTAT ratio K = 8 and, since the
       redraw, on the ratio of XRv to XRp and on the threshold's mirrors. A gradient across unmatched
       devices moves the cut.
     - serious
     - The rectifier pair in ABBA order four times with dummies, XMn1 as a 2 x 2 block at the
       centre of XMn2's units, XRv as thirteen bars of XRp's size beside it, and every mirror from
       equal units round a common centre.
     - reg_start on the extracted regulator at every corner (``signoff/xosc_reg.toml``), every
       whole-circuit row on it, and LVS, which the planted strap fault fails.
   * - L-5
     - The comparator's offset rests on the matching of its input pair xm1/xm2, its gain-stage pair
       xm3/xm4, the loads xrla1/xrla2 and xrlb1/xrlb2 and the mirror xm5/xm6. A gradient across a pair, or a unit on
       the wrong side, moves the threshold and with it CLK's duty at small amplitudes.
     - serious
     - The input pair in ABBA order six times and the gain-stage pair in ABBA order, both with every
       other finger turned so that drains face drains, and with dummies. xm5 and xm6 each split into
       two 1 um fingers, interleaved ABBA with dummies. The thirteen resistors as equal bars in one
       array, with the halves of the loads in ABBA order between the two input strings, xcin and
       xcref as equal MIM units side by side, and every row in its own tap ring.
     - cmp_offset over 30 fixed-seed samples at tt on the extracted comparator: mean -0.23 mV,
       sigma 1.71 mV, mean - 3 sigma -5.35 mV and mean + 3 sigma 4.90 mV against 6 mV at 3 sigma
       (another draw of 30 gives -6.36 to 5.71 mV, README "Known limits"). cmp_start at the five
       corners and both ramps, at most 5.8 us (ss_n40C_1v62, 100 us ramp, while the supply is
       still rising) against 20 us. Both run in ``signoff/xosc_cmp.toml`` in the CI run of commit
       f671c5c. LVS, which the planted fault ``tests/faults/cmp_mirror_finger.patch`` (one xm6
       finger's drain on d1) fails.
   * - L-6
     - The macro's top-level wiring could couple XI to XO, which adds to C3 and compresses Re Z at
       high gm, or take up the pin budget of L-3 with wiring of its own.
     - serious
     - XI and XO pins on the bottom edge, 38 um apart. XO runs straight down from the core and XI
       on its own bus, and CLK leaves on the right edge, about 380 um away.
     - Rows pin_xi, pin_xo and pin_xixo on the extracted macro: 0.660 pF, 0.251 pF and 0.14 fF
       against 1.5, 1.5 and 0.3 pF. Of XI's 660 fF, 451 fF is the overlap over Cc's MIM units and
       54 fF the macro's own wiring. XI crosses under the blocks' metal4 straps, which adds about
       3 fF to the comparator's inp, 3 fF to VDD and 1.6 fF to the regulator's G1. rneg through the
       whole extracted macro is 392.2 ohm at tt and at least 336.5 ohm (ss_125C_1v62) against
       300 ohm. Both run in ``signoff/xosc_top.toml`` in the CI run of commit f671c5c.
       ``make wiring`` (``doc/results/wiring.txt``) compares the top level's share with the
       estimates of ``cells/xosc_top.sp``, which are now set to it.
   * - R4-1
     - The regulator did not set the amplitude: the bench crystal settled on the I_settle plateau,
       where the amplitude scales with 1/Rm (241.9 mV with Rm 125 ohm at tt, both amplitude rows
       failing; 451.9 mV with Rm 50 ohm at ss_125C_1v62 with the drain clipping).
     - serious
     - No plateau. The start current holds until a temperature-compensated threshold, then a cut of
       thirty times the excess takes ICORE down, so the crystal settles on the slope.
     - The regulation bench at every corner (rows amplitude_rm50, amplitude_rm115,
       gate_amplitude_rm50, gate_amplitude_rm115, headroom_rm50, headroom_rm115, drive_rm50 and
       spread), and the envelope rows envelope_tau, envelope_tau_rm50 and envelope_tau_rm115,
       whose fitted time constant gives the loop gain, in the signoff run that the README names.
   * - R4-2
     - With a strong crystal the cut drops ICORE far below I_settle, and the DC loop lets XO's mean
       fall to about 0.43 V, so the drain clips.
     - serious
     - The error amplifier's output (amp) followed the gate swing through Rb and was rectified by
       XMO4 below 0 V. XCA (1.8 pF) holds amp still at fs.
     - ``make dcrange`` (the core alone, ICORE from 49 down to 6 uA with about 300 and 450 mV on
       XI) records XO's rest level and the headroom at the five corners; rows headroom,
       headroom_rm50 and headroom_rm115 at every corner.
   * - R4-3
     - envelope_post reported max(0, peak - fitted final), so a run still rising at its end read
       0 % overshoot and passed.
     - serious
     - Overshoot and hunting are printed only from a run that ends within 2 % of its fitted final
       value, so their rows fail on an unsettled run.
     - Unit tests ``test_still_rising_record_reads_no_overshoot_or_hunting`` and
       ``test_linear_ramp_reads_no_overshoot_or_hunting``, and
       ``test_an_unsettled_run_prints_no_overshoot_or_hunting`` for the regulation bench; rows
       envelope_end, envelope_end_rm50 and envelope_end_rm115.
   * - R4-4
     - phase_margin returned 270 degrees for an inverted loop, so an operating point on the unstable
       balance of a positive-feedback loop passed dc_loop.
     - serious
     - phase_margin raises MeasureError unless Re T is positive at the lowest frequency.
     - Unit test ``test_phase_margin_refuses_swapped_sign``, which expects the error.
   * - R4-5
     - The model started the envelope from sqrt(kT/C1) on the pin, 52 times the motional arm's own
       thermal amplitude, so its start-up times were about 1.4x short.
     - serious
     - The envelope starts from the peak motional current sqrt(2kT/Lm) mapped to XI. The start-up
       times, the counter's wait and the screen threshold are restated from it.
     - Known-answer test in ``tests/test_model.py`` (0.2395 uV at 300 K); the model's start-up
       figures in the README.
   * - R4-6
     - After a 1 us supply ramp with IBIAS at zero, the IP draws 1.06 uA at 10 us and 0.93 uA up
       to 300 us, while off_current reads the static current.
     - minor
     - None. A standby figure is the static current, and the slow decay after power-up is written
       down as a known limit.
     - README, known limits.
   * - R4-7
     - The PMOS source rows of the core had no end dummies, so in SCREEN mode unit 1 sits one finger
       pitch off the ICORE diode's centroid.
     - minor
     - End dummies on the switch, source and cascode rows.
     - screen_ratio on the extracted core in ``signoff/xosc_core.toml``.
   * - R5-1
     - The DC loop's bias and its reference's enable come from ICORE, so a strong crystal (Rm 15 ohm
       at ff_n40C_1v98) that the cut takes under about 5 uA collapses XO's rest level.
     - serious
     - In the plan: bias and enable from a current that the cut does not touch, the DC loop in range
       from ICORE = 0, admitted crystals Rm 10-115 ohm and Lm 3.3-10 mH.
     - None yet. The core still takes its bias from ICORE (XMB1), ``make dcrange`` stops at 6 uA and
       no row runs Rm 10 or 15 ohm. Pending as admitted_crystals.
   * - R5-2
     - osc and regulation judge a 14-18 us window, so an envelope that cycles over tens of
       microseconds can read as settled.
     - serious
     - In the plan: every admitted crystal also in the 150 us envelope bench, and osc and regulation
       fail a run whose last 4 us differ by more than 2 % from the 4 us before.
     - None yet. Pending as admitted_crystals.
   * - R5-3
     - The set point's mismatch sigma of 4.5 % leaves the gate row 1.4 sigma from its limit at
       ss_n40C_1v62, and the MIM corner moves the set point by 10 %.
     - serious
     - In the plan: sigma of 2 % or less, a MIM-only rectifier divider, 269-337 mV over corners,
       crossings and four sigma.
     - None yet. Sigma is 3.8 % over eight samples at tt in the CI run of commit 922c22e, and no
       30-sample set-point bench exists. Pending as setpoint_sigma.
   * - R5-4
     - A crystal of Lm 3.3 mH closes the envelope at about 1.2 us at ss_n40C_1v62, against a 1 us
       filter, about 12 % overshoot (hand arithmetic).
     - serious
     - In the plan: every envelope pole clear of the fastest admitted crystal, or L0 bounded.
     - None yet. Pending as admitted_crystals.
   * - R5-5
     - IBIAS 14 % over 10 uA takes screen_ratio over 0.42 at ff_n40C_1v98.
     - minor
     - The datasheet gives the IBIAS tolerance under which the screen holds.
     - None yet. Pending as ibias_tolerance.
   * - R5-6
     - A fresh-clone CI run passed the 210 CPU-minute budget.
     - serious
     - In the plan: aim at 150 CPU-minutes, start benches of the analog configurations on the merged
       extraction, osc's mismatch samples without the 0.15 ns run.
     - CI's printed CPU time: 85.0 CPU-minutes in the CI run of commit 0088b25 on a 2.6 GHz
       machine (91.6 there for the tree of commit d8af920, which the landing CI printed at 230.3),
       with both fixes built, the start benches paced, regulation read from its envelope
       runs, the configurations run one after another on four cores, the model's block runs at
       2.5 ns, envelope-only runs at trtol 20 and 120 us, screen_settle at 80 us, osc's frequency
       run at 0.3 ns with its trapezoidal lag taken back, and the comparator's 20 mV benches at 1 ns. The landing CI's
       figure is not known before it runs; pending as ci_cpu_time.
   * - P5-1
     - EN low with IBIAS still driven lets the pin rise to its source's limit and turn the IP on.
     - serious
     - In the plan: ENABLE = EN and IBIAS detected, a series switch on IBIAS, a bench source with
       compliance to VDD.
     - None yet. The modes are not built. Pending as modes.
   * - P5-2
     - With Lm 3.3 mH the envelope crosses over above the DC loop and at the filter.
     - serious
     - In the plan: Rm (1 + L0) at most 1,500 ohm at every corner, with L0 at least 5 at Rm 115 ohm.
     - None yet. Pending as admitted_crystals.
   * - P5-3
     - The amplitude budget did not close: 243.8 mV on the gate at the low end, 81.5 uW at the high.
     - serious
     - In the plan: +-3 % over corners and crossings, sigma at most 1.7 %, aim 302 mV.
     - None yet. Pending as setpoint_sigma.
   * - P5-4
     - A restart from rest gives runt pulses on CLK for 9-40 us.
     - serious
     - In the plan: a glitch-free clock gate (sky130_fd_sc_hd__dlclkp) and a CLKRDY output.
     - None yet. Pending as modes.
   * - P5-5
     - A clock monitor that shares the screen counter's count reads zero or a frozen 4,095.
     - serious
     - In the plan: the monitor's own free-running Gray counter.
     - None yet. Pending as modes.
   * - R6-1
     - The VGS/R loop had 1.7 degrees of margin at tt and oscillated at 4.7 MHz at ff_n40C_1v98.
     - serious
     - XMvc in strong inversion, and 3.6 pF with a 14 kohm zero on VD.
     - Rows vloop_margin, vloop_margin_mismatch and vloop_ring; ``make grid``.
   * - R6-2
     - The documents called osc's supply current settled, did not say that F leaves out the
       regulator's noise, and gave no IBIAS tolerance.
     - minor
     - Wording corrected in the README and the datasheet.
     - None; pending as idd_settled and ibias_tolerance.
