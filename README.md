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
   |   xosc_reg  +--> rectifier pair, filter, switch --> ICORE (start-up current, then 2.5 x IBIAS)
   |             |    <- IBIAS 10 uA                          |
   |   xosc_cmp  +--> AC-coupled self-biased comparator --> kit inverters --> CLK
   +----------------------------------------------------------+
```

## Results

All figures below come from the CI run of `make test` (`signoff run signoff/xosc.toml`, verdict
SIGNOFF OPEN) on the schematic netlists, since no block is drawn yet. It covers the five corners
of the specification and eight fixed-seed mismatch samples at tt. Worst is the value nearest its
limit. Amplitude and duty at the corners come from the project's rows amplitude_corners and
duty_corners, because the locked rows judge only the mismatch samples.

| row | limit | typical | worst | source |
|---|---|---|---|---|
| rneg (-Re Z at fs, start-up bias) | at least 300 ohm | 403.0 ohm | 359.9 ohm (ss_125C_1v62) | schematic |
| screen_ratio | 0.25-0.42 | 0.391 | 0.411 (ff_n40C_1v98) | schematic |
| amplitude (XI, peak, settled) | 250-450 mV | 318.2 mV | 312.7 mV (ss_125C_1v62); samples 312.9-324.9 mV | schematic |
| drive_level | at most 80 uW | 70.9 uW | 71.8 uW (ff_n40C_1v98); samples up to 74.0 uW | schematic |
| duty | 45-55 % | 49.8 % | 50.7 % (ss_125C_1v62); samples 49.3-50.3 % | schematic |
| idd (settled, tt only) | at most 400 uA | 314.9 uA | | schematic |
| clock_typ, clock (CLK above fs) | 0-1000 ppm | 260.3 ppm | 261.4 ppm (ss_n40C_1v62); 255.3 ppm at least | schematic |
| envelope (overshoot) | 0-10 % | 0.15 % | 0.17 % (ss_n40C_1v62) | schematic |
| dc_loop (phase margin) | at least 60 deg | 126.7 deg | 117.0 deg (ss_n40C_1v62) | schematic |
| reg_start (1 us and 100 us ramps) | at most 50 us | 11.4 us | 13.6 us (ff_125C_1v98, 1 us) | schematic |
| cmp_start (20 mV input) | at most 20 us | 0 us | 0 us | schematic |
| reg_start_ibias (project) | at most 50 us | 16.6 us | 20.8 us (ss_125C_1v62) | schematic |
| cmp_screen (project) | 0 missed cycles | 0 | 0 | schematic |
| drive_level_mismatch (project) | at most 80 uW | | 74.0 uW (sample 2) | schematic |
| pulling (stretch) | at most 5 ppm | 0.063 ppm | 0.069 ppm (ss corners) | schematic, core alone |
| phase_noise, model_agreement | | not built | | model, pending |
| phase_noise_1k (stretch) | | not built | | model, pending |
| counter rows | | not built | | pending |

The CLK frequency is read with 0.15 ns steps, which lower it by about 19 ppm (see the ringing
test), and it moves by a few ppm when the deck's element order changes.

The envelope run lasts 600 us from 150 mV. It ends about 6 % under the settled amplitude that osc
finds, still rising at 120-210 1/s, because on the regulator's plateau the envelope approaches its
final value with a time constant of several hundred microseconds. No overshoot is seen in that time.

At the settled point the gain device keeps at least 0.17 V of VDS above VDSAT at its current peak
(ss_125C_1v62), and XO swings between 0.23 V (ss_n40C_1v62) and 1.21 V (ff_n40C_1v98). XO rests
at 0.68-0.69 V at 1.62 V and 0.86 V at 1.98 V, because the DC loop's reference is 4/9 of VDD.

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
| xosc_reg | cells/xosc_reg.sp | IBIAS mirror (settled current), Vittoz PTAT pair (start-up current), rectifier pair, filter and switch, start-up from IBIAS |
| xosc_cmp | cells/xosc_cmp.sp | coupling caps, self-biased PMOS preamplifier with output-steered hysteresis, gain stage, output inverter |
| xosc_top | cells/xosc_top.sp | the three blocks, SCREEN pull-down and buffers, CLK inverters (sky130_fd_sc_hd), estimated wire loads |

Each block is a hand-written SPICE subcircuit. xosc_top does not include its children, so a testbench
includes the leaf cells, or lets the sign-off command supply them.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Python 3 with NumPy and pytest, and the
sign-off command `signoff`, which is a tool this project needs and does not contain. Only a run whose
last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the list
in `signoff/pending`, which the test command prints.

| command | what it does |
|---|---|
| `make test` | the measurement tests, then `signoff run` on every configuration in `signoff/`, then the pending list (the CI command) |
| `make run` | simulates the whole oscillator at typical and prints its negative resistance, amplitude, drive level, duty, supply current and CLK frequency |
| `make regsweep` | the regulator alone at the five corners, recorded in `doc/results/regsweep.txt` |
| `signoff sim sweeps/xosc_sweeps.toml cmpchar --corner tt` | the comparator alone: duty at 250 mV and 20 mV, delays, hysteresis and current |

CI (`.ci/run`) installs what it uses and runs `make test`. Its last run took 1,431 s (24 minutes) on
8 cores, of which the 600 us envelope runs and the osc searches take most.

## Testbenches

Every bench uses the same fixture (`benches/fixture.sp`, `benches/crystal.sp`): a Butterworth-Van
Dyke crystal (Lm 10 mH, Cm 10 fF, Rm 100 ohm, C0 5 pF), 24 pF from each pin to VSS, 1.5 pF of pad
on each pin and 0.2 pF between them, a 10 uA IBIAS source with 10 Mohm and 1 pF, VDD through 1 ohm,
and an inv_4 input with 100 fF on CLK. Runs use trapezoidal integration with one thread, at most
0.15 ns steps where a frequency is read and 0.5 ns where only an envelope is.

| bench | kind | figures |
|---|---|---|
| zcore | .ac across XI-XO in place of the motional arm, at start-up bias, SCREEN low and high | rneg_ohm, screen_ratio, gm_ms, gm_gds |
| osc | command (`xosc/osc.py`): 30 us transients started at several motional currents, the XI envelope's growth rate after 14 us, its zero, then one run there at 0.15 ns | amp_mv, drive_uw, duty_pct, idd_ua, fclk_ppm, XO extremes, vds_margin_v |
| envelope | the whole circuit from 150 mV to settled, 600 us | overshoot_pct, settled_mv, final_rate_per_s |
| dcloop | command (`xosc/dcloop.py`): double injection at the DC loop's sense input, in a copy of the netlist | pm_deg, crossover_khz |
| reg_start | VDD ramp of 1 us and 100 us | t_start_us |
| reg_start_ibias | VDD steady, IBIAS at zero for 1 ms, then stepped | t_start_us |
| cmp_start | comparator and its inverters on a VDD ramp, 20 mV at XI | t_start_us |
| cmp_screen | the whole circuit with SCREEN high, started at 20 mV | missing_edges |
| pull | command (`xosc/pull.py`): the core alone, ICORE searched to Re Z = -Rm at fs, at 1.62/1.8/1.98 V and -40/27/125 C | pull_ppm, fl_nominal_ppm |

The pull bench is the only one that feeds a block from a bench source: it sets the core's ICORE
from a current source with 10 Mohm, because no block of the IP biases the core at gm_crit in
small signal. The regulator's and comparator's coupling capacitors are estimated there as 0.45 pF
on XI.

The osc bench gives the crystal its starting current from an operating point: a current source
across Lm carries the current at DC, where Lm is a short, and steps to zero in 1 ns. Every bias is
then at its operating point, with the motional current at its peak.

The measurement code is in `xosc/` and is tested on known answers in `tests/`.

## Known limits

The figures below miss a budget of the plan, though no row of the specification. They come from the
comparator alone (cmpchar) on the schematic.

- The comparator's hysteresis is 2.7-4.1 mV over the corners, just above the 4 mV aimed at, at
  ss_n40C_1v62 and ss_125C_1v62.
- At 20 mV on XI, its rise and fall delays differ by 1.6 ns at ss_125C_1v62 (duty 52.8 %),
  against 1.5 ns aimed at. At the settled amplitude they differ by 0.3-0.75 ns.
- With IBIAS at zero the core and regulator draw under 1 nA, but the comparator still draws
  10-28 uA, because it is self-biased and has no enable pin. This is listed in `signoff/pending`.
- XO rests at 4/9 of VDD, so at 1.62 V it sits at 0.68-0.69 V once settled, 0.11 V under the
  0.8 V of the plan. The gain device still keeps 0.17 V of VDS above VDSAT there.
