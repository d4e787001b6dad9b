Design notes
============

Each entry is a design failure met while the first cut was built, with its cause and the fix that
is in the cells now.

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

Regulator
---------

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
