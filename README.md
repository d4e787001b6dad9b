# xosc

xosc is an amplitude-regulated Pierce crystal oscillator on SKY130 (1.8 V devices), the system
clock source of an automotive microcontroller. It runs from 1.62 to 1.98 V over -40 to 125 C. One
NMOS gain device with a cascoded PMOS current source drives the crystal, a Vittoz regulator holds
the amplitude, and a self-biased comparator squares the XI sine into CLK. A SCREEN pin cuts the
core's gm to one third so that a production tester can reject parts with little start-up margin.

```
          24p ext          crystal (BVD)           24p ext
   VSS ----||----+--------[==========]--------+----||---- VSS
                 |                             |
   +-------------XI----------------------------XO------------+
   | xosc_top    |----------- Rf (res_high_po) -|             |
   |             |                              |             |
   |   xosc_core +--Cc--> gate --[3 gain units]-+  <- PMOS cascode source, 3 units (1:10 of ICORE)
   |             |          ^ Rb                   <- SCREEN: two units of each off
   |             |          +-- DC loop: holds XO's mean near 4/9 of VDD
   |             |                                            |
   |   xosc_reg  +--> rectifier pair, averaging diode --> ICORE (start, rise, cut past VGS/R)
   |             |    <- IBIAS 10 uA                          |
   |   xosc_cmp  +--> AC-coupled self-biased comparator --> kit inverters --> CLK
   |             |    <- ENABLE from xosc_reg (IBIAS present) |
   +----------------------------------------------------------+
```

## Results

All figures below come from one run of `.ci/run` in a fresh clone of commit 0088b25, which took
1,526 s and 85.0 CPU-minutes on 8 cores (`make test`: 291 unit tests, the layouts and the macro,
then `signoff run` on the five configurations in `signoff/`, all ending SIGNOFF PASS). Later
commits change only documents, the generated datasheet and comments in `xosc/osc.py` and
`benches/cmp_start.sp`. It covers the five corners of the specification, eight fixed-seed mismatch samples at
tt for the whole-circuit rows, 20 for the VGS/R loop's margin and 30 for the comparator's offset. Worst is the value nearest its limit. The
core, the regulator and the comparator are simulated from their extracted layouts in every row,
and the kit's inverters from the kit's netlists. signoff's own table marks the rows of
`signoff/xosc.toml` "on the schematic", since the kit's inverters and the top level's wiring are
netlists there, and the rows of the four analog configurations "on the layout".

