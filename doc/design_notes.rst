Design notes
============

Each entry is a design failure met while the blocks were built, with its cause and the fix that is
in the cells now.

Core
----

Reference switch with little overdrive
   The XO reference divider was first switched by a PMOS gated from the ICORE diode node. The
   pfet_01v8 threshold is 1.05-1.17 V, so the switch had about 0.1 V of overdrive and the
   reference came out 4 % low. The switch is now driven by a full-swing enable (a weak pull-up
   against an NMOS on the bias line).

ICORE compliance at slow and cold
   A self-biased cascode with its resistor in the ICORE branch put the ICORE node at 0.19 V at
   ss_n40C_1v62, too low for the regulator's sink. A separate replica branch now makes the cascode
   bias, and ICORE stays at 0.35 V or more.

Cascode bias current mirrored into the core
   The cascode bias current was first drawn from the ICORE node, where the 1:10 mirror copied it
   and raised the core gm by 19 %. The replica diode XMP now carries it apart from the mirror.

Narrow-width ratio error in the bias PMOS
   A 1 um wide bias PMOS ran at twice its drawn ratio, and the source devices dropped to 0.49 V of
   VSD. XMK and the replica resistor were resized.

Reference switch leakage
   A 10/0.15 reference switch leaked 3.1 uA at ff_125C_1v98 with ICORE at zero. It is now L = 0.5
   with its gate pulled to VDD when off, and leaks 11 nA.

DC loop crossing in a flat region
   The first DC loop crossed over at 656 kHz, above a +12 dB shelf from the Rf C1 zero. The input
   pair was degenerated (XRDEG, 268 kohm), which brings the crossover to about 110 kHz with
   129 degrees of margin at tt.

XI driven through a large capacitor
   A development bench that drove XI through 1 uF froze XI's DC level, removed the Rf path and made
   XO's mean ring by 100 mV. The large-signal benches now drive XI through its own load capacitor.

Core bias with a zero-current state
   The error amplifier's bias mirror was cascoded by a device whose gate was the cascode bias it
   helped to make, so the core's bias loop had a stable state with no current. The operating
   point found the right state, but a VDD ramp in reg_start left ICORE at 5 pA and XO at 12 mV.
   The mirror XMB1 now drives the bias diode directly, with no cascode, and the core starts on
   every ramp.

Resistor widths the kit cannot draw
   Ten res_high_po in the core used w = 0.5 or 1 um, sized by value alone, and the kit draws
   the resistor only at 0.35, 0.69, 1.41, 2.85 and 5.73 um. Every core resistor is now 0.69 um
   wide, with its length solved in simulation for the same value (within 0.03 %), and a unit test
   rejects any other width in cells/. No zcore or dcloop figure moved by more than 4 %.

Coupling capacitor turned the wrong way
   Cc had its metal3 bottom plate on the gain device's gate, where the plate's substrate
   capacitance, which the kit's model leaves out, divides the signal. The capacitors are turned so
   that the bottom plate sits on XI, whose wire-load estimate carries it.

