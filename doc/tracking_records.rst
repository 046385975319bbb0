Tracking code matching and supply pushing
=========================================

The tracking code sets the current that the ring-bias reference sinks from its
PMOS diode, ahead of the bias filter. The DAC in the oscillator has a fixed
part of 96 units, a stack of ten NMOS sections with their gates on the soft
enable, and the low four bits shunt one or more of those sections. The upper
four bits switch up to fifteen segments of 16 units, each a stack of two
single-fin devices. Every DAC device has its gate at a rail, far above
threshold, so a threshold offset moves its current much less than it would
move a mirror unit. The middle code, 128, has segments 0 to 7 on and the low
bits off.

This page records how evenly the code steps near the middle under threshold
mismatch, and how much the ring's frequency follows its supply at a held
band. All figures are from the schematic at commit 183a000 with local changes.

Code steps under mismatch
-------------------------

The testbench places the oscillator (circuits/vco.sp) on ideal supply, enable
and control sources, with every tracking line on its own source, and solves
the operating point at each of the 24 codes from 116 to 139 in turn. It reads
the drain current of the diode's device on the vbpr side (Nrefp2), which is
the current that the DAC draws from the diode. A step is the change of that
current from one code to the next, in % of the same sample's current at code
128.

Each sample sets the BSIM-CMG instance parameter delvtrand on every
transistor of the oscillator (119 devices), drawn from a normal distribution
with a sigma of 6.7 mV. The seeds are 1 to 20, the same at every corner, and
the draw follows the order of the devices in the netlist. Before it samples a
corner, the testbench checks that the model takes the parameter. An offset of
+20 mV on Nseg7 alone must move the current at code 128 and leave code 127
unchanged (it moves code 128 by +0.075% at ss and +0.066% at ff). Run it as
follows::

    make trk-mismatch

The script exits with a non-zero status when a step exceeds 0.6% of the
code-128 current or when any step has the wrong sign, and prints each such
step with its seed and code. Both corners run at 0.700 V and 25 C, with the
process of the corner and its R and C scaling.

========  ==========  ===============  ==============================  ==============================  =========
process   code 128    nominal steps    largest sampled step            smallest sampled step           reversals
========  ==========  ===============  ==============================  ==============================  =========
ss        183.7 uA    0.202 to 0.435%  0.494% (seed 7, 127 to 128)     0.184% (seed 14, 129 to 130)    none
ff        279.9 uA    0.207 to 0.461%  0.513% (seed 7, 127 to 128)     0.193% (seed 14, 129 to 130)    none
========  ==========  ===============  ==============================  ==============================  =========

Every step over 20 samples at both corners is between 0.184% and 0.513% of
the code-128 current, against the limit of 0.6%, and no step reverses. Note
that the spread of the nominal steps is larger than what mismatch adds. A low
bit shunts part of a stack whose other sections stay in series, so the bits do
not weigh exactly 1, 2, 4 and 8 units. The steps that set bit 0 alone (128 to
129, for example) are the smallest, near 0.21%. The carry from 127 to 128,
where segment 7 replaces all four low bits, is the largest (0.435% at ss and
0.461% at ff nominally) and leaves the least margin, 0.09% at ff in the worst
sample.

The run took 292 CPU seconds (``make trk-mismatch``, ss and ff, 20 seeds
each, schematic).

Supply pushing
--------------

At a held band, the ring's frequency follows its supply. The testbench picks
the band as calibration does (the band nearest 3.0 GHz at mid-window, band 11
at tt), then holds it with vctrl at 0.35 V and the tracking code at 128. The
ring drives its output buffer, the clock-tree estimate and one div23 input, as
in the drift bench. Run it as follows::

    make pushing

The static figure is the least-squares slope of the frequency at 0.690, 0.700
and 0.710 V, each from its own operating point. For the ripple figures, a
10 mV sine is added to the 0.700 V supply after 30 periods of the ring, and
the transient runs for one ripple period at 1 MHz and two at 10 MHz, with a
time step of at most 5 ps. The enable, the high band bits and the high
tracking lines are tied to the rippled supply, as logic outputs would be, and
vctrl is held against ground. The frequency of every ring period is fitted
with a mean, a slope, and a sine and cosine at the ripple frequency. The slope
takes up the bias filter's slow response to the start of the ripple. The
deviation's amplitude over the ripple's amplitude is the pushing at that
frequency, and its phase is given against the supply (0 degrees means that the
ring speeds up as the supply rises).

