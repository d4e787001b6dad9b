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
   |   xosc_reg  +--> rectifier pair, averaging diode --> ICORE (boost, 2.5 x IBIAS, upper cut)
   |             |    <- IBIAS 10 uA                          |
   |   xosc_cmp  +--> AC-coupled self-biased comparator --> kit inverters --> CLK
   |             |    <- ENABLE from xosc_reg (IBIAS present) |
   +----------------------------------------------------------+
```

## Results

All figures below come from one run of `.ci/run` in a fresh clone of commit 1d16e5d, which took 2,394 s (`make test`:
218 unit tests, the layouts, then `signoff run` on `signoff/xosc.toml`, `signoff/xosc_core.toml`
and `signoff/xosc_reg.toml`). It covers the five corners of the specification and eight
fixed-seed mismatch samples at tt. Worst is the value nearest its limit. The core and the
regulator are simulated from their extracted layouts in every row, and the comparator and the
kit's inverters from their schematics. signoff's own table marks the rows of `signoff/xosc.toml`
"on the schematic", since those two cells have no layout (its notes say so), and the rows of the
two analog configurations "on the layout". Every figure of the rows that the CI run of commit 830b739 also had is the same in both runs.
The last column gives the schematic's figure from an earlier CI run (commit bd8c3e3), where
extraction moved it.

| row | limit | typical | worst | source | schematic, worst |
|---|---|---|---|---|---|
| rneg (-Re Z at fs, start-up bias) | at least 300 ohm | 395.1 ohm | 348.8 ohm (ss_125C_1v62) | extracted (both configurations) | 352.5 ohm |
| screen_ratio | 0.25-0.42 | 0.389 | 0.408 (ff_n40C_1v98) | extracted (both configurations) | 0.408 |
| amplitude (XI, peak, settled) | 250-450 mV | 305.6 mV | 290.5 mV (ff_n40C_1v98) | extracted | 286.0 mV (tt 310.1) |
| amplitude_mismatch | 250-450 mV | | 298.7-308.4 mV over 8 samples | extracted | 303.9-318.0 mV |
| gate_amplitude (project) | 250-450 mV | 283.7 mV | 267.0 mV (ff_n40C_1v98) | extracted | 265.1 mV (tt 290.1) |
| drive_level | at most 80 uW | 65.9 uW | 71.3 uW (ff_125C_1v98) | extracted | 70.0 uW (tt 67.5) |
| drive_level_mismatch (project) | at most 80 uW | | 67.2 uW (sample 1) | extracted | 71.0 uW |
| drive_level_rm50 (project, Rm 50 ohm, tt) | at most 80 uW | 46.6 uW | | extracted | 45.1 uW |
| duty, duty_mismatch | 45-55 % | 49.9 % | 50.8 % (ss_125C_1v62); samples 49.6-50.4 % | extracted | 50.8 % |
| idd (settled, tt only) | at most 400 uA | 328.3 uA | | extracted | 329.1 uA |
| clock_typ, clock (CLK above fs) | 0-1000 ppm | 249.9 ppm | 249.9-260.8 ppm | extracted | 254.2-266.4 ppm |
| envelope (overshoot) | 0-10 % | 0 % | 0 % at every corner | extracted | |
| envelope_slope, envelope_slope_hunting (project, Rm 50 and 120 ohm) | overshoot 0-10 %, no extrema | 0 %, 0 | 0 %, 0 at every corner | extracted | |
| envelope_hunting (project) | no extrema | 0 | 0 at every corner | extracted | |
| envelope_end (project) | at most 2 % | 14.5 % | 14.5 % (tt), 3.1 % at best (ff_125C_1v98), unmet, listed in `signoff/pending` | extracted | 15.0 % |
| screen_settle (project, ICORE drift, SCREEN high) | at most 5 % | 0.84 % | 1.38 % (ff_n40C_1v98) | extracted | 1.39 % |
| screen_settle_clock, cmp_screen (project) | 0 missed cycles | 0 | 0 | extracted | |
| dc_loop (phase margin) | at least 60 deg | 133.8 deg | 129.4 deg (ff_n40C_1v98) | extracted | 119.3 deg |
| reg_start (1 us and 100 us ramps) | at most 50 us | 15.2 us | 24.9 us (ss_n40C_1v62, 1 us) | extracted (both configurations) | 23.8 us |
| reg_start_ibias (project) | at most 50 us | 18.4 us | 23.7 us (ss_125C_1v62) | extracted | 21.3 us |
| reg_start_ibias_clock (project) | 0 missed cycles | 0 | 0 | extracted | |
| cmp_start (20 mV input) | at most 20 us | 0 us | 0 us | extracted regulator, comparator schematic | |
| off_current (project, IBIAS at zero) | at most 1 uA | 0.0002 uA | 0.073 uA (ff_125C_1v98) | extracted | 0.072 uA |
| off_clock (project) | CLK low | low | low | extracted | |
| pulling (stretch) | at most 5 ppm | 0.053 ppm | 0.053 ppm at every corner | extracted core | 0.067 ppm |
| xosc_core.area_um2, xosc_reg.area_um2 | | 52,695 um2, 30,760 um2 | | layout | |
| model_agreement (settled amplitude, model against transistors) | at most 10 % | 0.14 % | 3.11 % (ff_n40C_1v98) | model, extracted | |
| phase_noise (10 kHz) | at most -120 dBc/Hz | -124.5 dBc/Hz | -123.2 dBc/Hz (ff_n40C_1v98) | model, from .noise of the extracted core | |
| phase_noise_1k (stretch, 1 kHz) | at most -135 dBc/Hz | -112.3 dBc/Hz | -110.9 dBc/Hz (ff_n40C_1v98), unmet | model, from .noise of the extracted core | |
| counter_bench, counter_reset | 0 failures, 0 unknown bits | 0, 0 | | RTL in Icarus | |
| counter_routed | 0 violations | 0 | | routed counter | |
| counter_slack_slow, counter_slack_fast | at least 0 ns | | 0.741 ns, 0.096 ns (hold) | routed counter | |

Extraction takes about 1 % off rneg and amplitude at tt (398.0 to 395.1 ohm, 310.1 to 305.6 mV),
2.4 % off the drive level at tt (67.5 to 65.9 uW), and leaves screen_ratio within 0.001. Cc is
4.4 % larger in the extracted core, because the wiring from XI to the gate adds 451 fF across it.

Both drawn blocks pass DRC (KLayout's deck and Magic's full rules, zero errors), LVS (60 devices and
7 ports for the core, 41 devices and 6 ports for the regulator) and extraction in their analog
configurations, which end SIGNOFF PASS. Two planted layout faults are caught there:
`tests/faults/core_screen_source_unit.patch` (a source unit's switch strapped to VSS, as the
always-on unit) turns screen_ratio to 0.649-0.689, and `tests/faults/reg_rectifier_strap.patch`
(the rectifier's XM1 drains strapped to G2's rail) fails LVS.

The CLK frequency is read with 0.15 ns steps, which lower it by about 19 ppm (see the ringing
test). At the settled point the gain device keeps at least 0.17 V of VDS above VDSAT at its
current peak (ss_125C_1v62), and XO swings between 0.23 V (ss_n40C_1v62) and 1.20 V
(ff_125C_1v98).

## Regulator

The regulator averages the rectified drain current of XM1 in a PMOS diode whose gate sits on a
capacitor, so the average follows the swing on XI with about 1 us of delay and no integration.
Copies of that average act in two places:

The table gives the regions at tt from `make regsweep`.

| region | XI amplitude at tt | ICORE |
|---|---|---|
| boost | 0-205 mV | from I_start (35.3 uA at tt, 26.7-49.0 uA over the corners) down to I_settle, slowly at first, as three times the average cancels the PTAT excess |
| plateau | 205-330 mV | I_settle, 2.5 x IBIAS (24.3-25.0 uA over the corners) |
| upper cut | 330-390 mV | down to zero as five times the average passes 9.4 uA, at most 0.44-0.72 uA/mV over the corners |

The bench crystal settles on the plateau at tt and at the slow corners, where the core's class-C
limit at I_settle sets the amplitude. At ff_n40C_1v98 it settles on the upper cut, and at
ff_125C_1v98 on the end of the boost. A crystal of lower Rm is held by the upper cut. The levels of
each region move with n Ut, and their values at the five corners are in
`doc/results/regsweep.txt` (`make regsweep`).

At the four crossings that CI does not run (`make crossings`, `doc/results/crossings.txt`) rneg is
381.1-409.9 ohm and screen_ratio 0.382-0.397. Two of them end the boost at 339-344 mV, above the
plateau amplitude (ff_125C_1v62 and ss_125C_1v62 with R and C low), so osc was run there too
(`signoff sim sweeps/xosc_sweeps.toml osc --corner ff_125C_1v62,ss_125C_1v62_rclow --samples 0`): the
bench crystal settles at 321.2 and 324.2 mV with 72.2 and 73.4 uW, duty 50.3 and 50.8 %, and 0.15 V
of VDS margin, so every row still holds there.

## Model

The model (`xosc/model.py`) predicts what the transistor runs are too slow to give: the settled
amplitude from the core's impedance, the phase noise, the start-up time from noise and the
pulling. The `model` bench takes every parameter from block runs of the extracted core and
regulator at the corner of the run (`xosc/model_runs.py`), and shares nothing with the other benches.

| parameter | block run |
|---|---|
| C1, C2, C3, Rf and the remaining pin conductances | .ac of the whole circuit at rest in its fixture, with the gain device's own current taken out through a 0 V source in a copy of the netlist |
| Gm(A, I), normal and SCREEN | the core alone, a stepped sine current across the pins at 3 x 7 (normal) and 2 x 6 (SCREEN) points, the fundamental of the gain device's current over that of XI |
| I(A) and the filter time | the regulator alone, 15 stepped XI amplitudes |
| F and fc | .noise of the core alone at ICORE = I(A) of the settled point, with `.option sparse`, since KLU breaks .noise |

The settled amplitude is where Rm + Re Zc(A, I(A)) turns positive. The bench then runs the whole
circuit from 0.96 and 1.04 times that amplitude, as the osc bench's growth runs, and finds the
transistors' settled amplitude at the zero of the growth rate by secant (a third run only when the
zero lies outside). model_agreement is the difference over the transistors' figure.

Phase noise follows Leeson's equation with 2FkT/Ps at 290 K, Ps = Rm Im^2/2, QL = wLm/(Rm + Re Zc)
with no signal current in the gain device, and F and fc from .noise. F is the white noise referred
in series with Rm at f0 (the core's open-circuit noise across the pins plus 4kTRm) over 4kTRm, and
fc is the offset where the 1/f part of that referred noise equals its white part. This is an
estimate from .noise, because ngspice has no periodic noise analysis. The res_high_po resistors
appear in the noise summary (`res_noise_pct`, 0.65-0.93 % of the pin noise in the CI run of commit 1d16e5d), and the bench fails
if they do not.

The envelope follows dA/dt = -(A / 2Lm)(Rm + Re Zc(A, I)), with ICORE following I(A) through the
regulator's filter, from the tank's thermal amplitude sqrt(kT/C1) to 90 % of the settled value.
The pulling figure is f_L = fs[1 + Cm/(2(C0 + CL))] with CL from Im Zc at the settled point.

The table gives the model bench's figures in the CI run of commit 1d16e5d.

| corner | model, mV | transistors, mV | error | F | fc | QL | 10 kHz | 1 kHz | start-up | SCREEN start-up | f_L |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 306.3 | 305.9 | 0.14 % | 12.5 dB | 1.62 MHz | 9,661 | -124.5 dBc/Hz | -112.3 dBc/Hz | 1.05 ms | 4.1 ms | 278 ppm |
| ss_n40C_1v62 | 304.3 | 305.4 | 0.37 % | 12.1 dB | 2.14 MHz | 9,662 | -123.7 dBc/Hz | -111.5 dBc/Hz | 1.16 ms | 5.6 ms | 279 ppm |
| ss_125C_1v62 | 299.5 | 299.8 | 0.11 % | 12.6 dB | 1.17 MHz | 9,696 | -125.7 dBc/Hz | -113.5 dBc/Hz | 1.02 ms | 7.2 ms | 277 ppm |
| ff_n40C_1v98 | 278.4 | 287.3 | 3.11 % | 12.0 dB | 2.07 MHz | 9,624 | -123.2 dBc/Hz | -110.9 dBc/Hz | 0.85 ms | 2.9 ms | 279 ppm |
| ff_125C_1v98 | 319.0 | 320.6 | 0.52 % | 13.1 dB | 1.23 MHz | 9,654 | -125.5 dBc/Hz | -113.3 dBc/Hz | 0.78 ms | 3.5 ms | 278 ppm |

The model's envelope shows no overshoot at any corner, as the transistor envelope run does.
ff_n40C_1v98 is the one corner that settles on the regulator's upper cut, where I(A) is steep, and
there the model is 3.1 % low. f_L lies about 20 ppm above the osc bench's CLK frequency, which is
the 19 ppm that the osc bench's 0.15 ns steps take off. At tt the ICORE diode (XMD), which the 1:10
mirror copies into XO, gives about 40 % of the core's noise power at f0 and the three gain units
about 38 % (`noise_parts.txt` of the run), and the gain units' 1/f noise sets fc.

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
| WAIT_CYCLES | 500,000 | start-up wait, 50 ms, seven times the model's slowest SCREEN start-up (7.2 ms at ss_125C_1v62, CI run of commit 1d16e5d) |
| SETTLE_CYCLES | 8 | from the release of the clear to the first sample |
| WINDOW_CYCLES (N) | 1,000 | window, 100 us |
| COUNT_MIN, COUNT_MAX | 1,576, 1,608 | band, 15.76-16.08 MHz; the testbench's crystal-rate clock gives 1,592 |
| COUNT_WIDTH | 12 | the CLK counter saturates at 4,095 |

CLK follows every crystal cycle once XI passes 20 mV (row cmp_screen), which a part reaches about
7.4 growth time constants after it starts from the tank's thermal noise of about 12 uV. The 50 ms
wait therefore passes a part whose SCREEN-mode time constant 2Lm/(|Re Z| - Rm) is at most about
6.7 ms, that is, whose negative resistance with SCREEN high exceeds Rm by about 3 ohm or more.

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
stage. In the CI run of commit 1d16e5d the routed counter has 503 cells on 5,992 um2.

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
| xosc_reg | cells/xosc_reg.sp | IBIAS mirror (settled current), Vittoz PTAT pair (boost), rectifier pair, averaging diode and filter, boost removal and upper cut, IBIAS detector with the ENABLE output, start-up from IBIAS |
| xosc_cmp | cells/xosc_cmp.sp | coupling caps, self-biased PMOS preamplifier with output-steered hysteresis, gain stage, output inverter, power-down from ENABLE |
| xosc_counter | rtl/xosc_counter.sv | screen counter for the tester, SystemVerilog, not part of xosc_top |
| xosc_top | cells/xosc_top.sp | the three blocks, SCREEN pull-down and buffers, CLK inverters (sky130_fd_sc_hd), estimated wire loads of the comparator and of the routing between the blocks and to the pins |

Each block is a hand-written SPICE subcircuit. xosc_top does not include its children, so a testbench
includes the leaf cells, or lets the sign-off command supply them.

## Layout

xosc_core and xosc_reg are drawn, each by one Magic Tcl script (`layout/xosc_core.tcl`,
`layout/xosc_reg.tcl`) that places the kit's own device generators and wires them with straight
metal. `make layout` builds the .mag and GDS under `build/layout/`, and `make png` draws the two
pictures below from the GDS (`layout/png.py`, KLayout's Python module). The comparator is still a
schematic, with its wire loads estimated in xosc_top.

| block | area | wiring capacitance | transistors as drawn (fingers) | after the finger merge |
|---|---|---|---|---|
| xosc_core | 52,695 um2 | 2,932 fF | 197 | 38 |
| xosc_reg | 30,760 um2 | 1,384 fF | 175 | 33 |

Area and wiring capacitance are the sign-off figures `xosc_core.area_um2`, `xosc_reg.area_um2` and
the extracted wiring of each block (`signoff run signoff/xosc_core.toml` and `signoff/xosc_reg.toml`).

![xosc_core](doc/xosc_core.png) ![xosc_reg](doc/xosc_reg.png)

Every net has a metal3 trunk in a channel on the left of its block, rows reach the trunks in
metal2, and the MIM arrays are strapped in metal4. The matching drawn is:

- Core: the three gain units side by side with a shorted dummy at each side and at the end of the
  switches. The PMOS switch, source and cascode rows use single fingers in the same order, ten
  groups of one finger of each source unit with the ICORE diode's three fingers between them, so
  the 1:10 ratio comes from finger count. The DC loop's pair and its loads are in ABBA order, the
  reference divider is eleven equal segments with a dummy at each end, and Cc is a 2 x 4 array of
  25 um units.
- Regulator: the rectifier pair XM1/XM2 in ABBA order four times with dummies at the ends, the PTAT
  pair with XMn1 as a 2 x 2 block at the centre of XMn2's 32 units, and every mirror (IBIAS, the Q
  and M copies, the rectified-average copies) from equal units round a common centre.
- Each transistor row sits in its own tap ring, and VSS is the only ground. The MIM arrays,
  which hold no diffusion, have no ring of their own.

XI and XO are kept apart. In the extracted core the two pins couple by 0.13 fF, XI has 102 fF to
VSS (mostly Cc's bottom plates) and the regulator adds 4.6 fF, and XO has 32 fF to VSS and about
220 fF to the core's own nets. That is far inside the budget of 1.5 pF on each pin and 0.3 pF
between them. The wiring from XI to the gate adds 451 fF in parallel with Cc (4.4 %).

Magic writes every finger as a transistor of its own, which made whole-circuit runs four to six
times slower. `make extracted` therefore takes Magic's netlist from `signoff extract` and merges the
fingers that share model, size and all four nets into one device of nf fingers (`xosc.merge`), and
folds each coupling capacitor under 1 fF into capacitance to ground on both of its nets (three
fifths of the capacitors, which moved XI by 0.02 mV). signoff/xosc.toml simulates that netlist, which signoff matches to
the schematic and to Magic's capacitance. The two analog configurations judge their rows (rneg,
screen_ratio and reg_start) on Magic's own netlist.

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
| `make layout` | runs the two Magic scripts into `build/layout/` |
| `make extracted` | `signoff extract` of both drawn blocks, then the finger merge into `build/merged/` |
| `make png` | redraws `doc/xosc_core.png` and `doc/xosc_reg.png` from the built GDS |
| `make run` | simulates the whole oscillator at typical and prints its negative resistance, amplitude, drive level, duty, supply current and CLK frequency |
| `make counter` | the counter's testbench and its OpenROAD flow |
| `make datasheet LABEL="..." [RUN=build/signoff/xosc]` | regenerates `doc/datasheet_table.rst` and the datasheet's plots from a finished sign-off run |
| `make regsweep` | the regulator alone at the five corners, recorded in `doc/results/regsweep.txt` |
| `make crossings` | zcore, regsweep and cmpchar at the four crossings of process, supply, temperature and passives that CI does not run, recorded in `doc/results/crossings.txt` |
| `make rmsweep` | osc with crystals of Rm 50 and 150 ohm at the five corners, recorded in `doc/results/rmsweep.txt` |
| `python3 -m xosc.envelope_loop doc/results/regsweep.txt tt=MV ...` | the envelope loop's gain and margin at the settled and mid-cut points, from the regulator sweep and osc's settled amplitudes, recorded in `doc/results/envelope_loop.txt` |
| `signoff sim sweeps/xosc_sweeps.toml cmpchar --corner tt` | the comparator alone: duty at 250 mV and 20 mV, delays, hysteresis and current |

CI (`.ci/run`) installs what it uses and runs `make test`. The run that the results come from took
2,394 s on 8 cores (commit 1d16e5d), which is over the specification's aim of 30 minutes. Its spec
check of `signoff/xosc.toml` took 1,783 s and its two planted faults 572 s, since signoff runs a
fault's rows four corners at a time, so the model fault's five corners take two rounds of about
250 s. The two analog configurations ran beside it and ended within its first 4 minutes. The
project's envelope rows with crystals of Rm 50 and 120 ohm (ten runs of about 6.5 minutes) and the
screen_settle rows take about 11 minutes of the 8 cores between them.

The bench times in the table below are the wall times of each run in that CI run, one ngspice thread
each, with all 8 cores busy. Every bench stays under a third of its time-out (30 minutes for osc,
osc_rm50, envelope, screen_settle, model and counter_flow). The envelope run (359-421 s) is over the
architecture's budget of 5 CPU-minutes a corner. osc took 160-386 s of wall time, over 300 s only
in runs made while the analog configurations also ran, and the model (202-210 s) is within it.

## Testbenches

Every bench uses the same fixture (`benches/fixture.sp`, `benches/crystal.sp`): a Butterworth-Van
Dyke crystal (Lm 10 mH, Cm 10 fF, Rm 100 ohm unless a row sets `rm`, C0 5 pF), 24 pF from each pin to VSS, 1.5 pF of pad
on each pin and 0.2 pF between them, a 10 uA IBIAS source with 10 Mohm and 1 pF, VDD through 1 ohm,
and an inv_4 input with 100 fF on CLK. Runs use trapezoidal integration with one thread, at most
0.15 ns steps where a frequency is read and 0.5 ns where only an envelope is.

| bench | kind | figures | time a run |
|---|---|---|---|
| zcore | .ac across XI-XO in place of the motional arm, at start-up bias, SCREEN low and high | rneg_ohm, screen_ratio, gm_ms, gm_gds | 5-7 s |
| osc | command (`xosc/osc.py`): 18 us transients started at several motional currents, the XI envelope's growth rate from 8 us, its zero by false position, then a 14 us run there at 0.15 ns with edges read over its last 4 us | amp_mv, gate_mv, drive_uw, duty_pct, idd_ua, fclk_ppm, XO extremes, vds_margin_v | 160-386 s |
| osc_rm50 | osc with a crystal of Rm 50 ohm (`--rm 50`) | as osc | 258 s |
| envelope | the whole circuit from 200 mV, below the upper cut at every corner, 200 us at 0.5 ns; an exponential fit to the last 80 us gives the final value | overshoot_pct, hunting_cycles, final_gap_pct, settled_mv, tail_tau_us, loop_gain, phase_margin_deg | 359-421 s |
| screen_settle | the whole circuit with SCREEN high from 200 mV, 110 us | icore_drift_pct, missing_edges | 227-257 s |
| dcloop | command (`xosc/dcloop.py`): double injection at the DC loop's sense input, in a copy of the netlist | pm_deg, crossover_khz | 2 s |
| reg_start | VDD ramp of 1 us and 100 us, IBIAS rising with it, then a released Lm current | t_start_us | 20-37 s |
| reg_start_ibias | VDD steady, IBIAS at zero for 1 ms, then stepped, then a released Lm current; CLK checked by `xosc/edges_post.py` from 1 us after the release | t_start_us, missing_edges | 61-71 s |
| cmp_start | comparator, its inverters and the regulator (for ENABLE) on a VDD ramp, 20 mV at XI | t_start_us | 12-122 s |
| cmp_screen | the whole circuit with SCREEN high, started at 20 mV | missing_edges | 34-41 s |
| off_current | the whole circuit with IBIAS at zero, 40 us from the operating point | idd_off_ua, clk_high | 2-3 s |
| model | command (`xosc/model.py`): the block runs of the Model section, then two 18 us growth runs of the whole circuit | amp_err_pct, pn10k_dbc, pn1k_dbc, F_db, fc_khz, ql, t_start_us, t_start_screen_ms, overshoot_pct, fl_ppm | 202-210 s |
| counter_tb | command (`xosc/counter_tb.py`): Icarus Verilog on `benches/counter_tb.sv`, once | failures, reset_unknown | 9 s |
| counter_flow | command (`xosc/counter_flow.py`): the stock OpenROAD flow on two threads, then OpenSTA at four Liberty corners, once | violations, slack_slow_ns, slack_fast_ns, cells, area_um2 | 158 s |
| pull | command (`xosc/pull.py`): the core alone, ICORE searched to Re Z = -Rm at fs, at 1.62/1.8/1.98 V and -40/27/125 C | pull_ppm, fl_nominal_ppm | 10-14 s |

reg_start and reg_start_ibias judge ICORE against the start-up value of an operating point of the
same deck at the final supply (within 10 %) and XO against 4/9 of VDD (within 50 mV), with XI still.
They then release a current in Lm and require ICORE to fall, so a regulator that never boosts fails.

The pull bench is the only one that feeds a block from a bench source: it sets the core's ICORE
from a current source with 10 Mohm, because no block of the IP biases the core at gm_crit in
small signal. The regulator's and comparator's coupling capacitors are estimated there as 0.45 pF
on XI, with the earlier top-level estimates of 60 fF on XO and 10 fF between the pins. Those two
still stand for wiring that the extracted core now carries itself, so the pull bench partly counts it
twice. At the row's 0.053 ppm against 5 ppm this does not matter, and the estimates were not
changed in this release.

The osc bench gives the crystal its starting current from an operating point: a current source
across Lm carries the current at DC, where Lm is a short, and steps to zero in 1 ns. Every bias is
then at its operating point, with the motional current at its peak.

The measurement code is in `xosc/` and is tested on known answers in `tests/`.

## Known limits

The envelope run of 200 us ends short of its settled value wherever the bench crystal settles on
the plateau (row envelope_end, listed in `signoff/pending`). There the envelope closes its last gap
with the crystal's own 2 Lm / Rm (200 us, and 226-234 us by the tail fit where it settles on the plateau), because the class-C Gm falls as 1/A, so a run held
to the 5 CPU-minute budget cannot reach 2 %. A slope steep enough to speed it makes the amplitude
follow the rectifier's n Ut level, which broke the gate row at ff_n40C_1v98. A Vgs/R upper level
put the settled point on the cut at four corners within the amplitude window, but from 200 mV the
envelope still grows on the plateau first and ended 14.9 % short at tt (osc and envelope runs on a
copy of the regulator, in the design notes). The design notes keep the
three attempts.

The run starts at 200 mV, below the upper cut at every corner. The boost ends below that at three
corners (92-205 mV), so there the run shows the envelope loop on the upper cut and the plateau
only. Even at 200 us the run takes 359-421 s on a loaded CI machine, over the architecture's budget
of 5 CPU-minutes a corner, though under a third of its 30-minute time-out.

The upper cut is a level of the rectified current, so its amplitude moves with n Ut like the
boost's end (about 290 mV at ff_n40C_1v98, 420 mV at ss_125C_1v62, by `make regsweep`). `make rmsweep` shows, on the schematics, what that
means for crystals other than the bench's (`doc/results/rmsweep.txt`):

| crystal | XI amplitude over the corners | drive level | gain device at its current peak |
|---|---|---|---|
| Rm 50 ohm | 305.7-451.9 mV | 32.1-71.4 uW | saturated, except at ss_125C_1v62 (VDS - VDSAT = -0.056 V, XO down to 14 mV) |
| Rm 150 ohm | 193.8-261.6 mV | 40.3-73.1 uW | saturated at every corner |

A crystal of Rm 50 ohm stays under the drive limit at every corner, and the row drive_level_rm50
holds it at tt, but at ss_125C_1v62 the drain clips. There the 200 us envelope run with Rm 50 ohm is still rising
when it ends (370 mV), so its envelope_slope figure shows no overshoot without reaching the
settled value. A crystal of Rm 150 ohm is weaker than the
3x margin admits (about 117 ohm at the worst corner), and it settles under 250 mV at four corners
because on the plateau the amplitude scales with 1/Rm.

With IBIAS at zero after a supply ramp, the core leaves its bias loop slowly. In a 2 ms transient
of the whole circuit on a 1 us ramp at ff_125C_1v98, made outside CI while the off_current deck was
written, the supply current is 1.06 uA 10 us after a 1 us ramp and 0.93 uA at 40-300 us, and falls to 0.07 uA by
2 ms. The row off_current reads the static current, from a transient started at the operating
point.

The comparator alone misses two budgets of the plan, though no row
(`signoff sim sweeps/xosc_sweeps.toml cmpchar --corner CORNER` at the five corners):

- Its hysteresis is 2.7-4.1 mV over the corners, just above the 4 mV aimed at, at ss_n40C_1v62
  and ss_125C_1v62 (4.03 and 4.07 mV).
- At 20 mV on XI its rise and fall delays differ by 1.61 ns at ss_125C_1v62 (duty 52.8 %), against
  1.5 ns aimed at. At 250 mV they differ by 0.9 ns at most.

XO rests at 4/9 of VDD, so at 1.62 V it sits at 0.67-0.68 V once settled (osc in the CI run), 0.12 V
under the 0.8 V of the plan. The
gain device still keeps 0.17 V of VDS above VDSAT at its current peak there.

The stretch row phase_noise_1k is missed at every corner in the CI run of commit 1d16e5d (-110.9 to -113.5 dBc/Hz against
-135 dBc/Hz). The model puts the flicker corner at 1.2-2.1 MHz, set by the gain device's 1/f noise.
Above the resonator's half-bandwidth f0/(2QL) of about 820 Hz, Leeson's 1/f term rules: at tt it
adds 32 dB to the floor of -146.7 dBc/Hz at 1 kHz, and 22 dB at 10 kHz, where the row phase_noise
holds with 3.2 dB to spare at its worst corner. Meeting the 1 kHz row at this F would need an fc
below about 8 kHz.

The model's figures rest on a linear .noise of the core at its settled bias, with the 1/f noise of
the devices referred straight to the crystal's offset. No conversion of the core's low-frequency
noise into phase noise by the crystal's non-linear drive is modelled, so the 1 kHz figure is the
least certain one.

The counter's flow uses the kit's sky130_fd_sc_hd Liberty, which stops at 100 C and at 1.60 and
1.95 V. The slow corner is therefore ss at 1.60 V and -40 or 100 C, and the fast corner ff at
1.95 V and -40 or 100 C, not the 1.62-1.98 V and 125 C of the oscillator. The counter's fast
hold slack is 0.096 ns in the CI run of commit 1d16e5d.

## Sign-off status

`make test` ends with one `signoff run` for each configuration, and each ends with one verdict line.
For this release they mean:

| configuration | verdict | meaning |
|---|---|---|
| `signoff/xosc_core.toml` | SIGNOFF PASS | the drawn core passes DRC, LVS and extraction, its rows hold at the five corners on its own extracted netlist, and its planted layout fault is caught |
| `signoff/xosc_reg.toml` | SIGNOFF PASS | the same for the drawn regulator |
| `signoff/xosc.toml` | SIGNOFF OPEN | every row of the specification and every project row holds at the five corners and over the mismatch samples, the counter is clean, and both planted faults are caught, except the project row envelope_end |

SIGNOFF OPEN means that everything that failed is on `signoff/pending`, which now holds one row:
envelope_end, missed after three recorded attempts (Known limits, and the design notes). The
release is not signed off while that row stands, unless the specification's owner marks it out of
reach. Only SIGNOFF PASS on all three configurations signs off a release.