DC loop output dragged by the gate swing
   With a strong crystal the cut takes ICORE down to about 10 uA, and XO's mean fell to about
   0.43 V. The error amplifier's output (amp) had only junction capacitance, so through Rb it
   followed most of the gate swing (-0.07 to +0.65 V at tt with ICORE at 8 uA and about 430 mV on
   XI). Below 0 V, XMO4 conducted backwards, and the rectified current outweighed the amplifier's
   own output current, which scales with ICORE through XMB1. XCA (1.8 pF, 5.5 kohm at fs against
   Rb's 100 kohm) now holds amp still. The worst XO error over ICORE from 49 down to 6 uA fell from
   -347 mV to -24 mV in the core-alone sweep (``make dcrange``), at a cost of about 1 % of rneg and
   5-9 degrees of the DC loop's margin.

Development drive of the core-alone sweep
   The first core-alone sweeps drove XI through series capacitors (1 nF and 200 pF), which put the
   DC loop into a slow ringing mode that belonged to the fixture, and a series resonator in their
   place oscillated by itself above about 16 uA. The sweep now drives the core through a low-Q
   crystal whose Rm follows ICORE. An ``alter`` of the ICORE source was silently ignored and ran a
   whole sweep at 8 uA, so ICORE now comes from a controlled source on a PWL level.

XO's mean at the default tolerance
   In the core-alone sweep, XO's mean read about 30 mV low at ngspice's default reltol, because the
   gate node balances nanoamperes against 0.3 mA of 16 MHz current in Cc. The sweep sets
   reltol = 1e-5 as a deck option, since ``reset`` drops options set inside .control.

Regulator
---------

The entries below come first from the regulator on its slope, which is in the cells now, then from
the first regulator, whose plateau it replaced.

Set point on a plateau
   The first regulator dropped the core to a fixed I_settle once the swing neared its level, so the
   class-C limit at that current set the amplitude, and the amplitude scaled with 1/Rm (241.9 mV
   with a crystal of Rm 125 ohm at tt, 451.9 mV with Rm 50 ohm at ss_125C_1v62, the drain
   clipping). The start current is now held until the cut, and the cut takes thirty times the
   excess of five times the rectified average over a temperature-compensated threshold, so the
   crystal settles on a slope. The envelope runs of the CI run of commit 2268795 read a loop gain
   of 5.5 (ff_125C_1v98, Rm 115 ohm) to 112 (ss_n40C_1v62, Rm 50 ohm) from the tail.

Node name shared with the enable detector
   The VGS/R loop's first netlist named its high-impedance node D, which the IBIAS detector
   already used. The two circuits joined, the loop sat at zero and the start current came out at
   1.9 uA at tt. The loop's nodes are now VD, VX and VB.

Rectified current that rose with the supply
   The first cut moved 6.5 % in amplitude from 1.62 to 1.98 V at tt (366 to 343 mV in the
   regulator sweep), so the slow corners at 1.62 V settled above the fast ones at 1.98 V. XM1's
   drain sits on the averaging diode at VDD minus one VSG, while XM2 was a diode at 0.46 V, and the
   weak-inversion output conductance of nfet_01v8 is 0.18, 0.11 and 0.09 per volt at L = 2, 4 and
   8 um, so a longer pair did not cure it. XM2 is now held at I_r by a servo with its drain on a
   replica of the averaging diode, and the threshold is compared on an NMOS diode node (M), so that
   every sink keeps the VDS of its own reference. XM1 and XM2 now carry equal currents at rest
   within 0.1 % at both supplies.

Threshold that followed n Ut
   With VGS/R alone as the threshold, the hot corners settled 6-8 % above the cold ones. Half of
   I_r is now taken back out of the threshold's diode (XMts), which steepens its fall with
   temperature. Taking all of I_r out moved ff_125C_1v98 12 % below tt in the regulator sweep.

Weak crystal below the cut at slow and cold
   A start current of 10 Ip gave 26.3 uA at ss_n40C_1v62, where a crystal of Rm 115 ohm needs
   about 27 uA at the set point, so it settled by the class-C limit under the cut. Half IBIAS and
   half PTAT lifted the slow cold corner but raised screen_ratio at ff_n40C_1v98 to 0.4175. About
   60 % IBIAS and 40 % PTAT gives 30-42 uA over the corners and 0.414 at ff_n40C_1v98 (zcore on the
   schematic).

Slow approach to the set point
   From 200 mV the envelope grew at only 0.8-0.9 mV/us, since the class-C Gm at the start current
   falls as 1/A, and a crystal of Rm 115 ohm reached the set point after about 150 us at tt and
   ss_n40C_1v62, the whole length of the envelope run. Twenty times the rectified excess
   (I_rect - I_r) is now added to ICORE as the swing grows. Five and ten times were tried first and
   left ss_n40C_1v62 with Rm 115 ohm unsettled at 150 us (7.2 % and 28.3 % from the fitted end).

Envelope ringing at the slow cold corner
   With the cut at sixty times the excess, the envelope loop gain reached 45-50 at ss_n40C_1v62
   and the envelope hunted twice with a 30 us period after 2.3 % of overshoot, because the DC loop
   and the XI bias add their own lag near 30 kHz. Thirty times keeps the crossover at 4-28 kHz with
   no hunting. Twenty times left ff_125C_1v98 2.1 % short at 150 us.

VGS/R loop limit cycle
   The loop that holds XMva's VGS across XRv had a gain of about 1,500, and a single 1.8 pF on VD
   was taken as its dominant pole. VB (XMvd's 1/gm against three 16/4 PMOS gates) and VX (XRv
   with its own capacitance) each put a pole near 5 MHz, so the phase margin was 1.7 degrees at tt
   and -4.9 degrees at ff_n40C_1v98, where VX oscillated at 4.7 MHz with 151 mV peak-to-peak and
   the cut carried the line onto ICORE and into XI's zero crossings (vloop and vloop_step on the
   extracted blocks of commit ea4b29b). An earlier step check at three corners had shown only
   10-12 % undershoot. XMvc now runs in strong inversion (0.5/2), which takes the loop gain to
   about 600, VD carries 3.6 pF, and XRz (about 14 kohm) in series with the two capacitors adds a
   zero near 3 MHz. XCv alone would have needed about 13 pF, and a source resistor on XMvc left
   it in triode at ss_n40C_1v62, where VB sits at 0.37 V. The margin is now 74.1-81.4 degrees
   over the 41 corners of ``make grid`` and VX is still 15 us after an IBIAS step at every one.
   In a development run at ff_n40C_1v98 (0.15 ns steps from about 290 mV, not kept) the crystal
   period wanders by 1.75 ps rms over 20-40 us, with no line on ICORE above 0.03 mV between 1 and
   12 MHz.

Regulator sweep at the default tolerance
   Alone, with a sine drive and regular steps, the regulator's rectifier gate (biased through
   275 kohm) kept a steady error current at ngspice's default reltol, and the cut came out about
   15 mV low (13.5 uA against 22.7 uA of ICORE at 299 mV, ff_125C_1v98). The regulator sweep and
   the model's regulator runs now use reltol = 1e-4. The whole circuit reads the same at both.

Mismatch of small mirrors
   The first cut with unit mirrors of 2/1 (PMOS) and 2/2 (NMOS) spread the settled amplitude over
   285.5-353.8 mV across the eight mismatch samples at tt (standard deviation 27.2 mV), and the
   drive level reached 87.4 uW. An operating-point run over the samples showed the threshold's
   ratio to I_r moving by 19 %, most of it from I_r's single PTAT unit (8 %) and the servo's mirrors
   (10 %). The PTAT, averaging and servo mirrors now use units of 4/2, the VGS/R mirror 8/4 and the
   NMOS threshold and servo mirrors 4/4, which halved the spread (13.8 mV in the CI run). The set
   point was then lowered by XCa so that the largest sample stays under 80 uW.

VGS/R loop running without IBIAS
   With IBIAS at zero the PTAT pair is held off, but its PMOS gate line rests one subthreshold VSG
   under VDD, so XMvl still fed a leakage current into VD, which nothing else pulled down. The VGS/R
   loop then started by itself and the whole circuit drew 1.2-2.7 uA (row off_current, first CI
   run of this regulator). XMvhold now clamps VD from the IBIAS detector, as XMhold clamps NG, and
   the regulator alone draws 30 nA at ff_125C_1v98.