All figures below are from one run at tt, 0.700 V and 25 C, band 11, vctrl
0.35 V and code 128, where the ring runs at 2.9815 GHz.

===============  ============  ========  ===========  ==================
supply change    ring periods  MHz/V     %/V          phase (degrees)
===============  ============  ========  ===========  ==================
static, +-10 mV                +4,391    +147.3       0
1 MHz, 10 mV     2,981         555       18.6         -166.6
10 MHz, 10 mV    596           550       18.4         -179.4
===============  ============  ========  ===========  ==================

The static pushing, about +1.5% of frequency for a 10 mV rise, is mostly the
change of the reference current with supply, and that change reaches the ring
only through the bias filter (1 MOhm and 6 pF). At 1 MHz and 10 MHz the filter
has removed most of it. What remains is a faster path of about 18.5 %/V of the
opposite sign, so the ring slows as the supply rises. At 1 MHz the filter
still passes a little of the static pushing, which turns the phase 13 degrees
away from -180. Taking the fast path from the 10 MHz run, that phase puts the
pole of the slow part at 6.0 us, which is the filter's time constant at tt.

For the datasheet, the supply sensitivity at this band is +147 %/V
(4.39 GHz/V) at DC and 18.6 %/V (0.56 GHz/V) at 1 MHz and above, nearly in
opposite phase to the supply.

The fit leaves 0.45 MHz rms of the per-period frequency unexplained at 1 MHz
and 0.47 MHz at 10 MHz, against deviations of 5.6 MHz and 5.5 MHz. The
run took 748 CPU seconds (``make pushing``, tt, schematic), most of it in the
1 MHz transient.

Two more runs at 10 MHz check the method (tt, schematic). Half the ripple
gives 18.52 %/V, so 10 mV is small enough, and half the time step gives
18.49 %/V, so 5 ps is short enough. Both are within 0.5% of the 18.44 %/V
above. You can repeat them as follows (137 and 227 CPU seconds)::

    .venv/bin/python benches/pushing.py --band 11 --ripple 10e6 --amplitude 0.005
    .venv/bin/python benches/pushing.py --band 11 --ripple 10e6 --step 2.5e-12

Interval floor and code-end flag
--------------------------------

Two cases check the tracker's timing against the ring's bias filter and its
code-end flag with spread on, short_interval in the tracking bench and
spread_end in the logic bench. Both run the logic in Icarus around the loop
model with the drift data of tt, and each fails on the tracker of commit
860f413. The figures below come from the benches of commit 8b225b4, run once
on that commit and once with rtl/drift_track.sv of 860f413 put back in a
scratch copy (model).

==============  ==========================================  =================================  =================================
case            what it does                                tracker of 860f413                 tracker of 8b225b4
==============  ==========================================  =================================  =================================
short_interval  warms the die 22.6 C in 20 us with spread   code 128 to 240 and back to 101,   code 128 to 176 in 48 steps, no
                on and TRACK_INTERVAL written as 16         251 steps, lock lost at 98.40 us   reversal, no loss of lock
                                                            with vctrl at 0.695 V
spread_end      walks the code to 255 with spread on, then  request and new calibration at     code 255 for three spread periods,
                holds the mean vctrl at 0.385 V, between    267.82 us, STATUS 0x0089           mean vctrl 0.385 V, STATUS 0x0049,
                the middle and the upper tap, TRACK[1] set                                     no request, lock held
==============  ==========================================  =================================  =================================

You can run them on their own as follows::

    .venv/bin/python benches/tracking.py --case short_interval --jobs 1
    .venv/bin/python benches/logic.py --case spread_end

short_interval took 24 CPU seconds and spread_end 66 (commit 8b225b4). The
spread_end case needs 363 us of simulated time, because the code can move
only one step every 512 cycles, so the logic bench allows it 600 us where
every other case has 200 us.