| row | limit | typical | worst | source |
|---|---|---|---|---|
| rneg (-Re Z at fs, start-up bias) | at least 300 ohm | 392.3 ohm | 336.8 ohm (ss_125C_1v62) | extracted blocks; 336.5 ohm on the whole extracted macro |
| screen_ratio | 0.25-0.42 | 0.389 | 0.4114 (ff_n40C_1v98) | extracted (both configurations) |
| amplitude (XI, peak, settled) | 250-450 mV | 299.5 mV | 284.8 mV (ss_n40C_1v62); 284.8-299.5 mV over the corners | extracted |
| amplitude_mismatch | 250-450 mV | | 280.5-315.1 mV over 8 samples | extracted |
| gate_amplitude (project) | 250-450 mV | 279.2 mV | 267.8 mV (ss_n40C_1v62) | extracted |
| drive_level | at most 80 uW | 62.9 uW | 62.9 uW (tt) | extracted |
| drive_level_mismatch (project) | at most 80 uW | | 70.1 uW (sample 6) | extracted |
| amplitude_rm50, amplitude_rm115 (project, regulation bench) | 250-450 mV | 310.1, 293.1 mV | 286.3-315.6 mV, 275.0-293.1 mV | extracted |
| gate_amplitude_rm50, gate_amplitude_rm115 (project) | 250-450 mV | 289.3, 272.6 mV | 269.4, 258.1 mV (ss_n40C_1v62) | extracted |
| spread (project, Rm 50 against 115 ohm) | at most 15 % | 5.6 % | 9.5 % (ss_125C_1v62) | extracted |
| drive_rm50 (project) | at most 80 uW | 33.5 uW | 34.7 uW (ff_125C_1v98) | extracted |
| headroom, headroom_rm50, headroom_rm115 (project, VDS - VDSAT at the current peak) | at least 0.1 V | 0.280, 0.367, 0.325 V | 0.165, 0.262, 0.231 V (ss_125C_1v62) | extracted |
| duty, duty_mismatch | 45-55 % | 50.9 % | 52.6 % (ss_125C_1v62), 49.2 % (ss_n40C_1v62); samples 48.4-52.1 % | extracted |
| idd (tt only; osc reads it 10-14 us after its settled run starts, before ICORE has settled) | at most 400 uA | 245.4 uA | | extracted |
| clock_typ, clock (CLK above fs, read 10-14 us after the settled run starts) | 0-1000 ppm | 259.0 ppm | 200.5-301.2 ppm | extracted |
| envelope (overshoot, Rm 100 ohm) | 0-10 % | 0.02 % | 0.37 % (ss_n40C_1v62) | extracted |
| envelope_rm50, envelope_rm115 (project, regulation bench) | 0-10 % | 0.08, 0 % | 0.44, 0.32 % (ss_n40C_1v62) | extracted |
| envelope_end, envelope_end_rm50, envelope_end_rm115 (project, at the end of the 120 us run) | at most 2 % | 0.027, 0.007, 0.063 % | 0.80 % (ss_125C_1v62), 0.50 % (ff_125C_1v98), 1.00 % (ss_125C_1v62) | extracted |
| envelope_hunting, envelope_hunting_rm50, envelope_hunting_rm115 (project) | no swing out of 1 % | 0 | 0 at every corner and crystal | extracted |
| envelope_tau, envelope_tau_rm50, envelope_tau_rm115 (project) | at most 50 us | 10.4, 10.4, 10.7 us | 26.4 us (ff_125C_1v98), 24.2 us (ff_125C_1v98), 27.3 us (ff_125C_1v98) | extracted |
| screen_settle (project, ICORE drift over the last 20 us of 80 us, SCREEN high) | at most 5 % | 0.27 % | 0.47 % (ss_n40C_1v62) | extracted |
| screen_settle_clock, cmp_screen (project) | 0 missed cycles | 0 | 0 | extracted |
| dc_loop (phase margin) | at least 60 deg | 129.9 deg | 118.0 deg (ss_n40C_1v62) | extracted |
| vloop_margin, vloop_margin_mismatch (project, VGS/R loop's phase margin) | at least 60 deg | 77.8 deg | 74.1 deg (ff_n40C_1v98); samples 76.3-79.2 deg over 20 | extracted |
| vloop_ring (project, VX 15-20 us after a 5 % IBIAS step) | at most 1 mV | 0 mV | 0 mV at every corner | extracted |
| reg_start (1 us and 100 us ramps) | at most 50 us | | 24.3 us (ss_n40C_1v62, 1 us) in both configurations | extracted (both configurations) |
| reg_start_ibias (project) | at most 50 us | 16.0 us | 21.6 us (ss_125C_1v62) | extracted |
| reg_start_ibias_clock (project) | 0 missed cycles | 0 | 0 | extracted |
| cmp_start (20 mV input, 1 us and 100 us ramps) | at most 20 us | 0 us | 8.6 us (ss_n40C_1v62, 100 us, while VDD still rises) in the whole circuit, 8.7 us in the comparator's configuration | extracted (both configurations) |
| cmp_offset (project, 3 sigma over 30 samples) | within 6 mV | | -5.33 to 4.65 mV | extracted comparator |
| off_current (project, IBIAS at zero) | at most 1 uA | 0.0003 uA | 0.048 uA (ff_125C_1v98) | extracted |
| off_clock (project) | CLK low | low | low | extracted |
| pin_xi, pin_xo, pin_xixo (project, extracted capacitors) | at most 1.5, 1.5, 0.3 pF | 0.661, 0.251, 0.00014 pF | | extracted macro |
| pulling (stretch) | at most 5 ppm | 0.085 ppm | 0.092 ppm (ff_n40C_1v98) | extracted core |
| area_um2 of xosc_core, xosc_reg, xosc_cmp, xosc_top | | 63,397, 45,187, 11,084, 146,313 um2 | | layout |
| model_agreement (settled amplitude, model against transistors) | at most 10 % | 0.45 % | 2.01 % (ss_n40C_1v62) | model, extracted |
| phase_noise (10 kHz) | at most -120 dBc/Hz | -124.5 dBc/Hz | -123.3 dBc/Hz (ff_n40C_1v98) | model, from .noise of the extracted core |
| phase_noise_1k (stretch, 1 kHz) | at most -135 dBc/Hz | -112.3 dBc/Hz | -111.1 dBc/Hz (ff_n40C_1v98), unmet | model, from .noise of the extracted core |
| counter_bench, counter_reset | 0 failures, 0 unknown bits | 0, 0 | | RTL in Icarus |
| counter_routed | 0 violations | 0 | | routed counter |
| counter_slack_slow, counter_slack_fast | at least 0 ns | | 0.741 ns, 0.096 ns (hold) | routed counter |

Every drawn block and the macro pass DRC (KLayout's deck and Magic's full rules, zero errors), LVS
and extraction in their analog configurations, the macro with 171 devices and 7 ports and its LEF
passing the LEF check. Three planted layout faults are caught there:
`tests/faults/core_screen_source_unit.patch` (a source unit's switch strapped to VSS, as the
always-on unit) moves screen_ratio out of its window, `tests/faults/reg_rectifier_strap.patch`
(the rectifier's XM1 drains strapped to G2's rail) and `tests/faults/cmp_mirror_finger.patch` (one
finger of the comparator's mirror output xm6 with its drain on d1) fail LVS. The two planted
faults of `signoff/xosc.toml` are caught as well.

The CLK frequency is read over the last 4 us of osc's 14 us settled run, at 0.3 ns steps, and is
taken back through the lag that trapezoidal steps give a resonance, from the run's own steps
(`measure.trapezoidal_frequency`, exact for the ringing crystal of the unit tests; uncorrected,
0.3 ns steps read about 75 ppm low). ICORE has not settled in that window, and the frequency moves
with it: within one run the last 2 us read 14-60 ppm above the last 4 us, and between development
runs at 0.15 and 0.3 ns the corrected figure moved by 1.5 ppm at tt, 24.5 ppm at ff_n40C_1v98 and
-14.2 ppm at ss_n40C_1v62, where the duty moved by under 0.1 point. At the settled point the gain
device keeps at least 0.165 V of VDS above VDSAT at its current peak (ss_125C_1v62), and XO swings
between 0.24 V (ss_125C_1v62) and 1.17 V (ff_125C_1v98). A mismatch sample's duty is read at
2.5 ns steps, 14-18 us into its last run, and is the least steady figure: between the CI runs of
commits 4b87279 and cf53e90, whose sample runs started within 0.05 mV of each other, the samples'
duty moved by up to 0.9 points (49.3-51.8 % then, 48.4-52.1 % since), where the corners' duty,
then read at 0.15 ns, moved by under 0.01.

## Regulator

The regulator holds the core at its start current until the XI swing nears the set point, then cuts
ICORE steeply, so the crystal settles on the cut and not at the core's class-C limit. The rectifier
pair XM1/XM2 runs in weak inversion, and the drain current of XM1 is averaged in a PMOS diode
(XMa) whose gate sits on 2 pF, then filtered for about 1 us. Its average I_rect rises from I_r
(Ip/8) at rest as I0 of the gate swing over n Ut.

| part | what it does |
|---|---|
| start current | 10 x (2.2 uA from IBIAS + 3/8 Ip from the PTAT pair), 30.3-42.2 uA of ICORE over the corners (`make regsweep`), so gm at start-up meets rneg and screen_ratio |
| rise | 20 x (I_rect - I_r) added to ICORE, zero at rest, so the class-C Gm keeps the envelope growing up to the set point |
| threshold | I_thr = 3 x (VGS/R - I_r/2), with XMva's VGS at Ip/8 across XRv |
| cut | 30 x (5 I_rect - I_thr) taken from ICORE once positive, down to zero |

The set point has to stay inside 250-333 mV on XI over every corner, where the rectifier alone
would move it as n Ut (1.7x over temperature). The threshold balances that: I_r is PTAT (Ut ln K
over XRp) and VGS/R falls with temperature, and both resistors are bars of one size (XRv is 13 of
XRp's bars), so their ratio carries no sheet or contact resistance. Taking half of I_r back out of
the threshold steepens its fall with temperature to match n Ut.

The VGS/R current comes from a loop of its own. XMva's drain (VD) drives XMvc, and the XMvd mirror
returns XMvc's current into XRv at XMva's gate (VX). The loop gain is about 600 (XMvc runs in
strong inversion), VB and VX each put a pole near 5 MHz, and VD carries 3.6 pF through XRz, which
makes the dominant pole and adds a zero near 3 MHz. Over tt and the 40 corners of `make grid`
(`doc/results/grid.txt`, extracted blocks of commit 922c22e) the phase margin is 74.1-81.4 degrees at a crossover of
0.95-2.45 MHz, and VX is still 15 us after a 5 % IBIAS step.

Two servos keep the supply out of the set point. XM2 is held at I_r by a loop whose drain node is a
replica of the averaging diode, so XM1 and XM2 see one VDS at 1.62 and at 1.98 V. The cut is
compared on an NMOS diode node, so every mirror into it keeps the VDS of its own reference.

In the CI run of commit 0088b25 every crystal of Rm 50, 100 and 115 ohm settles on the cut at every
corner: the envelope's tail gives a relative slope L0 of 5.4 (ff_125C_1v98, Rm 115 ohm) to 133
(ss_n40C_1v62, Rm 50 ohm), and the amplitude moves 4.0-9.5 %
between Rm 50 and 115 ohm (row spread). `doc/results/envelope_loop.txt` gives the loop's margin at each point.

At the five crossings that CI does not run (`make crossings`, `doc/results/crossings.txt`, and
`signoff sim sweeps/xosc_sweeps.toml osc --corner ss_n40C_1v98,ss_n40C_1v98_rclow,ff_125C_1v62,ss_125C_1v62_rclow,ff_n40C_1v98_rchigh --samples 0`,
all on the schematics) rneg is 360.4-434.0 ohm, screen_ratio 0.382-0.409 and the VGS/R loop's
phase margin 79.3-83.5 degrees. The osc bench settles at 277.5 mV (ss_n40C_1v98), 313.9 mV with
67.7 uW (ss_n40C_1v98 with R and C low), 297.3 mV (ff_125C_1v62), 328.0 mV with 74.9 uW
(ss_125C_1v62 with R and C low) and 260.5 mV (ff_n40C_1v98 with R and C high). At the last crossing
the gain device's gate swings 245.4 mV, under the 250 mV of the row gate_amplitude, which is listed
in `signoff/pending`.
The MIM corner moves the set point because XM1's gate capacitance, which does not follow it, is
about 40 % of the rectifier's input divider. A regulator sweep of ff_n40C_1v98 with only C high
moves the cut 10 % down, and with only R high 3.5 %.

`make regsweep` records ICORE against the XI amplitude of the regulator alone at the five corners
(`doc/results/regsweep.txt`): a90_mv and a50_mv are the amplitudes where the cut has brought
ICORE back down to 90 % and 50 % of its start value. a90 lies at 268-289 mV and a50 at 285-305 mV
over the corners, the start current at 30.3-42.2 uA, and the 16 MHz ripple on ICORE is at least
47.4 dB under its mean while the core still runs.

## Model

The model (`xosc/model.py`) predicts what the transistor runs are too slow to give: the settled
amplitude from the core's impedance, the phase noise, the start-up time from noise and the
pulling. The `model` bench takes every parameter from block runs of the extracted core and
regulator at the corner of the run (`xosc/model_runs.py`), and shares nothing with the other benches.

| parameter | block run |
|---|---|
| C1, C2, C3, Rf and the remaining pin conductances | .ac of the whole circuit at rest in its fixture, with the gain device's own current taken out through a 0 V source in a copy of the netlist |
| Gm(A, I), normal and SCREEN | the core alone, a stepped sine current across the pins at 3 x 8 (normal) and 2 x 7 (SCREEN) points, at 1, 1/2 and 1/4 (SCREEN 1 and 1/2) of the start ICORE, 2.5 us a step at 2.5 ns; the fundamental of the gain device's current over that of XI, fitted together with a line over a window of whole cycles whose ends are interpolated |
| I(A) and the filter time | the regulator alone: 12 XI amplitudes from 0 to 480 mV at 4 us a step, then at most 24 steps of 3 us across every coarse interval where ICORE falls by more than 5 % of its range, at 2.5 ns with reltol 1e-4 |
| F and fc | .noise of the core alone at ICORE = I(A) of the settled point, fed from a noiseless bench source, with `.option sparse`, since KLU breaks .noise |

The settled amplitude is where Rm + Re Zc(A, I(A)) turns positive. The bench then runs the whole
circuit from 0.96 and 1.04 times that amplitude, as the osc bench's growth runs, and finds the
transistors' settled amplitude at the zero of the growth rate by secant (a third run only when the
zero lies outside). model_agreement is the difference over the transistors' figure.

Phase noise follows Leeson's equation with 2FkT/Ps at 290 K, Ps = Rm Im^2/2, QL = wLm/(Rm + Re Zc)
with no signal current in the gain device, and F and fc from .noise. F is the white noise referred
in series with Rm at f0 (the core's open-circuit noise across the pins plus 4kTRm) over 4kTRm, and
fc is the offset where the 1/f part of that referred noise equals its white part. The noise run
feeds ICORE from a noiseless bench source, so it leaves out the regulator's noise on ICORE, which
the core's 1:10 source mirror carries to XO: F is understated and the phase-noise figures are
optimistic, by an amount that no bench of the project measures. This is also an estimate from
.noise, because ngspice has no periodic noise analysis. The res_high_po resistors
appear in the noise summary, and the bench fails if they do not.

The envelope follows dA/dt = -(A / 2Lm)(Rm + Re Zc(A, I)), with ICORE following I(A) through the
regulator's filter, to 90 % of the settled value. It starts from the motional arm's thermal
amplitude. Lm holds kT, so the peak motional current is sqrt(2kT/Lm), 0.91 nA at 27 C, which
Im = w(C1 + 2C3)Va puts at 0.22-0.28 uV on XI from -40 to 125 C. The crystal therefore grows
through about 14 time constants.

The model also settles crystals of 40 to 130 ohm on the same tables (`amplitude_rm.csv` of the
run, and the figures amp_rm50_mv, amp_rm100_mv and amp_rm115_mv) for the datasheet's curve of
amplitude against Rm.
The pulling figure is f_L = fs[1 + Cm/(2(C0 + CL))] with CL from Im Zc at the settled point.

The table gives the model bench's figures in the CI run of commit 0088b25.

| corner | model, mV | transistors, mV | error | Rm 50 / 115, mV | F | fc | QL | 10 kHz | 1 kHz | start-up | SCREEN start-up | f_L |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 298.4 | 299.8 | 0.45 % | 311.5 / 294.3 | 12.3 dB | 1.63 MHz | 9,632 | -124.5 dBc/Hz | -112.3 dBc/Hz | 1.05 ms | 6.0 ms | 279 ppm |
| ss_n40C_1v62 | 278.1 | 283.8 | 2.01 % | 287.0 / 275.4 | 11.6 dB | 2.10 MHz | 9,647 | -123.5 dBc/Hz | -111.3 dBc/Hz | 1.03 ms | 5.9 ms | 279 ppm |
| ss_125C_1v62 | 287.4 | 290.6 | 1.11 % | 309.1 / 280.7 | 12.4 dB | 1.16 MHz | 9,668 | -125.5 dBc/Hz | -113.3 dBc/Hz | 1.25 ms | 12.6 ms | 278 ppm |
| ff_n40C_1v98 | 295.8 | 297.2 | 0.49 % | 305.2 / 292.9 | 12.1 dB | 2.20 MHz | 9,594 | -123.3 dBc/Hz | -111.1 dBc/Hz | 0.92 ms | 4.2 ms | 280 ppm |
| ff_125C_1v98 | 295.2 | 292.6 | 0.87 % | 316.6 / 288.4 | 12.7 dB | 1.21 MHz | 9,611 | -125.3 dBc/Hz | -113.1 dBc/Hz | 1.08 ms | 7.1 ms | 279 ppm |

The model's envelope shows no overshoot at any corner, as the transistor envelope runs do. Its
amplitudes with Rm 50 and 115 ohm lie within 0.1-0.6 % of the regulation bench's transistor figures
(`doc/datasheet_regulation.png`). f_L lies 21.2 ppm below the osc bench's CLK frequency at
ff_n40C_1v98 and 2.0 ppm below at ff_125C_1v98, and above it by 20.0 (tt), 21.4 (ss_125C_1v62) and
78.3 ppm (ss_n40C_1v62); the CLK frequency is read before ICORE has settled (Results). The res_high_po resistors make 1.3-2.6 % of the
pin noise (`res_noise_pct`), and the gain units' 1/f noise sets fc.

The planted fault `tests/faults/model_top_screen_swapped.patch` swaps the core's SCREEN and
SCREEN_B pins at the top level, so the whole circuit runs in SCREEN mode with SCREEN low. The
model's block runs drive the core's pins themselves and cannot see it, so model_agreement fails.

## Screen counter

`rtl/xosc_counter.sv` turns the SCREEN test into a pass or fail on the tester. After start, it
holds the CLK-domain counter in an asynchronous clear for a start-up wait, then releases it,
samples the count at the start and end of a window of N reference cycles, and flags pass when the
difference lies in the band. The count crosses into the reference domain in Gray code through two
flops, and nothing in the reference domain waits on CLK. A dead crystal therefore reads zero and
fails, and never leaves an old pass or hangs the tester.

| port | direction | clock | function |
|---|---|---|---|
| ref_clk | input | | tester reference, 10 MHz |
| rst_n | input | asserted at once, released on the second ref_clk edge | reset, active low |
| start | input | ref_clk | starts or restarts a measurement, clears done, pass and count |
| clk | input | CLK | the oscillator's CLK |
| busy | output | ref_clk | high from start until the decision |
| done | output | ref_clk | decision made, held until the next start or reset |
| pass | output | ref_clk | count in the band and the CLK counter not saturated, valid with done |
| count[11:0] | output | ref_clk | CLK rising edges in the window |

| parameter | default | meaning |
|---|---|---|
| WAIT_CYCLES | 500,000 | start-up wait, 50 ms, about four times the model's slowest SCREEN start-up (12.6 ms at ss_125C_1v62, CI run of commit 0088b25) |
| SETTLE_CYCLES | 8 | from the release of the clear to the first sample |
| WINDOW_CYCLES (N) | 1,000 | window, 100 us |
| COUNT_MIN, COUNT_MAX | 1,576, 1,608 | band, 15.76-16.08 MHz; the testbench's crystal-rate clock gives 1,592 |
| COUNT_WIDTH | 12 | the CLK counter saturates at 4,095 |

CLK follows every crystal cycle once XI passes 20 mV (row cmp_screen), which a part reaches at
most 11.4 growth time constants after it starts from the motional arm's thermal amplitude. The
50 ms wait therefore passes a part whose SCREEN-mode time constant 2Lm/(|Re Z| - Rm) is at most
about 4.4 ms, that is, whose negative resistance with SCREEN high exceeds Rm by about 4.6 ohm or
more.

The testbench `benches/counter_tb.sv` runs 27 measurement cases against its own model of the
counter: good clocks at unrelated phases and several frequencies, a dead clock, a clock that stops
mid-window, counts just inside and just outside the band at both ends, a chattering comparator, a
saturated count, a restart after a pass, reset during a window, and, with the product's
parameters, a pass followed by a dead clock. It checks the outputs for unknown bits at reset,
before and after the first clocks. The planted fault `tests/faults/counter_gray_decode.patch`
(the Gray decoder replaced by the encoder) is caught there.

`xosc/counter_flow.py` runs the counter through the stock OpenROAD flow on sky130hd
(`flow/counter/`) with CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95), a hold and setup margin
of 0.1 ns, and a derate of 0.95 early and 1.05 late in its constraints. It then times the routed
design with its own parasitics one Liberty file at a time: slow is the worse of ss_100C_1v60 and
ss_n40C_1v60, fast the worse of ff_n40C_1v95 and ff_100C_1v95. CLK is timed at 50 MHz, above the
crystal's third overtone, and the Gray bus is bounded at 20 ns from CLK to the first synchroniser
stage. In the CI run of commit 2268795 the routed counter has 503 cells on 5,992 um2.

## Pins

| pin | direction | function |
|---|---|---|
| XI | analog | crystal pin, gain device input through Cc |
| XO | analog | crystal pin, gain device drain |
| SCREEN | input | test only, active high, weak pull-down; cuts the core gm to one third |
| IBIAS | input | sinks the 10 uA reference; at zero, the core and regulator are off |
| CLK | output | 1.8 V CMOS clock |
| VDD, VSS | supply | 1.62-1.98 V |

## Blocks

| block | file | contents |
|---|---|---|
| xosc_core | cells/xosc_core.sp | Cc, three gain units with source switches, three PMOS cascode source units, Rf, Rb, the DC loop and its reference |
| xosc_reg | cells/xosc_reg.sp | start current from IBIAS and the Vittoz PTAT pair, rectifier pair with its VDS servo, averaging diode and filter, VGS/R threshold, rise and cut of ICORE, IBIAS detector with the ENABLE output, start-up from IBIAS |
| xosc_cmp | cells/xosc_cmp.sp | coupling caps, self-biased PMOS preamplifier with output-steered hysteresis, gain stage, output inverter, power-down from ENABLE |
| xosc_counter | rtl/xosc_counter.sv | screen counter for the tester, SystemVerilog, not part of xosc_top |
| xosc_top | cells/xosc_top.sp | the three blocks, SCREEN pull-down and buffers, CLK inverters (sky130_fd_sc_hd), and the wiring between the blocks and to the pins as capacitors taken from the extracted macro |

Each block is a hand-written SPICE subcircuit. xosc_top does not include its children, so a testbench
includes the leaf cells, or lets the sign-off command supply them.

## Layout

Every block is drawn, each by one Magic Tcl script (`layout/xosc_core.tcl`, `layout/xosc_reg.tcl`,
`layout/xosc_cmp.tcl`) that places the kit's own device generators and wires them with straight
metal. The regulator and the comparator share their row, bus and capacitor procedures in
`layout/rows.tcl`. A fourth script, `layout/xosc_top.tcl`, assembles them with the kit's sky130_fd_sc_hd cells
and the SCREEN pull-down into the macro xosc_top. `make layout` builds the blocks' .mag and GDS
under `build/layout/`, and `make macro` builds `build/layout/xosc_top.gds` and the macro's LEF,
`build/lef/xosc_top.lef`. Magic writes the LEF with `lef write -hide`, which puts every pin at the
edge and obstructs each layer over its own extent, and `xosc/lef_outline.py` then obstructs the
whole outline on every routing layer from li1 to metal5, less a clearance round each pin, so that a
router reaches the macro only at its pins. `make png` draws the pictures below from the GDS
(`layout/png.py`, KLayout's Python module).

| cell | area | wiring capacitance | transistors as drawn (fingers) | after the finger merge |
|---|---|---|---|---|
| xosc_core | 63,397 um2 | 3,179 fF | 203 | 41 |
| xosc_reg | 45,187 um2 | 2,207 fF | 194 | 48 |
| xosc_cmp | 11,084 um2 | 655 fF | 68 | 27 |
| xosc_top | 146,313 um2 (421.24 x 347.34 um) | 6,335 fF | 466, with the kit cells apart | |

Area and wiring capacitance are the sign-off figures `CELL.area_um2` and the extracted wiring of
each cell, from its own configuration in the CI run of commit 0088b25. The regulator's is read from
its merged netlist, where couplings under 1 fF lie to ground (2,166 fF on Magic's own netlist in
the CI run of commit 922c22e).

![xosc_top](doc/xosc_top.png)

![xosc_core](doc/xosc_core.png) ![xosc_reg](doc/xosc_reg.png) ![xosc_cmp](doc/xosc_cmp.png)

Every net of a block has a metal3 trunk in a channel on the left of its block, rows reach the
trunks in metal2, and the MIM arrays are strapped in metal4. The matching drawn is:

- Core: the three gain units side by side with a shorted dummy at each side and at the end of the
  switches. The PMOS switch, source and cascode rows, each closed by an end dummy, use single
  fingers in the same order, ten
  groups of one finger of each source unit with the ICORE diode's three fingers between them, so
  the 1:10 ratio comes from finger count. The DC loop's pair and its loads are in ABBA order, the
  reference divider is eleven equal segments with a dummy at each end, and Cc is a 2 x 4 array of
  25 um units. XCA, which holds the DC loop's output still at fs, ends the filter-capacitor row.
- Regulator: the rectifier pair XM1/XM2 in ABBA order four times with dummies at the ends, the PTAT
  pair with XMn1 as a 2 x 2 block at the centre of XMn2's 32 units and the VGS/R device XMva
  beside it, and every mirror (the PTAT copies, the IBIAS copy, the VGS/R copies, the 5:1 and 2:1
  copies of the rectified average and the threshold and servo mirrors) from equal units of its own
  group round a common centre. XRv is thirteen bars of XRp's own size, drawn beside XRp in one
  ring, so the ratio of the VGS/R current to the PTAT current carries no sheet or contact
  resistance.
- Comparator: the input pair xm1/xm2 in ABBA order six times with dummies, every other finger
  turned so that drains face drains, between the hysteresis switches and the tail units. The
  gain-stage pair xm3/xm4 is interdigitated in ABBA order in its own row, and its mirror xm5/xm6 is
  split into two fingers each and interdigitated with dummies. Every resistor of the two bias
  strings and of the loads is two equal bars of 0.35 x 50 um in one array of 28 bars with a dummy
  at each end. Each load is two such resistors in parallel, and the four sit in ABBA order between
  the two input strings. xcin and xcref are equal
  15.7 um MIM units side by side, xcin with its bottom plate on XI and xcref on VSS. The fast nets
  (pa, pb, o2) have the trunks nearest the rows.
- Each transistor row sits in its own tap ring, and VSS is the only ground. The MIM arrays,
  which hold no diffusion, have no ring of their own.

### Macro

The core sits at the lower left of the macro, the comparator at the bottom right under the
regulator, with its XI trunk in line with the regulator's. XO drops straight from the core's trunk
to its pin, and XI runs on its own 2 um metal3 bus along the bottom edge and one column up to the
comparator's and regulator's trunks. The SCREEN buffers and XMPULL sit above the core at the top
left, and the CLK inverters at the lower right, each row of kit cells closed by the kit's tap cells.
Two 4 um metal5 straps carry VDD and VSS across the top, and two metal4 spines near the right
edge take them down to the comparator and the clock row.

| pin | edge | layer | width | centre |
|---|---|---|---|---|
| XI | bottom | metal3 | 2.0 um | x = 40.6 um |
| XO | bottom | metal3 | 2.0 um | x = 2.2 um |
| SCREEN | top | metal4 | 1.0 um | x = 24.5 um |
| IBIAS | right | metal5 | 1.6 um | y = 274.8 um |
| CLK | right | metal3 | 1.0 um | y = 10.85 um |
| VDD | right | metal5 | 4.0 um | y = 337.0 um |
| VSS | right | metal5 | 4.0 um | y = 331.0 um |

To place the macro, put the XI and XO pads next to its bottom edge and bond them short. Keep every
other signal, CLK above all, out of the strip between those two pins and their pads, route nothing
over XI or XO on any layer, and leave at least 10 um clear beside them. Capacitance between the
pins adds to C3 and raises screen_ratio by about 0.018 for each pF, and capacitance on each pin adds
to C1 and C2. The pads, ESD and bond wires may add 1.5 pF to each pin and 0.2 pF between them, as
the testbenches assume. Feed VDD and VSS at the right edge from a quiet supply, decoupled near the
macro, which draws about 0.3 mA. IBIAS sinks 10 uA and should be routed away from CLK. SCREEN has a
weak pull-down and can be left to the tester.

The pin capacitance on the extracted macro is 0.661 pF on XI, 0.251 pF on XO and 0.14 fF
between them (project rows pin_xi, pin_xo and pin_xixo, at most 1.5, 1.5 and 0.3 pF, in the CI run
of commit 0088b25). These are the extracted capacitors only, since the devices' own capacitance is in
their models. Of XI's share, 451 fF is Magic's metal4 to metal3 overlap over Cc's MIM units, which
lies in parallel with Cc, and 55.6 fF is the macro's own top-level wiring. XI
passes under the blocks' metal4 straps at 0.6 um crossings, which couple it by about 3 fF each to
the comparator's inp and to VDD and 1.6 fF to the regulator's G1.

signoff/xosc.toml lists the three leaf blocks, because a listed parent hides its children's
layouts, so its rows run on the three extracted blocks with the top-level wiring in cells/xosc_top.sp.
Those estimates were checked against the extracted macro, whose capacitance on each net less the
blocks' own extractions is its top-level wiring (`make wiring`, recorded in
`doc/results/wiring.txt`). Every estimate that was off by more than a factor of two was corrected,
and each estimate is now set to the extracted value:

| net | estimate before | extracted top-level wiring | estimate now |
|---|---|---|---|
| XI | 30 fF | 54.2 fF | 54 fF |
| XO | 15 fF | 2.1 fF | 2 fF |
| XI to XO | 2 fF | 0.004 fF | 0.004 fF |
| icore | 20 fF | 36.8 fF | 37 fF |
| cmp_out | 10 fF | 12.0 fF | 12 fF |
| clk_n | 5 fF | 1.7 fF | 2 fF |
| screen_b | 5 fF | 14.4 fF | 14 fF |
| enable | 5 fF | 22.4 fF | 22 fF |
| screen_i | none | 10.2 fF | 10 fF |
| IBIAS | none | 17.9 fF | 18 fF |
| SCREEN | none | 8.5 fF | 8 fF |
| CLK | none | 5.7 fF | 6 fF |

The regulator's ENABLE trunk now lies 1 um further right, and the macro extracts 24.7 fF on
enable and 55.6 fF on XI (`make wiring` on commit 922c22e), within 12 % of the estimates, which
were kept.

signoff/xosc_top.toml judges rneg on the whole extracted macro, with every block and wire between
the pins in place: 336.5 ohm at ss_125C_1v62 and 392.2 ohm at tt (CI run of commit 0088b25).

### Extracted netlists

Magic writes every finger as a transistor of its own, which made whole-circuit runs four to six
times slower. `make extracted` therefore takes Magic's netlist from `signoff extract` and merges the
fingers that share model, size and all four nets into one device of nf fingers (`xosc.merge`), and
folds each coupling capacitor under 1 fF into capacitance to ground on both of its nets. The
comparator keeps every coupling, because couplings under 1 fF from its output side back to its
input side decide whether it starts at 20 mV at ss_125C_1v62 (design notes). signoff/xosc.toml
simulates that netlist, which signoff matches to the schematic and to Magic's
capacitance, as do signoff/xosc_reg.toml and signoff/xosc_cmp.toml. The core's and the macro's
configurations judge their rows on Magic's own netlist. Since the block configurations want their
merged netlists to exist already, `make extracted` extracts through a configuration of its own,
`layout/extract.toml`.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, netgen, KLayout with its Python module
(`$PYTHON_EXE`), Icarus Verilog, Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with NumPy, pytest and matplotlib, and the sign-off command `signoff`, which
is a tool this project needs and does not contain. Only a run whose last line is SIGNOFF PASS is
signed off. A run that ends SIGNOFF OPEN has every failure on the list in `signoff/pending`, which
the test command prints.

| command | what it does |
|---|---|
| `make test` | the measurement tests, the layouts and their merged netlists, then `signoff run` on every configuration in `signoff/`, then the pending list (the CI command) |
| `make layout` | runs the three block scripts into `build/layout/` |
| `make macro` | assembles the macro into `build/layout/xosc_top.gds`, writes its LEF to `build/lef/xosc_top.lef` and its LVS schematic to `build/lvs/xosc_top.sp` |
| `make extracted` | `signoff extract` of the three drawn blocks, then the finger merge into `build/merged/` |
| `make png` | redraws the four pictures in `doc/` from the built GDS |
| `make wiring` | extracts the macro and records its top-level wiring beside the estimates of cells/xosc_top.sp in `doc/results/wiring.txt` |
| `make run` | simulates the whole oscillator at typical and prints its negative resistance, amplitude, drive level, duty, supply current and CLK frequency |
| `make counter` | the counter's testbench and its OpenROAD flow |
| `make datasheet LABEL="..." [RUN=build/signoff/xosc]` | regenerates `doc/datasheet_table.rst` and the datasheet's plots from a finished sign-off run |
| `make regsweep` | the regulator alone at the five corners, recorded in `doc/results/regsweep.txt` |
| `make crossings` | zcore, regsweep, cmpchar, vloop and vloop_step at the five crossings of process, supply, temperature and passives that CI does not run, recorded in `doc/results/crossings.txt` |
| `make grid [GRID_BENCHES="vloop vloop_step"]` | the whole circuit on the extracted blocks at tt and every combination of process (tt, ss, ff, sf, fs), supply, temperature and passives, with the corners that `sweeps/grid.py` writes into `sweeps/xosc_grid.toml`, recorded in `doc/results/grid.txt` |
| `make dcrange` | the core alone with ICORE stepped from 49 down to 6 uA at about 300 and 450 mV on XI, XO's rest level and the headroom at the five corners, recorded in `doc/results/dcrange.txt` |
| `python3 -m xosc.envelope_loop doc/results/regsweep.txt tt=MV ...` | the envelope loop's gain and margin at the settled and mid-cut points, from the regulator sweep and osc's settled amplitudes, recorded in `doc/results/envelope_loop.txt` |
| `make cmpchar` | the extracted comparator alone at the five corners: duty at 250 mV and 20 mV, delays, hysteresis, offset and current, recorded in `doc/results/cmpchar.txt` |
| `signoff sim sweeps/xosc_sweeps.toml cmpchar --corner tt` | the same on the comparator's schematic |

CI (`.ci/run`) installs what it uses, runs `make test`, and prints its wall time and its CPU time
(user and system, children included). It fails when the CPU time passes 210 CPU-minutes, so that a
2-core machine still ends within CI's 120-minute limit; the aim is 150. `make signoff` runs the
five configurations one after another, each on SIGNOFF_JOBS = 4 cores: on a machine that other
work shares, each run's CPU time grows with the runs beside it (Makefile). The run that the results
come from, of commit 0088b25 on 8 cores of a 2.6 GHz Xeon, took 1,526 s and 85.0 CPU-minutes; its
spec check of `signoff/xosc.toml` took 987 s and its two planted faults 316 s. The machine ran
slower then than for the run of commit d8af920 named next: the counter's OpenROAD flow, which no
change touches, took 168 s against 121 s, and the unchanged model bench about a third longer.
Machines differ more: the tree of commit d8af920 took 91.6 CPU-minutes on this machine and 230.3
in the landing CI, which failed it; the design notes ("CI over its CPU budget on a slower
machine") give what was cut then and before. Runs of one tree spread as well: on an earlier
2.0 GHz machine the code of commit cf53e90 took 156.8 and 174.8 CPU-minutes in two runs. The
landing CI's own figure is the one that counts; the 150 CPU-minute aim there is listed in
`signoff/pending`.

The bench times in the table below are the wall times of each run in the CI run of commit 0088b25,
from the first to the last file written in its run folder, one ngspice thread each, with four runs
at a time. The time-outs are 30 minutes for osc, regulation, envelope, screen_settle, model and
counter_flow and 10 minutes for the rest; every run ends within a third of its time-out. The
analog configurations' times are given after the slash.

## Testbenches

Every bench uses the same fixture (`benches/fixture.sp`, `benches/crystal.sp`): a Butterworth-Van
Dyke crystal (Lm 10 mH, Cm 10 fF, Rm 100 ohm unless a row sets `rm`, C0 5 pF), 24 pF from each pin to VSS, 1.5 pF of pad
on each pin and 0.2 pF between them, a 10 uA IBIAS source with 10 Mohm and 1 pF, VDD through 1 ohm,
and an inv_4 input with 100 fF on CLK. Runs use trapezoidal integration with one thread, at most
0.3 ns steps where a frequency is read (taken back through the steps' known lag) and 2.5 ns where
only an envelope is. The 2.5 ns runs that
read no CLK edge time (envelope, screen_settle, regulation, and the growth runs of osc and the
model) take a truncation tolerance (trtol) of 20 in place of ngspice's 7, which shortened and
rejected steps at every CLK edge; the settled envelopes moved by at most 0.27 mV with it. The start benches
(reg_start, reg_start_ibias, cmp_start) take 20-200 ns steps through ramps and idle windows, where
only DC levels are read, and two pacing sines, each across its own 1 pF capacitor, bring the step
down to about 1 ns (5 ns in reg_start) from where XI swings or CLK is checked; cmp_start on the
1 us ramp, which checks CLK from the start, and cmp_screen take at most 1 ns throughout. At 2.5 ns the
crystal with a linear resistor still decays within 1.54 % of -(Rm + R)/(2 Lm) (unit test), and the
settled envelope reads the same as at 0.5 ns (288.74 and 288.76 mV in a development run at tt on
an earlier cut of the regulator).

| bench | kind | figures | time a run |
|---|---|---|---|
| zcore | .ac across XI-XO in place of the motional arm, at start-up bias, SCREEN low and high | rneg_ohm, screen_ratio, gm_ms, gm_gds | 1-2 s / 2-3 s (core), 4-8 s (macro) |
| osc | command (`xosc/osc.py`): 18 us transients at 2.5 ns started at motional currents for 280 and 320 mV (stepping out where these don't bracket the zero), the XI envelope's growth rate from 8 us, its zero by false position down to a 40 mV bracket, then a 14 us run there at 0.3 ns with edges read over its last 4 us; a mismatch sample, which has no frequency row, takes that run at 2.5 ns over 18 us and prints no fclk_ppm | amp_mv, gate_mv, drive_uw, duty_pct, idd_ua, fclk_ppm, XO extremes, vds_margin_v | 40-52 s (samples), 79-122 s (corners) |
| regulation | command (`xosc/regulation.py`): the envelope bench's run with crystals of Rm 50 and 115 ohm; the amplitude is the fit's final value, the gate amplitude and the drive level are scaled to it from the last 4 us, the headroom is read there | amp_, gate_, drive_, vds_margin_, overshoot_, final_gap_, hunting_ and tail_tau_rm50 and rm115, spread_pct | 164-210 s |
| envelope | the whole circuit from 200 mV, 120 us at 2.5 ns, bench crystal (the regulation bench runs the same with Rm 50 and 115 ohm); an exponential fit to the tail, from the last point 5 % away from the end, gives the final value; overshoot and hunting are read only from a run that ends within 2 % of it | overshoot_pct, hunting_cycles, final_gap_pct, settled_mv, tail_tau_us, loop_gain, phase_margin_deg | 80-92 s |
| screen_settle | the whole circuit with SCREEN high from 200 mV, 80 us at 2.5 ns | icore_drift_pct, missing_edges | 53-70 s |
| dcloop | command (`xosc/loops.py dc`): double injection at the DC loop's sense input, in a copy of the netlist | pm_deg, crossover_khz, dc_gain_db | 1-2 s |
| vloop | command (`xosc/loops.py vgsr`): the same at XMvc's gate, which opens the regulator's VGS/R loop, whole circuit at its start-up operating point | pm_deg, crossover_khz, dc_gain_db | 1-3 s |
| vloop_step | the whole circuit with XI at rest, IBIAS stepped from 10 to 10.5 uA at 1 us, 21 us at 5 ns | ring_mv (VX peak-to-peak over 16-21 us), early_mv | 4 s |
| reg_start | VDD ramp of 1 us and 100 us, IBIAS rising with it, 50 ns steps, then a released Lm current at about 5 ns steps | t_start_us | 12-30 s / 8-22 s |
| reg_start_ibias | VDD steady, IBIAS at zero for 1 ms, then stepped, 200 ns steps, then a released Lm current at about 1 ns steps; CLK checked by `xosc/edges_post.py` from 1 us after the release | t_start_us, missing_edges | 20-39 s |
| cmp_start | comparator, its inverters and the regulator (for ENABLE) on a VDD ramp at 20 ns steps, 20 mV at XI (15.9 MHz) from 1 us before VDD reaches 90 %, at about 1 ns steps from then (1 ns steps throughout on the 1 us ramp) | t_start_us | 8-33 s / 7-24 s |
| cmp_offset | the comparator alone (`signoff/xosc_cmp.toml`): the coupling gain from a 250 mV sine, then the gate swept at about 1 mV/us through the bias string with XI at rest, each threshold read where OUT leaves its rail | offset_mv, hyst_mv, coupling_gain | 2 s |
| pins | command (`xosc/pins.py`, `signoff/xosc_top.toml`): the extracted capacitors of the macro on XI, on XO and between them | xi_pf, xo_pf, xixo_pf | 0-2 s |
| cmp_screen | the whole circuit with SCREEN high, started at 20 mV, 16 us at 1 ns | missing_edges | 27-31 s |
| off_current | the whole circuit with IBIAS at zero, 40 us from the operating point | idd_off_ua, clk_high | 2-3 s |
| model | command (`xosc/model.py`): the block runs of the Model section, then two 18 us growth runs of the whole circuit at 2.5 ns | amp_err_pct, pn10k_dbc, pn1k_dbc, F_db, fc_khz, ql, t_start_us, t_start_screen_ms, overshoot_pct, fl_ppm | 66-81 s (101-116 s under its planted fault) |
| counter_tb | command (`xosc/counter_tb.py`): Icarus Verilog on `benches/counter_tb.sv`, once | failures, reset_unknown | 9 s |
| counter_flow | command (`xosc/counter_flow.py`): the stock OpenROAD flow on two threads, then OpenSTA at four Liberty corners, once | violations, slack_slow_ns, slack_fast_ns, cells, area_um2 | 168 s |
| pull | command (`xosc/pull.py`): the core alone, ICORE searched to Re Z = -Rm at fs, at 1.62/1.8/1.98 V and -40/27/125 C | pull_ppm, fl_nominal_ppm | 11-13 s |

reg_start and reg_start_ibias judge ICORE against the start-up value of an operating point of the
same deck at the final supply (within 10 %) and XO against 4/9 of VDD (within 50 mV), with XI still.
They then release a current in Lm for about 450 mV on XI, above the set point at every corner, and
require ICORE to fall, so a regulator that never cuts fails.

The pull bench feeds the core's ICORE from a bench source, as the model's Gm and noise runs do
(Model). It sets ICORE from a current source with 10 Mohm, because no block of the IP biases the
core at gm_crit in small signal. The regulator's and comparator's coupling capacitors are estimated there as 0.45 pF
on XI, with the earlier top-level estimates of 60 fF on XO and 10 fF between the pins. Those two
still stand for wiring that the extracted core now carries itself, so the pull bench partly counts it
twice. At the row's 0.053 ppm against 5 ppm this does not matter, and the estimates were not
changed in this release.

The osc bench gives the crystal its starting current from an operating point: a current source
across Lm carries the current at DC, where Lm is a short, and steps to zero in 1 ns. Every bias is
then at its operating point, with the motional current at its peak.

The measurement code is in `xosc/` and is tested on known answers in `tests/`.

## Known limits

Mismatch moves the set point more than the plan allowed. Over the eight fixed-seed samples at tt the
settled amplitude spreads over 280.5-315.1 mV, a standard deviation of 11.4 mV (3.8 %), in the CI
run of commit 0088b25, against the +-3 % that the architecture leaves
for mismatch. The threshold is a chain of small mirrors (I_r from one unit of the PTAT mirror, the
servo that holds XM2 at I_r, the VGS/R copy, the threshold diode), and at tt their ratios vary by
1.5-5 % (one sigma in an operating-point run over the samples made during development and not kept
in the project). The set
point sits low in its window so that the largest sample stays under the 80 uW drive limit, which
leaves less room at the low end of the gate row.

The drive limit applies to the bench crystal. A crystal of Rm 115 ohm settles a few percent lower
but dissipates more for the same amplitude. The regulation bench prints its drive level, 62.1-70.5 uW
over the corners in the CI run of commit 0088b25, but no row holds it.

In SCREEN mode the core's class-C limit at the start current sets the amplitude, below the cut (the
model settles at 99-157 mV with SCREEN high over the corners, CI run of commit 0088b25), so the row screen_settle shows that SCREEN mode settles but does not exercise
the regulator's slope.

On the way to the set point ICORE rises with the swing, to 42-53 uA just under the cut (6-17 uA
over the start current, `make regsweep`), so the core briefly draws up to about 530 uA. The settled
current is cut back to what the crystal needs. No bench reads the supply current once ICORE has
settled: osc reads idd 10-14 us after the start of its 14 us settled run, which starts from the
start-up operating point, while ICORE is still settling, so its figure is
not the settled supply current (pending as idd_settled).

The loop gain of the envelope loop follows the rectifier's n Ut slope, so it is highest at the cold
corners (time constant of the envelope's tail 3.0-4.2 us) and lowest hot (23-27 us), in the CI
run of commit 0088b25.

With IBIAS at zero after a supply ramp, the core leaves its bias loop slowly. In a 2 ms transient
of the whole circuit on a 1 us ramp at ff_125C_1v98, made outside CI while the off_current deck was
written, the supply current is 1.06 uA 10 us after a 1 us ramp and 0.93 uA at 40-300 us, and falls to 0.07 uA by
2 ms. The row off_current reads the static current, from a transient started at the operating
point.

cmp_start cannot fail on a comparator that starts late or not at all. Its check window ends 9.9 us
(1 us ramp) and 19.8 us (100 us ramp) after VDD reaches 90 %, and a comparator that still misses
cycles at the end of that window reads about the window's length, under the row's 20 us. The
folded comparator netlist of the design notes ("Merged comparator netlist") missed 130 of 157
cycles and read 9.9 us. Every run in the CI run of commit 0088b25 follows every cycle from 8.7 us on
at the latest, with the rest of its window clean, but the bench's window is pending as
cmp_start_window.

The comparator alone meets the plan's budgets at 250 mV but not all of them at 20 mV or at every
corner, though no row holds them (`make cmpchar`, recorded in `doc/results/cmpchar.txt`, and
`signoff sim signoff/xosc_cmp.toml cmp_offset --samples 0` at the five corners, a development
run of the final comparator that is not kept in the project, both on the extracted comparator):

- At 250 mV on XI its rise and fall delays differ by at most 1.12 ns (ss_125C_1v62), inside the
  1.5 ns aimed at, and its own duty is 48.9-52.0 %. At 20 mV they differ by up to 4.1 ns
  (ss_n40C_1v62), and its duty spreads over 44.1-55.0 %. That matters only in SCREEN mode, where
  the row cmp_screen counts CLK edges and not duty.
- Its hysteresis is 1.88-2.63 mV at XI over the corners, just under the 2 mV aimed at
  at ff_n40C_1v98. cmpchar sweeps its gate faster and reads 2.2-4.4 mV.
- Its offset sits at the budget of 6 mV at 3 sigma. The row cmp_offset holds over its 30
  fixed-seed samples (-5.33 to 4.65 mV, mean -0.34 mV, sigma 1.66 mV, on the merged netlist), but another draw of 30 (`--seed 2`) gave -6.36 to 5.71 mV on Magic's netlist of every finger.
  The input pair gives about 58 % of the variance and the gain-stage pair about 24 %, and the
  larger pairs tried cost more duty in delay mismatch than the offset is worth (design notes).

XO rests at 4/9 of VDD, so at 1.62 V it sits at 0.65 V once settled (osc in the CI run of
commit 0088b25), 0.15 V under the 0.8 V of the plan. The gain device still keeps 0.165 V of VDS
above VDSAT at its current peak there.

The core alone keeps XO within 24 mV of its rest level at every point of `make dcrange`
(`doc/results/dcrange.txt`), with at least 0.115 V of headroom at about 300 mV on XI from 49 down to
6 uA of ICORE, and at least 0.119 V at about 450 mV from 20 uA down. The regulator holds the swing
near 300 mV, so the larger swing stands for a margin, not for a settled point. With 49 uA and about 400 mV on XI
the headroom falls just below zero at the slow corners, from XO's swing and not from the DC loop,
but the cut holds the swing near 300 mV long before ICORE and the swing reach that.

The stretch row phase_noise_1k is missed at every corner in the CI run of commit 0088b25 (-111.1 to
-113.3 dBc/Hz against -135 dBc/Hz). The model puts the flicker corner at 1.2-2.2 MHz, set by the
gain device's 1/f noise. Above the resonator's half-bandwidth f0/(2QL) of about 830 Hz, Leeson's
1/f term rules at both offsets, and the row phase_noise holds with 3.3 dB to spare at its worst
corner. Meeting the 1 kHz row at this F would need an fc below about 8 kHz.

The model's figures rest on a linear .noise of the core at its settled bias, with ICORE from a
noiseless bench source, so the regulator's noise on ICORE is left out and the phase noise is
optimistic (Model), and with the 1/f noise of the devices referred straight to the crystal's offset. No conversion of the core's low-frequency
noise into phase noise by the crystal's non-linear drive is modelled, so the 1 kHz figure is the
least certain one.

The counter's flow uses the kit's sky130_fd_sc_hd Liberty, which stops at 100 C and at 1.60 and
1.95 V. The slow corner is therefore ss at 1.60 V and -40 or 100 C, and the fast corner ff at
1.95 V and -40 or 100 C, not the 1.62-1.98 V and 125 C of the oscillator. The counter's fast
hold slack is 0.096 ns in the CI run of commit 2268795.

## Sign-off status

`make test` ends with one `signoff run` for each configuration, and each ends with one verdict line.
For this release they mean:

| configuration | verdict | meaning |
|---|---|---|
| `signoff/xosc_core.toml` | SIGNOFF PASS | the drawn core passes DRC, LVS and extraction, its rows hold at the five corners on its own extracted netlist, and its planted layout fault is caught |
| `signoff/xosc_reg.toml` | SIGNOFF PASS | the same for the drawn regulator |
| `signoff/xosc_cmp.toml` | SIGNOFF PASS | the same for the drawn comparator, whose offset row holds over its 30 samples |
| `signoff/xosc_top.toml` | SIGNOFF PASS | the macro passes DRC, LVS against its blocks and the kit's cells, the LEF check and extraction, and rneg and the pin rows hold on the whole extracted macro |
| `signoff/xosc.toml` | SIGNOFF PASS | every row of the specification and every project row holds at the five corners and over the mismatch samples on the three extracted blocks, the counter is clean, and both planted faults are caught |

The stretch rows are printed and gate nothing: pulling holds, and phase_noise_1k is missed (Known
limits). `signoff/pending` holds no row of signoff's. Under keys of the project's own it lists the
gate amplitude that the crossing ff_n40C_1v98 with R and C high misses outside CI (Regulator), the
CPU time by which CI misses its aim of 150 CPU-minutes (Using it), and the parts of the plan that the
design review fixed but that are not built yet: the admitted crystals, the set point's mismatch
budget, the datasheet's IBIAS tolerance, a supply current read from a settled window, a cmp_start
window that can fail a late comparator, and the modes. Only SIGNOFF PASS on every
configuration signs off a release.