Set point across the MIM corner
   At the crossing ff_n40C_1v98 with R and C high, outside CI, the bench crystal settled at
   259.9 mV with 245.1 mV on the gate. XM1's gate capacitance, about 0.35-0.43 pF by the set point's
   response to XCa, is some 40 % of the divider XCx, XCa and gate, and it does not follow the MIM
   corner. A regulator sweep of that corner with only C high moved the cut 10 % down, with only R
   high 3.5 %. Doubling XCx (17 um) and sizing XCa for the same set point halved the C effect (4.9 %)
   in a regulator sweep, but moved tt 5 % up, where the largest mismatch sample would reach about
   80 uW. It was not taken, and the case is listed as pending.

First regulator
~~~~~~~~~~~~~~~

Relay hunting
   The first regulator integrated the rectified current against a 2.5 uA reference on a capacitor
   and switched the boost with an inverter, so the envelope loop had two integrators and no stable
   point on the step. With SCREEN high and a crystal of Rm 85 ohm at ff_125C_1v98, ICORE switched
   every 40-50 us. The rectified pulses are now averaged in a PMOS diode whose gate sits on a
   capacitor, and copies of that average are subtracted from the boost and, past an upper level,
   from the settled current. Nothing integrates, and the same case now settles with 0.15 % of ICORE
   drift.

Slope below the plateau broke the gate row
   A first placement of the upper cut below the typical plateau (twice the rectified average
   against 3.1 uA) put the typical point on the slope, with a loop gain of 1.4-2.7 and a faster
   envelope. The rectifier's level moves with n Ut, though, and at ff_n40C_1v98 the amplitude
   settled at 264.1 mV with 244.8 mV on the gate, under the 250 mV row. The upper level was raised
   just above the typical plateau (five times the average against 9.4 uA). This is the first of
   the recorded attempts at a faster envelope.

Envelope speed against the amplitude window
   On the plateau the envelope closes its last gap with the crystal's own time constant, 2 Lm / Rm,
   because the class-C Gm falls as 1/A. A 220 us run from 200 mV therefore ends 13-14 % short at
   tt and at both -40 C corners (fitted tail time constant 226-234 us). A slope steep enough to
   speed it makes the amplitude follow the rectifier's n Ut level (previous note). This is the
   second recorded attempt. The third, a temperature-compensated upper level, follows.

