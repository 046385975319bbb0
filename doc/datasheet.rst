===================
ravspread datasheet
===================

ravspread is a spread-spectrum clock generator IP for the general clock of an
SoC. It is a charge-pump PLL that makes 2.4 to 3.6 GHz from a 250 MHz
reference on ASAP7 low-threshold FinFETs at 0.7 V +-5%, from -40 to 125 C. It
can apply a centre spread of up to +-1% at 31.0 kHz (8064 reference cycles) to
lower the peak emissions of the clock.

ravspread is a pre-layout design. The analog blocks are hand-written SPICE
schematics on the kit's predictive models, with ideal resistors and capacitors
that move +-20% over the corners and an estimated wire load of 0.15 fF on every
local net. The logic is SystemVerilog, synthesised with the kit's
low-threshold cells. No figure in this datasheet comes from an extracted
layout.

Design
======

The spread is made in the feedback path. A third-order MASH modulator, clocked
by the divided clock, drives a multi-modulus divider with a ratio that follows
a profile stored in a 32-entry table. The table holds the first half of the
period, and the logic plays the same entries negated for the second half. The
profile is the least-squares solution of a finite-difference state-variable
model of the loop for that half table, so that the filtered output frequency,
not the divider ratio, follows the target triangle.

Block diagram
-------------

::

                 +-----+   up    +----+        +-----+  vctrl  +-----+  ring  +--------+
    ref_clk ---->| pfd |-------->| cp |------->| lpf |-------->| vco |---+--->| outbuf |---> clk_out
                 |     |   dn    |    |        |     |         |     |   |    +--------+
           +---->|     |-------->|    |        +-----+         +-----+   |
           |     +-----+         +----+           ^               ^      |
           |                        ^ iref        | force         | band |
           |                     +------+         |               |      v
           |                     | bias |     +-------------------------------+
           |                     +------+     | logic: mash3, spread_profile, |
           |                                  | presets (d_cosim in ngspice)  |
           |      fb_clk   +-----+  modulus   +-------------------------------+
           +---------------| mmd |<----------------------+       ^
                           +-----+                               |
                              ^------------ ring                 fb_clk

======  =========================================================================
Block   Function
======  =========================================================================
bias    pump reference current, set by a resistor of the loop filter's kind
pfd     tri-state phase-frequency detector built of static latches
cp      current-steering charge pump with replica bias and a 3-bit current trim
lpf     R = 8.5 kOhm in series with C1 = 32 pF, C2 = 2.4 pF in shunt, and the
        switches that force vctrl and C1 to a ladder tap during calibration
vco     three-stage current-starved inverter ring with a 5-bit switched-capacitor
        bank on each stage, and an 8-bit tracking DAC in its bias reference
mmd     four 2/3 cells with range extension, modulus 4 to 31
outbuf  two inverters from the ring's tap into the clock-tree load (30 fF)
track   tap string at 0.40, 0.50 and 0.60 vdd and three clocked comparators on
        vctrl, sampled once a reference cycle
logic   sequencer, lock detector, register block, spread profile, modulator and
        drift tracker
======  =========================================================================

Pins
----

===================================================  =========  ===============================================
Pin                                                  Direction  Function
===================================================  =========  ===============================================
vdd, vss                                             supply     0.665 to 0.735 V
ref_clk                                              in         250 MHz CMOS reference
clk_out                                              out        2.4 to 3.6 GHz clock to the clock-tree root
rst_n                                                in         asynchronous reset, active low
bus_sel, bus_write, bus_addr[6:0], bus_wdata[15:0]   in         register bus, sampled on ref_clk
bus_rdata[15:0]                                      out        register read data
lock, cal_fail                                       out        status flags, also readable in STATUS
===================================================  =========  ===============================================

Operation
=========

Frequency plan
--------------

The output is N x 250 MHz, with N from 9.6 to 14.4. You set N as a 5-bit
integer part in RATIO_INT and a 16-bit fraction in RATIO_FRAC, so the output
moves in steps of 3.81 kHz. For 3.0 GHz you write RATIO_INT = 12 and
RATIO_FRAC = 0, and for 2.4 GHz (N = 9.6) RATIO_INT = 9 and RATIO_FRAC = 39322.
The modulator adds -3 to +4 to the modulus in every divided cycle, so at +-1%
spread the divider sees moduli of 6 to 18, inside its range of 4 to 31.

Calibration and lock
--------------------

When CONTROL.enable is set, the logic powers the bias and the ring and holds
the ring's bias filter bypassed for RING_HOLD reference cycles (80 by default).
It then finds the band by a counting binary search with a sixth step to the
nearer neighbour, measures the ring's gain between two taps of the filter
ladder, sets the 3-bit pump code from that gain and closes the loop. Lock is
read from the running difference of divided and reference edge counts, so it
works at fractional N and with spread on.

