Phase-frequency detector
========================

The detector is a tri-state phase-frequency detector built of the project's own
FinFETs, with no kit cells. It compares the rising edges of the reference and of
the divided clock and drives the charge pump's four steering switches.

========  =========  ==========================================================
port      direction  function
========  =========  ==========================================================
ref       input      reference clock, rising edges compared
fb        input      divided clock, rising edges compared
up        output     high while the reference leads, gate of the pump's dummy-side PMOS switch
up_b      output     complement of up, gate of the PMOS switch to vctrl
dn        output     high while the divided clock leads, gate of the NMOS switch to vctrl
dn_b      output     complement of dn, gate of the dummy-side NMOS switch
vdd, vss  supply     0.7 V and ground
========  =========  ==========================================================

Circuit
-------

Each input has a side of two static set-reset latches. The arm latch (two NOR
gates) is set while its input is low. The state latch (an AND-OR-invert gate and
a NOR gate) is set by the next rising input edge when the side is armed. Once
both state latches are set, a NOR of their complements starts the reset, which
runs through a line of eight inverters and clears the state and arm latches of
both sides. A reset that arrives while an input is still high therefore leaves
that side clear until its next rising edge. Every latch is static, so the
detector holds its state for any length of time, as the divider's flip-flops
do.

Each state drives an inverter. Its output feeds an inverter for the true output
and an always-on pass gate for the complement, and the two are sized to cross
within about 2 ps of each other into the 12-fin switch gates of the pump.

Both outputs stay high for the reset pulse even when the inputs arrive
together. The pulse is 48.5 ps at tt. At every corner it is long enough for the
pump's charge to follow the offset down to 1 ps, so the detector has no dead
zone. Like any gate delay, the pulse moves with the corner (36.6 ps at ff,
67.1 ps at ss), as the kit-cell detector's did. At every corner and crossing
it outlasts the pump's switching and keeps the ripple inside its allocation
(doc/pfd_reset_pulse.rst).

Testbench
---------

The deck benches/pfd_offsets.sp drives both inputs at 250 MHz through the
bench's clock driver (benches/refdrv.sp, two inverters of the project's own
FinFETs). It loads the outputs with the charge pump, biased by the bias cell,
at trim code 7 with vctrl held at mid window. Three cycles at zero offset let
the latches and the pump's bias settle. The divided clock is then moved by
-100, -20, -5, -1, 0, +1, +5, +20 and +100 ps, one offset a cycle. Run it at a
corner as follows::

    .venv/bin/python benches/pfd.py --corner tt

The script prints, for each offset, the up and dn pulse widths at half vdd and
the pump's charge into vctrl over the cycle. It then prints these figures:

====================  ==============================================================
figure                meaning
====================  ==============================================================
pulse_ps              mean of the up and dn pulses at zero offset
reset_ps              width of the internal reset at zero offset
offset_ps             up minus dn pulse at zero offset
dead_zone_ps          largest of 1 and 5 ps at which the net pulse grows by less than half the offset, 0 if none
gain_min              smallest net pulse change over offset at +-1 and +-5 ps
charge_gain_min       the same on the pump's charge, relative to its slope between -20 and +20 ps
charge_fc_per_ps      that slope
skew_ps               largest crossing difference of a true output and its complement
====================  ==============================================================

The step is capped at 1 ps. Note that longer steps both stop the run and move
the figures (see the step cap results below). The clock driver gives 10 to 90%
edges of 13.6 and 16.9 ps (rising and falling) at tt, 20.0 and 22.7 ps at ss
and 10.4 and 13.7 ps at ff.

Results
-------

Every figure is from the schematic. The previous detector was built of kit
cells (DFFASRHQNx1, NOR2xp33 and INVx1, with a four-inverter mask that ends the
pulses). Its figures come from pfd_offsets as it stood at commit 78d3417, with
kit BUFx2 drivers, 1 fF loads and a 5 ps step cap. The new figures come from
``benches/pfd.py --corner CORNER`` with a 1 ps step cap, the pump load and the
clock driver.

======  =========  ==========  ============  ===========  ====================================
corner  detector   pulse (ps)  dead zone     offset (ps)  run
======  =========  ==========  ============  ===========  ====================================
tt      kit cells  47.2        none to 1 ps  -0.19        pfd_offsets at 78d3417, tt, 5 ps cap
tt      own        48.5        none to 1 ps  +0.19        benches/pfd.py --corner tt
ss      kit cells  66.2        none to 1 ps  -0.22        pfd_offsets at 78d3417, ss, 5 ps cap
ss      own        67.1        none to 1 ps  +0.25        benches/pfd.py --corner ss
ff      kit cells  35.0        none to 1 ps  -0.12        pfd_offsets at 78d3417, ff, 5 ps cap
ff      own        36.6        none to 1 ps  +0.04        benches/pfd.py --corner ff
======  =========  ==========  ============  ===========  ====================================

With the new detector the net pulse grows by at least 1.02 ps for each ps of
offset at +-1 and +-5 ps, and the pump's charge by at least 0.98 (tt), 0.88
(ss) and 0.97 (ff) of its slope between -20 and +20 ps. That slope is 0.0388,
0.0277 and 0.0512 fC/ps. At zero offset the pump still delivers -0.17 fC (tt),
-0.13 fC (ss) and -0.18 fC (ff) a cycle, which a locked loop cancels with a
phase offset of 3.5 to 5 ps. At ss the pump's charge for a reference 100 ps
early is about 30% larger than for a divided clock 100 ps early, while at tt and
ff the two agree within 2%. Both come from the pump, not from the detector,
whose net pulse stays within 0.7 ps of the offset at every offset and corner.

Step cap
--------

The detector's latches, like the kit cells before them, stop ngspice with
"Timestep too small" when the step is long. The table gives each run of
``benches/pfd.py --corner CORNER --step CAP`` with the pulse it measured, or the
time at which it stopped.

======  ==================  ==================  ==================  ==================
corner  1 ps                5 ps                10 ps               20 ps
======  ==================  ==================  ==================  ==================
tt      48.5 ps, 317 s      50.2 ps, 80 s       stops at 1.0 ns     stops at 0.11 ns
ss      67.1 ps, 323 s      69.1 ps, 103 s      74.4 ps, 51 s       stops at 1.0 ns
ff      36.6 ps, 388 s      41.0 ps, 99 s       stops at 0.13 ns    stops at 0.11 ns
======  ==================  ==================  ==================  ==================

The times are CPU seconds of the whole run. The largest cap that ran at every
corner is 5 ps, but a 5 ps run at ff of this detector before its last sizing
changes stopped at 17 ns, so 5 ps is not safe either. The kit-cell detector
ran at 5 ps at all three corners and stopped at 10 and 20 ps at tt, at the input
of the kit buffer. Note that the pulse read at 5 ps is 1.7 to 4.4 ps longer than
at 1 ps, and 7.3 ps longer at 10 ps (ss).