Vgs/R upper level
   The third attempt replaced the IBIAS copy that sets the upper level with a Vgs/R current (a
   folded loop: XMva's VGS across a 0.35 um res_high_po) blended with 26 % of a PTAT copy, in a
   copy of the regulator. The cut's start then spread over 266-311 mV across the five corners
   instead of 278-411 mV, and the bench crystal settled on the cut with a loop gain of 3.7-6.2 at
   four corners, with amplitude 277.6-303.8 mV and gate 257.4-285.8 mV. The envelope still ended
   14.9 % short at tt and 15.0 % at ff_n40C_1v98 after 200 us, because from 200 mV it grows on the
   plateau with the crystal's 2 Lm / Rm and reaches the cut only after about 400 us. A Vgs/R level
   also tracks the rectified current only 1.15-1.2x over process, where the current moves 1.45x.
   A first version with an NMOS follower into a PMOS diode ran out of headroom at ss_n40C_1v62
   (two VGS under one VSG at 1.62 V). The copy was not taken into the cells.

Ripple on the upper cut
   The cut is ten times a small difference of two large currents, so the ripple left on the
   averaged node came through at -34.8 dB at 340-370 mV on the regulator sweep. A 24 um MIM on R
   and another on M bring it to -58.6 to -63.4 dB at the five corners.

Start-up current too high
   The PTAT pair ran in moderate inversion, so its VGS difference was 76 mV rather than Ut ln 8,
   and the start-up current came out at 50 uA. XRp was lengthened from 47 to 67 um.

Threshold too high when hot
   The rectifier threshold reached 279 mV at ss_125C_1v62, above the 250 mV it must stay under.
   The coupling divider was raised from 0.60 to 0.70 (XCx 16 um, XCa 8 um).

IBIAS leakage through the bench source
   A 10 Mohm source resistance from the supply to IBIAS fed 0.13 uA with the source off, which
   the regulator mirrored to 0.34 uA on ICORE. The bench resistance now runs from IBIAS to VSS, as
   a sink's output resistance would.

Comparator
----------
Output pull-up fed the gain stage backwards
   With ENABLE low and o2 held high, xm4 (its gate at 0 V) conducted from o2 into the gain-stage
   tail and xm3 into d1, and the xm5/xm6 mirror sank it, 40 uA at tt with IBIAS at zero. A shared
   switch (xmfoot) now cuts the mirror's sources, and the block draws 0.25 nA.

Node named gnd
   A first mirror-foot node was called gnd, which ngspice takes as ground, so the switch did
   nothing. It is now called foot.

NMOS input pair without headroom
   An NMOS pair with PMOS loads had no headroom at 1.62 V, because the pfet_01v8 VSG is 1.1-1.3 V
   there. The input pair is now PMOS, biased near 0.2 V.

Latching hysteresis
   Cross-coupled loads latched their nodes to the rails and could not follow a 20 mV input. A
   preamplifier with a small current steered by the output now sets the hysteresis.

Duty skew from the gain-stage tail
   The gain-stage tail kicked the preamplifier outputs through a large Cgs (W 8, L 1), which
   skewed the duty by 2 ns. The pair is now W 8, L 0.5. A Miller-cancelling shorted NMOS did
   nothing, because the nfet_01v8 model has almost no overlap capacitance.

Crowbar current in the output inverter
   With no input, the output inverter drew 59 uA at ff_125C_1v98, because the gain stage's high
   level stops near 1.2 V. A longer output PMOS brings it to 27.6 uA.

Hysteresis mirror at narrow width
   A W 0.42, L 18 hysteresis mirror gave 1/33 to 1/18 of the reference over the corners. At
   W 0.6, L 20 it tracks.

Channel length outside the model bins
   A pfet_01v8 with L = 22 um fails to load, because no model bin covers it. 20 um is the longest
   length used.

State-dependent offset when hot
   A hysteresis switch gated by the gain stage's output gave an offset that depended on the state
   at 125 C. It is now gated by a full-swing complement of OUT.

Measurement
-----------

Envelope read about a drifting mean
   The first envelope measurement took each peak above the mean of the whole window. The DC loop
   was still moving XI's mean by 30 mV over the window, which read as a growth rate of about
   +5,000 1/s, and the settled amplitude came out near 500 mV. Each cycle is now taken as half its
   peak-to-peak swing about a one-period running mean, and a unit test holds a drifting, steady
   sine to under 100 1/s.

Envelope run too short
   A 160 us envelope run from 100 mV ended at 223 mV, still rising, because after the regulator
   switches the envelope creeps to its final value with a time constant of several hundred
   microseconds. The run now starts at 150 mV and lasts 600 us, and prints its final growth rate.

Settled amplitude read from a drifting window
   osc reported the mean of its last run, which settles about 1.5 % above the amplitude it was
   started at while XI's DC level moves (318.3 against 313.9 mV at tt). It now reports the zero of
   the growth rate, with the settled run as one more point, and scales the gate amplitude and the
   drive level to it.

osc over its CPU budget
   Up to six 30 us search runs and a 24 us run at 0.15 ns took about 8 CPU-minutes a corner
   against 5. Search runs are now 18 us with the rate read from 8 us, narrowed by false position,
   and the settled run is 14 us with the edges read over its last 4 us (142-202 CPU-s a run).

CI over its CPU budget on a slower machine
   CI of commit 922c22e took 360.8 CPU-minutes against its budget of 210 on a machine that runs
   the same work about twice as slowly as the one the benches were sized on. The start benches held
   0.5-20 ns steps through supply ramps and idle windows where only DC levels are read, osc's
   mismatch samples each ran the 0.15 ns settled run that only the frequency row needs, the
   regulation bench searched for amplitudes that the envelope runs with the same crystals already
   settle to, and the five configurations side by side ran up to 40 ngspice runs on eight cores,
   each then taking about two fifths more CPU time than alone. The start benches now take
   20-200 ns steps until their checked windows, where pacing sines bring the step down; samples
   settle at the growth step; osc's search starts at 280 and 320 mV and stops at a 40 mV bracket;
   regulation reads the envelope runs with Rm 50 and 115 ohm; the drawn blocks are signed off on
   their merged netlists; and the configurations run one after another on six cores (CI of commit
   4b87279: 193.8 CPU-minutes). The model's
   block runs at 2.5 ns in place of 1 ns were tried and dropped: at ss_125C_1v62 a Gm window no
   longer held whole cycles (15.95 of 16), and the model bench failed.

   The landing CI of commit 8fbea35 then printed 213.9 CPU-minutes, over the budget again, for the
   work that took 186.9 here. Two causes were left. The windows of the model's block runs were cut
   at the samples inside them, so at 2.5 ns steps their ends fell up to a step short; they now
   interpolate both ends, and the block runs take 2.5 ns (the model's CPU time at tt fell from 145
   to 93 CPU-s). And runs at the 2.5 ns step that read no CLK edge kept ngspice's truncation
   tolerance of 7, which shortened and rejected steps at every CLK edge; they now take 20 (the
   regulation bench fell from 365 to 316 CPU-s at tt and from 425 to 296 at ss_125C_1v62, its
   settled amplitudes moving by at most 0.27 mV). The 0.15 ns settled run keeps 7: it had no
   rejected points to drop, and the figures of its late window, which is not settled, moved (fclk
   by 7 ppm and idd by 32 uA at tt). CI of commit cf53e90 took 156.8 CPU-minutes, still above the
   aim of 150. Two further cuts were tried and dropped. A coarse start for the settled run at tt,
   with pacing sines from 9.5 us, saved at most a quarter of its CPU time, since about one paced
   step in three was rejected, and moved idd by 20-31 uA and fclk by up to 17 ppm. Four pacing
   sines in place of two in cmp_start left the share of rejected steps at about 36 % (tt and
   ss_n40C_1v62).

   The landing CI of that work (commit a662e16) printed 230.3 CPU-minutes, over the budget once
   more; the same tree took 91.6 CPU-minutes in a fresh clone on this session's machine (8 cores of
   a 2.6 GHz Xeon), so the landing machine ran it about 2.5 times as slowly. Four causes were cut.
   The settled run of osc took 0.15 ns steps only so that trapezoidal integration, which lowers a
   resonance by about (w h)^2 / 12, left fclk within 19 ppm; the frequency is now taken back
   through the run's own steps (measure.trapezoidal_frequency, exact for a ringing crystal at 0.15
   to 1 ns) and the run takes 0.3 ns, for 40 % less CPU time (at tt fclk 258.9 against 257.4 ppm
   corrected at 0.15 ns, duty 0.06 points and idd 1.2 uA apart; at 0.5 ns idd, read before ICORE
   has settled, moved by 15 uA). The comparator's benches at 20 mV and the IBIAS start's clock
   window held the step near 0.5 ns, though every run but one read the same near 1 ns; the one,
   ss_n40C_1v62 on the 100 us ramp in cmp_start, misses cycles while VDD still rises, and its last
   miss came 8.55, 5.60 and 8.80 us after VDD at 90 % near 1, 0.5 and 0.25 ns, so the 0.5 ns
   figure was the outlier. The envelope runs lasted 150 us where the slowest tail time constant is
   27 us: cut at 120 us, every record of the CI run of commit d8af920 still ends within 1.0 % of
   its fitted final value (0.33 % at 150 us), with settled values within 0.2 mV; 100 us would leave
   the crystal of Rm 115 ohm 2.2 % short at ss_125C_1v62. And six runs at once each took 27-33
   CPU-s for what took 20.6 alone on this machine, which other work shares, against 24-28 with
   four; SIGNOFF_JOBS is now 4. A looser Newton tolerance does not help: the comparator's edges
   cost the envelope runs about two fifths of their CPU time (10.5 against 17.3 s over 30 us with
   its input held), through extra Newton iterations that reltol, vntol, abstol, chgtol and itl4
   leave alone. A planted-fault run that stops once the whole circuit's zero lies more than 15 %
   from the model's was not taken, since signoff counts a fault only where the row fails with a
   value (design notes, Search step below zero amplitude). CI of commit 948b8e2 took 83.6
   CPU-minutes on this machine, while it ran slower than for the first run (the counter's OpenROAD
   flow, which no change touches, took 149 s against 121 s), so two more cuts followed. cmp_start's
   pacing sines had about a quarter of their steps rejected; on the 1 us ramp, which checks CLK from
   the start, they are off and the step is at most 1 ns, with the same figures and 28 % fewer
   Newton iterations at tt. And screen_settle runs 80 us in place of 110: its records cut at 80 us
   drift by 0.12-0.47 % over their last 20 us against 0.11-0.42 %. Envelope and growth runs at 4 ns
   in place of 2.5 ns were tried and dropped: they took about 30 % less CPU time and moved settled
   values by at most 0.6 mV, but a 4 ns step slows the crystal's envelope by 3.8 %
   (1 / (1 + (w h / 2)^2)), past the 2 % that the decay test allows, and the loop's overshoot read
   0.36 % in place of 0.44 % (Rm 50 ohm, ss_n40C_1v62). The frequency that osc reads moves with
   its run more than the trapezoidal lag: against 0.15 ns, the corrected figure at 0.3 ns moved by
   1.5 ppm at tt but by 24.5 ppm at ff_n40C_1v98 and -14.2 ppm at ss_n40C_1v62, with idd by -6 and
   +14 %, since ICORE has not settled in the window read (README, Results). CI of commit 0088b25
   took 85.0 CPU-minutes here while the machine ran slower still (the counter's flow 168 s, the
   unchanged model bench about a third longer than in the run of commit d8af920).