A calibration that cannot succeed ends with STATUS.cal_fail set and its cause
in STATUS. The pump is then off, lock stays low and vctrl is held at half the
supply with the ring running, until you clear CONTROL.enable. With
CONTROL.recal set, a loss of lock starts a new calibration by itself. The
states, the cycle counts of each step and the failure causes are given in the
register map below.

Spread spectrum
---------------

The table holds 32 signed 16-bit offsets of the fraction for the first half of
the period, and the second half plays them negated. Each entry governs
126 divided cycles and the logic interpolates linearly between entries, so a
period lasts 8064 reference cycles (31.0 kHz) in lock. You compute the table
for your ratio and spread with the profile solver, for example::

   .venv/bin/python -m model.profile --ratio 12 --spread 0.5 --out table.hex

Spread starts only after lock and always at the table's zero crossing
(entry 0). Clearing CONTROL.spread_en stops it at the end of its period. Writes
to the table are dropped while spread is requested or running, so write the
table before you set spread_en.

Drift tracking
--------------

While the loop is locked, the drift tracker keeps vctrl near the middle of its
window as supply and temperature move. It steps an 8-bit tracking code that
sets the ring-bias reference current ahead of the bias filter (1 MOhm, 6 pF,
about 6 us at tt), so each step reaches the ring as a slow ramp. The track
block compares vctrl with 0.40, 0.50 and 0.60 of vdd on each rising edge of
ref_clk.

A tap held for a whole interval (TRACK_INTERVAL, 512 reference cycles by
default) trips the tracker, and the code moves one step at the end of every
interval while vctrl stays beyond that tap. An interval written under 512
cycles acts as 512, because shorter intervals stack steps inside the ring-bias
filter. Once vctrl is back inside, the
tracker stops when the middle comparator's majority changes, taken over one
spread period while spread runs, so the triangle's own swing of vctrl is never
taken for drift. Inside the dead band the code does not move.

Calibration always runs at code 128, and tracking stops when lock falls.
STATUS.track_end is set when the code is at 0 or 255 and vctrl is still beyond
a tap for a whole interval. The spread's swing inside the dead band never sets
it. It stays set until STATUS is read. With TRACK[1] set the same event
starts a new calibration from code 128. You can clear TRACK[0] to freeze the
code, and TRACK_CODE reads it back.

The code reaches x0.68 to x0.74 of the middle code's frequency at code 0 and
x1.10 to x1.12 at code 255 (drift bench, schematic, tt, ss and ff). That covers cooling and
rising supply after calibration, but not the x1.37 that a part calibrated at
-40 C and 0.735 V needs at 125 C and 0.665 V, so the rows drift_range and
drift_hold are open (see Open items).

Bring-up sequence
-----------------

The C bring-up driver runs the sequence below, and `make bringup FOUT=3.0e9
SPREAD=0.5` runs it against the register block inside the model run.

#. Assert rst_n with ref_clk running, then release it.
#. Wait for the core's reset synchroniser. A write in the first two reference
   cycles after rst_n rises is lost.
#. Write RATIO_INT and RATIO_FRAC.
#. Write the 32 table entries at 0x40 to 0x5F while spread is off.
#. Write CONTROL with enable.
#. Poll STATUS until lock or cal_fail is set. The logic gives up after 4000
   reference cycles (16 us) of calibration.
#. Read RESULT for the chosen band and pump code.
#. Write CONTROL with enable and spread_en.

Spread then starts at the table's zero crossing. You can also write enable and
spread_en together, and spread starts by itself once lock is seen. If cal_fail
is set, read the cause in STATUS and clear CONTROL.enable before you try
again.

The driver (bringup/bringup.c) checks FOUT against 2.4 to 3.6 GHz and SPREAD
against 0 to 1% before anything is written, works out RATIO_INT and a rounded
16-bit RATIO_FRAC from FOUT, and reads the table that the profile solver wrote
for that ratio and spread. In the model run it drives the bus through external
sources of ngspice's shared library, so its register accesses fall on the
reference clock's edges of the simulation.

.. include:: register_map.rst

Logic timing
============

The logic's timing is signed off at the ASAP7 flow's Liberty corners, SS at
0.63 V and 100 C, TT at 0.7 V and 25 C and FF at 0.77 V and 0 C. These differ
from the specification's corners below, because the flow's Liberty files exist
only at its own corners. Setup and hold slack are taken at the slow and fast
corners with a 5% derate, with ref_clk at 4 ns and fb_clk at 1.0 ns (the
divided clock reaches 1 GHz during the gain counts). The rows flow_routing,
flow_setup and flow_hold give the results.

