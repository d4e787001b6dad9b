xosc datasheet
==============

xosc is an amplitude-regulated Pierce crystal oscillator for SKY130 (1.8 V devices). It is the
system clock source of an automotive microcontroller and runs from 1.62 to 1.98 V over -40 to
125 C. One NMOS gain device with a cascoded PMOS current source drives the crystal. A Vittoz
regulator rectifies the swing on XI and lowers the core current once the swing is reached, so the
amplitude and the crystal's drive level are set by the regulator and not by clipping at the rails.
A self-biased comparator and two kit inverters square the XI sine into CLK. For production test,
the SCREEN pin cuts the core's gm to one third, so that you can reject parts with little start-up
margin.

The IP is the subcircuit ``xosc_top`` (``cells/xosc_top.sp``), which instantiates three blocks:
the core (``xosc_core``), the regulator (``xosc_reg``) and the comparator (``xosc_cmp``). Every
block is drawn in Magic, and the IP is delivered as one macro. ``make macro`` builds its GDS
(``build/layout/xosc_top.gds``) and its LEF (``build/lef/xosc_top.lef``).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - XI
     - analog
     - Crystal pin, input of the gain device through Cc.
   * - XO
     - analog
     - Crystal pin, drain of the gain device.
   * - IBIAS
     - input
     - Bias reference. The IP sinks 10 uA here. With no current the core, the regulator and the
       comparator are off and CLK rests low.
   * - SCREEN
     - input
     - Test only, active high, with a weak pull-down. Cuts the core's gm to one third.
   * - CLK
     - output
     - 1.8 V CMOS clock at the crystal frequency.
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V.

Operating conditions
--------------------

Every figure of this datasheet was simulated under the conditions below. You must keep your
crystal, load capacitors and pad capacitance close to them, because the negative resistance, the
amplitude and the drive level all depend on the capacitance at the pins. Every figure was also
simulated with IBIAS at exactly 10 uA. About 60 % of the core's start current comes from IBIAS,
so the start-up gm, and with it the negative resistance, falls with IBIAS. No tolerance of IBIAS
under which the rows hold is given yet: feed it from a trimmed 10 uA reference.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Condition
   * - Supply voltage
     - 1.62 to 1.98 V, through 1 ohm
   * - Temperature
     - -40 to 125 C
   * - Corners
     - tt at 1.8 V and 27 C, ss at 1.62 V with high R and C at -40 and 125 C, ff at 1.98 V with
       low R and C at -40 and 125 C
   * - Crystal
     - Lm 10 mH, Cm 10 fF, Rm 100 ohm, C0 5 pF (fs 15.915 MHz)
   * - Load capacitors
     - 24 pF from each pin to VSS, off chip
   * - Pad and bond capacitance
     - 1.5 pF from each pin to VSS, 0.2 pF between XI and XO
   * - IBIAS
     - exactly 10 uA, constant over temperature, with a source impedance of 10 Mohm and 1 pF
   * - CLK load
     - one sky130_fd_sc_hd__inv_4 input and 100 fF
   * - SCREEN
     - low in the application, driven high only on a tester

The negative resistance limit of 300 ohm is three times the Rm of the bench crystal. A crystal with
a higher Rm has less than three times the margin. The regulator holds the amplitude of crystals
from 50 to 115 ohm within 10 % of each other at every corner (row spread, 4.0-9.5 % in the run that
the table names, and the curve of amplitude against Rm).

Characteristics
---------------