Block configurations that could not extract
   Once signoff/xosc_reg.toml and signoff/xosc_cmp.toml named the merged netlists as their
   extracted views, ``make extracted`` failed in CI after 74 s: signoff reads a configuration's
   extracted netlist before it extracts, and the merged one is made from that extraction. The
   blocks now extract through layout/extract.toml, which names only their layouts and schematics;
   its netlist of the regulator equals the one from the block configuration.

Start-up benches judged against their own final values
   reg_start and reg_start_ibias compared ICORE and XO with their own final levels, so a regulator
   without its boost passed (at ss_n40C_1v62 the start-up and settled currents lie within 10 %).
   They now judge ICORE against the operating point's start-up value and XO against 4/9 of VDD,
   and require ICORE to fall once a released Lm current makes XI swing. An operating point alone
   cannot see a cut boost, because the cut circuit's own operating point has none. With the PTAT
   copy's gate tied to VDD in a copy of the regulator, both benches fail (150-160 us at tt).

vdd in a control block
   Inside .control, vdd names the node vector v(vdd), not the deck parameter, so 0.9*vdd made
   the 90 % time zero. The levels now come from .csparam.

Crossing search that did not advance
   A meas ... when ... td= on a coarse step can return a crossing just before td, and the XI cycle
   loop stalled for 12 minutes. The loop now starts 10 ns after the last crossing, counts a crossing
   that does not advance as bad and ends, and clears every edge time before each meas.

Measurement error reported as a missing supply
   MeasureError is a ValueError, so edges_post caught a garbled edge file in the clause meant for
   a missing SIGNOFF_VDD and named the wrong cause. The supply is now read in its own try.

Crossings record read the wrong folder
   The first ``make crossings`` took the configuration's name from every ``name =`` line of the
   sweeps file, which also names its benches and corners, so it looked for the logs in a folder
   that did not exist and recorded no figures. The target now runs one ``signoff sim`` call with
   ``--out build/crossings`` and reads the logs from there.

Development decks rejected the kit's models
   Copies of the generated decks run with ngspice directly stopped on BSIM4 parameter errors
   (Pclm on XMpu at ss, Vsat on a pfet of two fingers), because the sign-off command starts
   ngspice with its own start-up file (``ngbehavior=hsa`` and no model check). Development runs
   now go through ``signoff sim`` with a configuration of their own.

Envelope rows that could not fail
   The envelope post reported max(0, peak - fitted final), so a run still rising at its end read
   0 % overshoot. Overshoot and hunting are now read only from a run that ends within 2 % of its
   fitted final value. A fixed 80 us tail window also read a slow creep of a settled envelope as
   the loop's time constant (78 us against 5 us); the fit now starts at the last point more than
   5 % from the end.

Hunting read from single cycle peaks
   At ff_n40C_1v98 and 2.5 ns steps, single cycle peaks scatter by about 2 %, and the first CI run
   of this regulator counted one envelope turn at Rm 50 and 100 ohm where the smoothed envelope
   moved by less than 1 mV after arrival. Overshoot is now read from the smoothed envelope, and
   hunting counts swings across a 1 % band round the settled value after the envelope first comes
   within half of it.

Settled-point search on a steep cut
   osc's search stopped at a 50 mV bracket, which on the steep cut left the zero up to 5 mV off
   (299.6 against 304.5 mV at Rm 50 ohm). It now narrows to 20 mV in at most six runs, and starts
   each run from the earlier runs' ratio of start to measured amplitude. A growth window of
   6-14 us was tried to shorten the runs and biased the rate positive (about 1 % of amplitude), so
   the window stays at 8-18 us.

Fundamental taken with a trend
   The model's Gm runs removed a straight line before reading the sine, which takes up to
   24/(2 pi n)^2 of the amplitude depending on phase (0.95 % over 8 cycles). The line and the sine
   are now fitted together, and a unit test fails on the old code.