Results
=======

Every row of the specification is judged at each of its corners:

======  =======  ========  ===========  ==========================
Corner  Process  Supply    Temperature  Resistors and capacitors
======  =======  ========  ===========  ==========================
tt      tt       0.700 V   25 C         nominal
ss      ss       0.665 V   125 C        +20%
ff      ff       0.735 V   -40 C        -20%
======  =======  ========  ===========  ==========================

Each figure names its source:

==================================================  ===========================================================
Source                                              Meaning
==================================================  ===========================================================
schematic                                           the blocks on transistors in ngspice, with ideal passives
                                                    and the estimated wire load
model                                               the behavioural loop in ngspice, with Verilog-A blocks fitted
                                                    to the transistor block benches at the same corner in the
                                                    same run, and the logic through d_cosim
estimate from .noise and the impulse sensitivity    random jitter built from device noise and the ring's
                                                    simulated sensitivities, because ngspice has no periodic
                                                    noise analysis
logic in Icarus                                     the logic's own testbenches
routed logic in OpenROAD                            the stock flow on the synthesised logic
==================================================  ===========================================================

The tables below are generated from a sign-off report by `make datasheet
RUN='sign-off run of <commit>'`, which runs doc/datasheet_rows.py on
build/signoff/ravspread/report.json and the per-corner values of the same run.
The margin is the least room to the limit over the row's corners, in the row's
unit, and it is negative where the row is missed. A row that has no figure yet
gives its entry in signoff/pending.

Specification rows
------------------

.. include:: datasheet_rows.rst

Stretch rows
------------

Stretch rows are printed and gate nothing.

.. include:: datasheet_stretch_rows.rst

Power
=====

The power at 3.0 GHz with +-0.5% spread at tt was 3.541 mW against the
specification's 12 mW (power bench, sign-off run of 778a6ed). The analog
blocks' shares are from the schematic, averaged over three whole reference
cycles. The logic's share is an estimate from OpenSTA at TT on the flow's
netlist after global routing, with its clock tree, buffers and hold cells, the
parasitics estimated from the global routes and the toggles of an Icarus run
of the logic with spread on. A counted signal whose net the flow renamed is
taken from the register that holds it, and the rest of the netlist's activity
is propagated by OpenSTA. On a development run of the flow with the logic of
6c3e98f, before the drift tracker and with the activity found by net names
alone, the estimate read 1.275 mW from the global routes and 1.249 mW from the
detailed-routed layout with extracted parasitics.

===============================  ======
Block                            mW
===============================  ======
ring oscillator                  2.380
logic                            1.021
pump, bias and filter            0.082
output buffer and its load       0.042
divider                          0.011
window comparators               0.003
detector                         0.002
total                            3.541
===============================  ======

Area
====

No layout of the analog blocks exists, so their area is an estimate from the
schematics by `make area` (benches/area.py). The script reads every block in
circuits/, follows the instances down from the analog top and counts FinFETs,
kit cells, capacitors and resistors. It assumes the following:

- A FinFET takes its fins at the kit's fin pitch of 27 nm under one gate pitch
  of 54 nm for each 20 nm of gate length, times 3 for diffusion breaks, dummy
  gates, contacts and well spacing. The kit's INVx2 cell is 3.3 times its fins'
  bare area.
- A kit cell takes its own width and height from the kit's LEF.
- The kit has no capacitor or resistor device. Capacitors are taken as
  metal-oxide-metal fingers on M1 to M4 at 2 fF/um2, and resistors as a film of
  1 kOhm per square drawn 0.1 um wide at 0.2 um pitch.
- The {cwire} capacitors stand for the wiring and are left out, as are the
  1 GOhm resistors on the ring's bank plates, which only give the operating
  point a path.

.. include:: datasheet_area.rst

The logic was placed and routed by the stock OpenROAD flow (flow bench,
sign-off run of 778a6ed): 9,875 cells with 1,341 um2 of standard cells in a
core of 2,803 um2. That is a layout, not an estimate.

The loop filter's C1 dominates the estimate, and the ring's area is mostly its
bias filter, supply and bank capacitors.

Noise
=====

Random jitter is an estimate, because ngspice has no periodic noise analysis
and its devices make no noise in a transient. The budget bench builds the
output phase noise from ``.noise`` of each block at its operating point and
the ring's impulse sensitivity from a transient, shapes each source by the
loop at ss after trim, and integrates 10 kHz to 100 MHz at 3.0 GHz with spread
off and N = 12. The sign-off run of 56769d8 gave 2.25 ps rms against the
specification's 5 ps. In the run of the noise budget (budget-ss, schematic) the
largest terms were the ring devices with 1.91 ps, the filtered ring bias with
0.91 ps and the filter resistor with 0.70 ps. The method, its assumptions and
every term are in doc/noise_budget.rst.