The table below is generated from one sign-off run, named in its last column. Every row is judged
at every corner that it lists, and the mismatch rows over fixed-seed samples at tt (eight, or 30
for cmp_offset).
Typical is the value at tt, or the worst of them where a row has several settings. Worst is the value nearest its limit, and Where gives the corner,
sample or bench setting at which it occurs (``tramp`` is the supply ramp time and ``rm`` the
crystal's Rm in ohm). Source tells you which netlists the figure comes from. The whole-circuit
rows run on the three extracted blocks, with the macro's top-level wiring as lumped capacitors set
to its extracted values. Rows named with a block or the macro in parentheses are judged on that
cell's own extracted netlist, with any other block that the bench needs as a schematic. A row
listed as pending is not yet measured or not yet met, with the reason given.

.. include:: datasheet_table.rst

Characteristic curves
---------------------

The plots are generated from the same run as the table.

.. figure:: datasheet_impedance.png

   Real part of the core's impedance across XI and XO at start-up bias, at the five corners, with
   SCREEN low (solid) and high (dashed). The crystal starts wherever the solid curve lies below
   -Rm. The dotted line is the limit of the row rneg.

.. figure:: datasheet_settled.png

   Settled XI amplitude and supply current against temperature, one point a corner. The supply
   current is not a settled figure: the osc bench reads it 10-14 us after the start of its last
   run, before ICORE has settled. The dotted lines are the amplitude limits and the supply current
   limit, which applies at tt only.

.. figure:: datasheet_regulation.png

   Settled XI amplitude against the crystal's Rm at the five corners. The lines come from the model,
   which settles crystals of 40 to 130 ohm on the core's Gm and the regulator's ICORE measured at
   each corner. The points are the whole circuit on transistors: crystals of 50 and 115 ohm from
   the regulation bench, and the bench crystal of 100 ohm from the osc bench. The dotted lines are
   the amplitude limits. The flatter a line, the stiffer the regulation, because the amplitude
   follows Rm to the power -1/(1 + L0), where L0 = (A/I) \|dI/dA\| is the regulator's relative
   slope at the settled point.

.. figure:: datasheet_startup.png

   Start-up at tt. The left panel is the XI envelope of the whole circuit on transistors, started
   at about 200 mV, with the final value of an exponential fit to its tail. The right panel
   is the model's start-up with SCREEN low and high.

.. figure:: datasheet_phase_noise.png

   Phase noise from the model at the five corners (Leeson's equation with the noise factor and
   flicker corner from ngspice .noise). This is an estimate, since ngspice has no periodic noise
   analysis. The noise run feeds ICORE from a noiseless source and leaves out the regulator's noise
   on ICORE, so the noise factor is understated and the phase noise is optimistic. The triangles mark the limits at 10 kHz and at 1 kHz (the latter a stretch goal,
   drawn hollow).

Layout
------

Every block is drawn from the kit's device generators and wired with straight metal, and the
macro ``xosc_top`` joins the three blocks, the kit's standard cells and the SCREEN pull-down
XMPULL. The core is placed at the lower left, the regulator at the upper right and the
comparator under the regulator, with its XI trunk in line with the regulator's. The SCREEN
buffers (two inv_1 between taps) and XMPULL sit above the core at the top left, and the CLK
drivers (inv_2 and inv_4 between taps) at the lower right. Two 4 um metal5 straps carry VDD and
VSS across the top, and two 3 um metal4 spines near the right edge bring them down to the
comparator and the clock row. The standard-cell rails tie into the straps and the spines.

.. list-table::
   :header-rows: 1
   :widths: 20 16 40 24

   * - Block
     - Cell
     - Lower left to upper right (um)
     - Area
   * - Core
     - xosc_core
     - (2, 8) to (226.3, 290.7)
     - 63,397 um2
   * - Regulator
     - xosc_reg
     - (232.3, 103.8) to (419.2, 345.3)
     - 45,187 um2
   * - Comparator
     - xosc_cmp
     - (246.6, 8) to (367.5, 99.5)
     - 11,084 um2
   * - Macro
     - xosc_top
     - (0, 0) to (421.24, 347.34)
     - 146,313 um2

Every block and the macro pass DRC (KLayout's deck and Magic's full rules) and LVS in their own
configurations, the macro with 171 devices and 7 ports, and the macro's LEF passes the LEF check.

.. figure:: xosc_top.png

   xosc_top, the macro.

.. figure:: xosc_core.png

   xosc_core.

.. figure:: xosc_reg.png

   xosc_reg.

.. figure:: xosc_cmp.png

   xosc_cmp.

Comparator
~~~~~~~~~~

The comparator is drawn in six rows, each in its own tap ring. Its thirteen resistors are pairs
of equal bars (0.35 x 50 um) in one array with a dummy bar at each end. Each load is two
resistors in parallel, and the four sit in ABBA order between the two input bias strings, where
the loads and the strings see the same surroundings. The input pair xm1/xm2 is in ABBA order six
times and the gain-stage pair xm3/xm4 in ABBA order, both with every other finger turned so that
drains face drains, and with dummies. The mirror devices xm5 and xm6 are each split into two
fingers of 1 um width and interleaved in ABBA order with dummies. xcin and xcref are equal
15.7 um MIM units side by side, with their bottom plates on XI and VSS. The fast nets (o2, pa,
pb) take the metal3 trunks nearest the rows, and a quiet trunk separates nets that swing in
opposite directions.

The offset is measured by cmp_offset on the extracted comparator over 30 fixed-seed mismatch
samples at tt, and referred to XI through the coupling gain of 0.76 from XI to the gate. The
figures below come from the CI run of commit 0088b25, on the comparator's merged netlist.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure at XI
     - Value
   * - Mean offset
     - -0.34 mV
   * - Standard deviation
     - 1.66 mV
   * - Mean - 3 sigma
     - -5.33 mV
   * - Mean + 3 sigma
     - 4.65 mV
   * - Hysteresis over the samples
     - 2.14 to 2.30 mV

The offset meets its budget of 6 mV at 3 sigma over these samples, but with little to spare. Most
of the variance comes from the input pair and the gain-stage pair, and another draw of 30 samples
gave -6.36 to 5.71 mV (on Magic's netlist of every finger, which the comparator's configuration
used before this release), so you should expect the spread itself to sit at the budget. Larger pairs
would cost more duty in delay mismatch than the offset is worth at 250 mV, where 6 mV moves the
duty by about 0.8 %.

Macro pins
~~~~~~~~~~

Every pin reaches the macro's edge. Positions are pin centres, measured from the lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 22 28

   * - Pin
     - Edge
     - Layer
     - Width
     - Position
     - LEF use
   * - XI
     - bottom
     - metal3
     - 2.0 um
     - x = 40.6 um
     - ANALOG
   * - XO
     - bottom
     - metal3
     - 2.0 um
     - x = 2.2 um
     - ANALOG
   * - SCREEN
     - top
     - metal4
     - 1.0 um
     - x = 24.5 um
     - SIGNAL
   * - IBIAS
     - right
     - metal5
     - 1.6 um
     - y = 274.8 um
     - ANALOG
   * - CLK
     - right
     - metal3
     - 1.0 um
     - y = 10.85 um
     - CLOCK
   * - VDD
     - right
     - metal5
     - 4.0 um
     - y = 337.0 um
     - POWER
   * - VSS
     - right
     - metal5
     - 4.0 um
     - y = 331.0 um
     - GROUND

Integrating the macro
~~~~~~~~~~~~~~~~~~~~~

Place the XI and XO pads next to the bottom edge of the macro and keep their bond wires short. The
two pins leave the macro 38 um apart, and CLK leaves on the right edge, about 380 um away.

Keep every other signal out of the strip between the XI and XO pins and their pads, and out of the
layers above it. This matters most for CLK, which switches rail to rail at the crystal's own
frequency. Do not route over XI or XO on any layer, and keep at least 10 um of clear space on
every layer on each side of both wires, with no wire crossing them. The keep-out beside XO
extends past the macro's left edge, because XO sits at the lower left corner. Capacitance between the pins
adds to C3 and compresses Re Z at high gm, which raises screen_ratio by about 0.018 for each pF.
Capacitance from each pin adds to C1 and C2 and lowers the negative resistance.

The macro itself carries 0.661 pF on XI, 0.251 pF on XO and 0.14 fF between them (rows pin_xi,
pin_xo and pin_xixo in the CI run of commit 0088b25), and the simulations include it. Your pads,
their ESD devices and the bond wires may add up to 1.5 pF on each pin and 0.2 pF between them,
which is the pad and bond capacitance simulated under Operating conditions.

The LEF (``build/lef/xosc_top.lef``) holds the seven pins and obstructs the whole outline on every
routing layer from li1 to metal5, less a clearance round each pin (0.4 um, and 1.6 um on metal5),
so a router reaches the macro only at its pins. The keep-out beside XI and XO outside the macro is
yours to draw as routing blockages.

Connect the remaining pins as follows:

- VDD and VSS are the right-hand ends of the two metal5 straps. Connect them to a quiet analog
  supply and decouple it close to the macro. The macro draws about 0.3 mA.
- Bring IBIAS from your 10 uA reference and route it shielded from CLK, because the core, the
  regulator and the comparator all take their bias from it.
- CLK is the output of the kit's inv_4. Drive your clock tree from it, with a load close to the
  one under Operating conditions.
- SCREEN is for production test only. XMPULL holds it low, and you can tie it to VSS or leave it
  for the tester. Driving it high draws about 7 uA through the pull-down.

Production screen
-----------------

With SCREEN high, two of the three gain units and two of the three current source units are off,
so the core's negative resistance falls to 0.25 to 0.42 of its normal value (row screen_ratio). A
part that starts and keeps oscillating with SCREEN high therefore has at least 1/0.42 = 2.4 times
Rm of margin with SCREEN low. A part whose negative resistance with SCREEN high is below Rm does
not start, and CLK stays still.

The screen counter (``rtl/xosc_counter.sv``) makes the decision on the tester. It waits for the
crystal to start, counts CLK edges over a window of N cycles of a reference clock, and flags pass
when the count lies within its band. The window and the decision are timed by the reference clock,
and a window in which CLK never toggles fails, so a dead crystal never passes on an old count. Its
ports and settings are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 58

   * - Port
     - Direction
     - Clock
     - Function
   * - ref_clk
     - input
     -
     - Tester reference clock, 10 MHz.
   * - rst_n
     - input
     - asserted at once, released on the second ref_clk edge
     - Reset, active low.
   * - start
     - input
     - ref_clk
     - Starts or restarts a measurement and clears done, pass and count. The wait begins after
       the last cycle in which start is high.
   * - clk
     - input
     - CLK
     - The oscillator's CLK.
   * - busy
     - output
     - ref_clk
     - High from start until the decision.
   * - done
     - output
     - ref_clk
     - Decision made, held until the next start or reset.
   * - pass
     - output
     - ref_clk
     - The count lies in the band and the CLK counter never saturated. Valid while done is high.
   * - count[11:0]
     - output
     - ref_clk
     - CLK rising edges counted in the window.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Parameter
     - Default
     - Meaning
   * - WAIT_CYCLES
     - 500,000
     - Start-up wait, 50 ms at 10 MHz, about four times the model's slowest SCREEN start-up of the
       bench crystal.
   * - SETTLE_CYCLES
     - 8
     - Reference cycles from the release of the CLK counter's clear to the first sample.
   * - WINDOW_CYCLES
     - 1,000
     - Counting window N, 100 us at 10 MHz.
   * - COUNT_MIN, COUNT_MAX
     - 1,576, 1,608
     - Band of the count, 15.76 to 16.08 MHz (plus or minus 1 %). A clock at the crystal's rate gives 1,592 in the counter's testbench.
   * - COUNT_WIDTH
     - 12
     - Width of the CLK counter, which saturates at 4,095.

A half-rate clock reads 796 and a comparator that chatters twice a cycle about 3,184, so both
fail. The decision comes 501,008 reference cycles (about 50.1 ms) after start is sampled.

To screen a part, follow these steps:

1. Apply VDD and drive SCREEN high before IBIAS is applied, so that the crystal must start on the
   reduced gm.
2. Apply IBIAS and start the counter.
3. Wait until the counter reports that it is done, and read its pass flag. Reject the part if it
   does not pass.
4. Release SCREEN. The pull-down holds it low in the application.

Start-up in SCREEN mode is much slower than in normal operation, because the crystal grows with
little excess negative resistance, and the counter waits for it before it counts. CLK follows
every crystal cycle in SCREEN mode from 20 mV on XI (row cmp_screen) and over 80 us from about
200 mV (rows screen_settle and screen_settle_clock). The crystal starts from the thermal energy of
its motional arm, about 0.22 to 0.28 uV peak on XI from -40 to 125 C, so it reaches 20 mV at most
11.4 growth time constants after it starts. The 50 ms wait therefore passes a part whose
SCREEN-mode time constant 2 Lm/(\|Re Z\| - Rm) is at most about 4.4 ms, that is, whose negative
resistance with SCREEN high exceeds Rm by about 4.6 ohm or more.

Known limits
------------

The following limits are known in this release:

- The set point spreads more over mismatch than the plan allowed: 280.5-315.1 mV over the eight
  fixed-seed samples at tt (standard deviation 11.4 mV, 3.8 %, in the CI run of commit 0088b25 that
  the table names), against 3 % aimed at. The set point
  sits low in its window so that the largest sample stays under the 80 uW drive level.
- The drive level of 80 uW holds for the bench crystal. A crystal of Rm 115 ohm settles a few
  percent lower but dissipates more, which no row holds.
- The phase noise at 1 kHz offset misses its stretch goal of -135 dBc/Hz at every corner in the run
  that the table names. The model's flicker corner there is 1.2 to 2.2 MHz, set by the gain device's 1/f noise, and it rules
  Leeson's equation at both 1 kHz and 10 kHz. Phase noise is an estimate from .noise, because
  ngspice has no periodic noise analysis, and it is optimistic, because the noise run leaves out
  the regulator's noise on ICORE.
- The supply current in the table and the plot of settled figures is read 10-14 us after the
  start of the osc bench's last run, before ICORE has settled, so it is not the settled supply
  current. No bench reads that yet.
- The screen counter is timed with the kit's standard-cell Liberty, which stops at 100 C and at
  1.60 and 1.95 V.
- The comparator's offset meets its budget over the fixed-seed samples with little to spare, and
  another draw of samples misses it at the low end (Layout, Comparator).
- Crystals of Rm 50 and 115 ohm are held at every corner by the regulation bench, and the model's
  curve covers 40 to 130 ohm. Crystals outside that range are not simulated.
- With IBIAS at zero right after a supply ramp, the core leaves its bias loop slowly. In a 2 ms
  transient at ff_125C_1v98 run outside CI, the supply current was 1.06 uA 10 us after the ramp
  and fell to 0.07 uA by 2 ms. The row off_current reads the static current.
- The comparator's hysteresis reaches 4.1 mV at the slow corners and its rise and fall delays
  differ by up to 1.61 ns at 20 mV on XI (comparator alone, ``cmpchar`` outside CI). Duty cycle is
  specified at the settled amplitude only.