CPU-time report that did not parse
   The first CPU-time report of ``.ci/run`` broke, because its awk program used ``system`` as a
   variable, which is a reserved word in awk. The variable is renamed, and the report fails CI when
   the time cannot be read.

Layout
------

Stacked fingers in the regulator
   The first regulator layout gave 1,398 Magic DRC errors, most of them overlapping contacts.
   Tcl's ``$l / 2`` is an integer division when l is written as an integer, so l = 1 placed the
   fingers on a 1 um pitch instead of 2 um. Every halving in the script is now ``/ 2.0``.

Finger offsets from the generator's cell box
   With the pitch fixed, 1,464 met1.2 errors remained between gate straps and gate pads. The kit's
   MOSFET generator centres its cell on a box that includes the bottom gate contact, so the
   diffusion sits 0.155 um (nfet) or 0.18 um (pfet) above the cell's origin. The placement offsets
   now take that into account.

Averaging node shorted to VSS
   The first regulator extraction had 17 nets against the schematic's 18, with C merged into VSS.
   The resistor ring's VSS tie ran on metal2 at the height of XRf's C end track. The tie now runs
   between XRp and XRf.

Cells placed on themselves
   Magic refused some placements ("Can't place a cell on an exact copy of itself") and tried to
   write an unnamed cell. ``box values x y 0 0`` draws a box down to the origin rather than a
   point, and the start-up cell stays unnamed. The scripts now use a point box and rename the
   start-up cell to the block's name first.

Latch-up spacing in the source rows
   One n-tap ring round the core's PMOS source group left p-diffusion in the 16 um middle rows more
   than 15 um from an n-tap (LU.3, 100 places). A tap strip in local interconnect only, tied to
   the ring, now runs between the rows, so column and gate wiring in metal1 can still cross it.

Tap ring corners and via enclosures
   The painted tap rings gave their contacts too little diffusion and local-interconnect surround at
   the strip ends (licon.7, li.5), the ring ties and the dummy resistor heads had via1 with too
   little metal2 round it (met2.5), and trunks of nets with a single landing were under the metal3
   minimum area (met3.6). Contact strips now carry 0.12 um of tap and 0.08 um of local
   interconnect, tracks run past their last via, and every trunk runs 0.5 um past its outer
   landings.

Divider tap next to a resistor head
   The vref tap stub came within 0.09 um of a resistor head pad (met1.2), because the head-to-head
   join covered only part of the pad. Joins now cover the whole head.

Alternating gate contacts on short multi-finger devices
   For nf above 1 and l under 0.26 um, the kit's MOSFET generator alternates top and bottom poly
   contacts, which block the drain and source drops below the row. The l = 0.15 um switches are
   drawn as single-finger units, and every device is generated without bottom gate contacts.

MIM units over the generator's limit
   cap_mim_m3_1 can be drawn at most 30 x 30 um, but Cc used four 35.4 um units and XCc and XCf one
   32 um unit each. Cc is now eight 25 x 25 um units (10.15 pF against 10.13 pF), and XCc and XCf
   are two 22.57 um units each (2,071.9 fF against 2,072.3 fF), in the schematics as well.

Extracted netlists four to six times slower
   Magic writes every finger as a device of its own, so the extracted core has 197 transistors and
   the regulator 175, against 36 and 29 transistors in the schematics. A 1 us core transient took 4.7
   times as long as on the schematic, and regsweep 6 times (17.7 CPU-minutes). ``make extracted``
   now merges the fingers that share model, size and all four nets into one device of nf fingers
   (``xosc.merge``) and folds the couplings under 1 fF into capacitance to ground, which were three
   fifths of the capacitors and most of the remaining cost. signoff/xosc.toml simulates that
   netlist, which signoff matches to the schematic and to Magic's capacitance. The gain units and
   their switches are drawn with 10 um fingers (nf = 12 and 10, also in the schematic) to halve
   their count. With the merge, osc takes 181 s and envelope 310-315 s at tt, as on the schematic.

Probes lost on extracted devices
   Benches read ICORE at the core's diode and gm, gds and VDSAT at the gain device by device name,
   which extraction renumbers. ``xosc.probes`` now finds a schematic device's fingers in the
   simulated netlist by model, gate, body and channel nets, and writes the probe expressions into
   the run. Under signoff/xosc_reg.toml the core is not listed, so the first reg_start runs found
   no xosc_core in the sign-off netlist and stopped. The probes now fall back to the schematic
   that the deck includes.

Probe scripts that ngspice misread
   ``shell cmd > file`` inside .control lets ngspice take the redirection itself, so the probe file
   came out empty, and a sourced file of control lines was loaded as a new circuit, so the
   analyses ran on nothing. ``xosc.probes`` now writes its own file, removing any stale one first,
   and the file begins with ``*ng_script``.

Sign of a turned finger
   Extraction writes some fingers with drain and source exchanged. Subtracting their drain
   current made osc fail, because BSIM4 reports id, gm and gds in the orientation that it picks
   from the terminal voltages. The fingers are now summed with no sign.

Magic's exit status
   Magic exits with 0 after a script that stopped on an error, so a failed layout could pass.
   ``make layout`` removes each GDS first, keeps the log in build/magic, fails on an error line and
   checks that the GDS exists afterwards.

Missed CLK edge after the IBIAS start
   On the extracted blocks, reg_start_ibias counted one missed CLK cycle at ff_n40C_1v98 (of 78).
   A rerun with CLK and XI written out showed 80 rising and 79 falling edges with periods of
   62.45-63.20 ns and no gap, while ``meas ... when v(clk)=vhalf rise=1 td=x0`` returned the rise
   after the one 5.4 ns past x0 (the step there is 0.4-1.7 ns). The deck now writes XI and CLK,
   and ``xosc.edges_post`` checks the cycles from 1 us after the release, as in cmp_screen and
   screen_settle. It gives 0 missed cycles at ff_n40C_1v98 and tt.