Drift at a held band
====================

The band is calibrated after enable and then held, and the ring's frequency at
a held band follows the supply and the temperature. The loop follows a drift by
moving vctrl, and lock holds while the band still covers the target and its
spread inside the control window of 0.20 V to vdd - 0.20 V. A band held at
3.0 GHz with +-1% spread tolerates a supply change of -21.9 mV to +26.3 mV and
a temperature change of -70 C to +39 C from the point where it was calibrated,
each on its own (`make drift`, pushing table, schematic, doc/supply_drift.rst).
Over the whole supply and temperature ranges a held band moves by -25% to
+37%, far more than the window absorbs. A part whose supply or temperature
moves further after calibration loses lock and must calibrate again, which
CONTROL.recal makes it do by itself.

The drift tracker above follows such drift while lock holds, as far as its
code reaches. The figures of the tracker are below (schematic unless marked).

====================================================  ==========================  ==========================  ==========================
quantity                                              tt                          ss                          ff
====================================================  ==========================  ==========================  ==========================
frequency at codes 0 and 255 against code 128 [1]_    x0.701, x1.116              x0.740, x1.095              x0.680, x1.123
reach over every calibrated and moved case [1]_       x0.666 to x0.764,           x0.661 to x0.793,           x0.667 to x0.756,
                                                      x1.085 to x1.129            x1.069 to x1.134            x1.090 to x1.128
margin_pct, row drift_range [1]_                      -18.72%                     -18.11%                     -16.35%
largest code step [1]_                                0.503%                      0.467%                      0.517%
Kvco with the code tracked, against calibration [1]_  x0.737 to x1.921            x0.740 to x1.839            x0.728 to x1.832
comparator thresholds, rising [1]_                    0.425, 0.354, 0.284 V       0.403, 0.336, 0.268 V       0.447, 0.372, 0.296 V
code steps, 20 seeds, codes 116 to 139 [2]_                                       0.184 to 0.494%             0.193 to 0.513%
bias filter time constant [1]_                        6.07 us                     8.69 us                     3.90 us
====================================================  ==========================  ==========================  ==========================

.. [1] Drift bench, ``signoff sim signoff/ravspread.toml drift --corner X``
   (doc/drift_range.rst).
.. [2] ``make trk-mismatch``, no reversal in any sample (doc/tracking_records.rst).

The ring's supply sensitivity at a held band, with code 128 on band 11 at
vctrl 0.35 V and tt, is +147 %/V (4.39 GHz/V) for a slow supply change, and
18.6 %/V (0.56 GHz/V) for supply ripple at 1 MHz and 18.4 %/V at 10 MHz,
where the bias filter no longer passes the supply to the ring and the ring
slows as the supply rises (``make pushing``, schematic,
doc/tracking_records.rst).

In the logic closed around the loop model with these figures (tracking bench,
model), lock holds on the cooling ramps and through a 20 mV supply droop, and
the warming ramps at ss and tt lose lock once the code is at 255. With the
code's reach of the plan, x0.71 and x1.37, no case lost lock.

Plots
=====

.. figure:: plots/vco_tuning_tt.png

   Output frequency against vctrl for every band at tt, each band numbered,
   from the osc bench at commit 1a6f8ff (``signoff sim signoff/ravspread.toml
   osc --corner tt``), drawn by benches/plot_tuning.py (schematic).

.. figure:: plots/loop_lock.png

   Lock from a 100 ps phase step at 3.0 GHz, the settling run beside the model
   from the same start (loop bench at tt in the CI run of 65770a2, drawn by
   benches/plot_lock.py). The settling run keeps pump, detector, bias and
   filter on transistors with the fitted oscillator and divider.

.. figure:: plots/model_lock.png

   Cold start to 3.0 GHz with calibration and lock (``model/bench.py --corner
   tt --plots`` at commit 65770a2, model).

.. figure:: plots/phase_noise_budget.png

   Phase noise at 3.0 GHz by source at ss (``benches/budget.py --corner ss
   --plot`` at commit a3652d0, an estimate from the schematic).

.. figure:: plots/logic_layout.png

   The logic after detailed routing in the stock OpenROAD flow, M2 to M7
   and the cell outlines (flow bench in the CI run of 65770a2, drawn by
   ``make layout-plot``).

Open items
==========

The items below stand in signoff/pending, which CI prints after every sign-off
run. No release is cut while one of them is open.

.. include:: datasheet_open.rst