VX shorted to VSS in the redrawn regulator
   The first extraction of the redrawn regulator merged VX into VSS. The resistor ring's VSS tie ran
   on metal2 0.29 um under the track that takes XRv's end to the VX trunk. The tie now runs under
   XRp.

Dummy pads too close on a short switch
   The new end dummy of the core's l = 0.15 um switch row had both diffusions on one net, and their
   two metal1 pads sat 0.12 um apart (met1.2). ``mosrow`` now joins the pads of a device whose
   diffusions share a net, which also adds bars to the existing NMOS dummies.

MIM unit over the generator's limit, again
   XCA was sized at 2 pF, a 31.6 um unit, which the kit's generator cannot draw. It is one 30 um
   unit of 1.8 pF, in the schematic as well.

Metal1 straps over short channels in the comparator
   The comparator's first rows gave 16 met1.2 errors. Full 0.32 um straps on both sides of a
   0.15 um channel came 0.12 um apart. Straps over channels under 0.3 um are now 0.23 um wide.

No CLK at 20 mV in the first comparator layout
   The first comparator layout missed CLK at 20 mV at the slow corners. Its wiring put 51 fF on pa,
   37 fF on o2 and 28 fF on OUT, and the o2 swing at ss_n40C_1v62 fell from 1.31 V to 0.49 V peak to
   peak. The rows are now ordered so that each fast net joins neighbouring rows, the fast trunks lie
   nearest the rows with their devices at the bus end, and the hysteresis switches sit in the input
   pair's row. Moving xmbleed1 ahead of the output devices, or d1's trunk next to the rows, was
   tried and lowered the o2 swing again (0.87 V against 1.03 V), so it was not kept.

Drain facing source between comparator fingers
   pa coupled 15-17 fF to tailp, because each drain strap faced the next finger's source strap
   0.39 um away. Every other finger of the pairs is now turned, so drains face drains, and OUT
   swings fully at both slow corners.

Output edge in the offset reading
   Reading each threshold where OUT crosses VDD/2 caught the output edge coupling back into the
   gates (0.24-0.29 mV). The offset bench reads the thresholds where OUT leaves its rail, at 90 %
   and 10 % of VDD. Its gate ramp of about 1 mV/us reads 0.05 mV less hysteresis at a third of the
   rate, while a ramp of about 9 mV/us read 4.6 mV of hysteresis on the layout. benches/cmpchar.sp
   still ramps fast, so its hysteresis reads high (2.77 mV at the gate on the schematic at tt,
   against about 2.15 mV static).

Comparator slowed by its own wiring
   The first drawn comparator took twice the schematic's delays at ss_n40C_1v62 (20.7 and 17.9 ns
   at 250 mV against 10.8 and 9.9 ns, cmpchar on the extracted layout), and the whole circuit's
   duty fell to 45.8 % there. The loads of 91 kohm and the 32-35 fF that the wiring adds on pa and
   pb had put the preamplifier's pole near fs. Each load is now two resistors in parallel at twice
   the tail current, which keeps the gain and the gain-stage input level and doubles the pole, and
   the hysteresis mirror is 2.7 times wider to hold the hysteresis at the input. The delays at
   ss_n40C_1v62 are 16.0 and 15.1 ns and the comparator's own duty 48.9 %, for 6.4 uA more at tt.
   Doubling the gain stage's tail as well gave 12.3 and 11.1 ns, but a sigma of 2.23 mV in the
   offset and 1.86 mV of hysteresis, so it was not kept.

Merged comparator netlist
   With the comparator's merged netlist in signoff/xosc.toml, cmp_start missed CLK for 9.9 us
   (130 of 157 cycles) at ss_125C_1v62 on the 1 us ramp, where Magic's own netlist follows every
   cycle. The merge folds each coupling under 1 fF to ground, and in the comparator these include
   the paths from its output side back to its input side (OUT to pb 0.57 fF, o2 to pa 0.65 fF,
   outb to inp 0.30 fF). Magic's own netlist cost 224 CPU-s in osc at ss_n40C_1v62 and took CI to
   193.7 CPU-minutes. The comparator's fingers are now merged with every coupling kept
   (``--keep-couplings``), which gives the same cmp_start at ss_n40C_1v62 on the 1 us ramp
   (0.172 us) and the same duty there (49.27 %) in 147 CPU-s.

Comparator offset at the edge of its budget
   The first drawn comparator gave a mean of -1.17 mV and a sigma of 1.70 mV over the 30
   fixed-seed samples on the extracted layout, so mean - 3 sigma was -6.27 mV against the
   architecture's 6 mV. The input pair gave 58 % of the variance, the gain-stage pair 24 %, the
   loads 9 % and the mirror 6 %. Three larger pairs were tried on the schematic over the same 30
   samples, where the drawn pair gave -5.35 to 5.44 mV:

   - xm1 and xm2 at l = 2 um, with xcin and xcref grown to 19.6 um to hold the coupling gain:
     sigma 1.61 mV, but the 250 mV delays at ss_n40C_1v62 rose from 10.8 and 9.9 ns to 13.3 and
     12.1 ns.
   - the same with xm3 and xm4 at l = 1 um: sigma 1.43 mV, but the rise and fall delays at 250 mV
     differed by 2.45 ns at ss_n40C_1v62 and the comparator's duty fell to 46.3 %.
   - xm1 and xm2 at l = 3 um with 22.6 um caps: sigma 1.59 mV, no better than l = 2 um, because
     the gain-stage pair then rules.

   None was kept. The halved loads and the wider hysteresis mirror above moved the samples to
   -5.35 to 4.90 mV (mean -0.23 mV, sigma 1.71 mV, CI run of commit f671c5c), which meets the row. Another draw of 30 samples (``--seed 2``) gives -6.36 to
   5.71 mV, so the spread itself still sits at the budget (README, Known limits).

Macro
-----

Kit cells off their sites
   The first macro had local-interconnect spacing errors at the standard cells' pins. ``getcell``
   places a cell's FIXED_BBOX corner at the box where the cell has one, and the corner of its
   outline otherwise, so the kit cells landed offset by their well overhang. The macro script now
   reads the move back from the placed instance.

ENABLE riser blocked by a new capacitor strap
   The VGS/R loop's second capacitor, XCv2, went to the foot of the regulator's left column with
   its zero node VZ on a trunk right of ENABLE. Its metal4 strap then crossed ENABLE's x below the
   trunk's landing, and the macro script stopped with "ENABLE: allm4 in the way". VZ's trunk now
   lies left of ENABLE, so no strap below ENABLE's landing crosses its riser.

Lone via pads
   Stacked vias gave metal3 and metal4 minimum-area and notch errors. Pads on a trunk now keep the
   trunk's 0.4 um width, and pads that stand alone are 0.5 um square.

Resistor implant lost after the full DRC check
   LVS of the macro saw res_generic_po in place of every res_high_po, and KLayout reported rpm.1a.
   After ``drc style drc(full)`` and ``drc check``, Magic's ``gds write`` left the RPM layer (86/20)
   out of the resistor cells. The macro script now writes its GDS, .mag and LEF before the full
   check. The block scripts check in the default style and are not affected.

Probes on the flat macro
   zcore on the extracted macro stopped with ngspice's "RHS ... invalid" on the gain fingers. The
   deck still includes the block schematics, so the probes found a schematic xosc_core. They now
   walk the netlist from the top instance, and where the extracted xosc_top holds no xcore
   instance they find the fingers in the flat netlist by the nets that the top level gives the
   core.

Pins down into the blocks in the LEF
   Magic's default LEF wrote each pin's whole net as the pin, down into the blocks. The LEF is now
   written with ``-hide``, which gives edge pins and one obstruction for each layer.

LEF open along the bottom edge
   ``lef write -hide`` obstructs each layer over the extent of its own shapes only. That left a
   strip along the bottom edge open on every layer, 8 um high on most and 25.8 um on metal5,
   exactly where XI and XO leave the macro. ``make macro`` now obstructs the whole outline on
   every routing layer after Magic, less a clearance round each pin (``xosc/lef_outline.py``).

Ideal capacitors in the macro's schematic
   LVS refuses a schematic with ideal elements, and cells/xosc_top.sp carries its wire estimates as
   capacitors. ``make macro`` builds the LVS schematic from it without the Cwire lines, together
   with the three block schematics.

Wire estimates against the extracted macro
   The first extraction of the macro put 2.2 fF of top-level wiring on XO against 15 fF
   estimated, 0.004 fF between XI and XO against 2 fF, 22 fF on enable against 5 fF and 14 fF on
   screen_b against 5 fF (``make wiring``). Every estimate in cells/xosc_top.sp is now the
   extracted macro's own top-level share, and SCREEN, CLK, IBIAS and screen_i have one too.

Model
-----

Gain device counted twice
   The first model settled at 270.4 mV against the transistors' 305.8 mV at tt (11.6 %). Its Gm
   runs read the gain device's current at the real XO swing, so they already hold the drain
   conductance and the coupling from XO back to the gate, and the whole-circuit .ac counted that
   current again in the pin network. The .ac now runs on a copy of the netlist in which the gain
   fingers' drains reach XO through a 0 V source, and the admittances of that current are taken out
   of the network. The error fell to 0.1-3.1 % over the corners.

Filter time read on the plateau
   The regulator's filter time was first read on the 120 to 150 mV step. At ss_n40C_1v62 the
   regulator is on its plateau there, ICORE moved by less than 2 % and the bench stopped. The time
   is now read on the largest step below 300 mV.

Negative noise of fully-on switches
   At ff_n40C_1v98 .noise gave the always-on source switches (XMN1-3) a thermal density of nan, so
   the noise sums failed. Those generators are now left out of the sums and named in the log, and
   the rest must still add up to ngspice's own total within 2 %.

Search step below zero amplitude
   With the core's SCREEN pins swapped (the planted model fault), the transistors settle near
   80 mV at ss_n40C_1v62, while the model's bracket lies near 300 mV. The growth rate is so bent
   in class C that the secant through 145 and 292 mV pointed below 0 mV, the search stopped
   without a value, and signoff counted the fault as not caught. The search now halves the lowest
   amplitude where the secant leaves the range, and found 79.8 mV in four runs.

Gm swinging with the DC loop
   The small-signal Gm at 20 mV varied between 4.2 and 5.1 mS because the DC loop's slow settling
   leaked into an 8-cycle Fourier window. The fit now removes a linear trend and reads 16 whole
   cycles.

Screen counter
--------------

Reset test with no reset edge
   The first reset test counted 28 unknown output bits. The testbench set rst_n to 0 in its
   declaration, which gives an asynchronous reset no edge, so every output stayed unknown until the
   first reference edge. The testbench now drives rst_n from X to 0 at time zero.

Reference model one cycle late
   The testbench's model first read the count one reference cycle late and was off by one count in
   15 cases, because the two-flop synchroniser delivers a value captured two edges before it is
   used. The model now samples at the same edges as the counter.

Saturated count inside the band
   A CLK fast enough to saturate the CLK-domain counter could still pass, because the end sample
   minus the begin sample landed in the band (1.18 GHz read 317 counts on a small instance). The
   counter now never passes when the end sample is saturated, and the testbench has that case.

Clock groups hid the Gray bound
   With set_clock_groups -asynchronous, OpenSTA found no path for the max-delay bound on the Gray
   bus. The constraints now declare the path from ref_clk to CLK false, and bound the Gray bus from
   CLK to the first synchroniser stage with a max delay and a false hold path.

Routing against the pins
   With a core margin of 1 um, eight metal3 spacing violations between the right-edge pins and VDD
   survived over 20 detailed-routing iterations. A margin of 4 um routes clean.

