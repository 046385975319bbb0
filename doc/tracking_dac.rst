Ring tracking DAC and window comparators
========================================

The ring's frequency at a held band drifts with supply and temperature. A
background tracker in the logic keeps vctrl near the middle of its window by
moving an 8-bit tracking code, which sets the current of the ring-bias
reference ahead of its 1 MOhm and 6 pF filter. The track block gives the
tracker three comparisons of vctrl against fractions of vdd, sampled once a
reference cycle. This document describes both circuits and their figures on
transistors.

Tracking DAC
------------

The DAC is the sink of the ring-bias reference diode (Nrefp1 and Nrefp2, 29
and 28 fins, about 1/17 of the fixed head). Its current sets vbpr, which
reaches the fixed head through the bias filter, so a code step arrives at the
ring as a ramp of about 6 us at tt. Every sink device has its gate at the rail
(ensoft or a code line), where threshold offsets matter least.

===========  =====================================================  ===================
part         devices                                                weight
===========  =====================================================  ===================
fixed stack  Nfix1 to Nfix10, ten in series                         96 units
low bits     Nbit0 to Nbit3, each shunting sections of the stack    1, 2, 4 and 8 units
segments     Nseg0 to Nseg14, each with its switch Ntsw0 to Ntsw14  16 units each
===========  =====================================================  ===================

The low bits shunt one or more sections of the fixed stack, so a unit needs no
device smaller than one fin. Nfix10 is never shunted, so the reference still
turns off with ensoft. Each segment is its own two-device stack, so the upper
bits are thermometer-coded and a code step never switches one group of units
against another.

The logic drives trk[3:0] with the code's low four bits and tseg0 to tseg14
with a thermometer of its high four bits. Code 128 (the middle code, used for
calibration) is tseg0 to tseg7 high and every other line low.

==========  =========  =============================================
port        direction  function
==========  =========  =============================================
trk0..trk3  input      binary low bits of the code, 1, 2, 4 and 8 units
tseg0..14   input      thermometer of the high bits, 16 units each
vdd, vss    supply     0.7 V and ground
==========  =========  =============================================

The code lines are gate inputs only. They settle with the bias filter, so you
can drive them from the logic without a restoring stage.

The control head and sink (Nhc1, Nhc2, Nsk1 and Nsk2) are on vcp and vcn, as
in the ring without tracking. The control current therefore does not follow
the code, and Kvco/f changes with the code as the figures below show.

Track block
-----------

The track block holds a 200 kOhm tap string, switched off with track_en, and
three clocked comparators. Each comparator is a precharged latch with a
four-instance input pair on each side, so threshold offsets average down. It
precharges while clk is low and decides on the rising edge of clk. A set-reset
stage holds the decision for the rest of the cycle and forces the output low
while track_en is low. Each tap holds 200 fF against the comparators'
kickback, and the comparators take vctrl through a 100 kOhm and 200 fF filter
(Rin and Cin), so the input pairs' channel charge is drawn from Cin and not
from the loop filter.

=========  =========  ==================================================
port       direction  function
=========  =========  ==================================================
vctrl      input      loop filter node
track_en   input      high to power the string and the comparators
clk        input      reference clock, decisions on its rising edge
vc_hi      output     high when vctrl is above 0.60 vdd
vc_mid     output     high when vctrl is above 0.50 vdd
vc_lo      output     high when vctrl is below 0.40 vdd
vdd, vss   supply     0.7 V and ground
=========  =========  ==================================================

Results
-------

Every figure below is from the schematic. The ring figures were run with a
development bench (ring.py, not in the tree) that holds vctrl and the band and
code lines on DC sources, loads the ring as the osc bench does (outbuf with
30 fF and one div23 clock input), runs trap integration with a 2 ps step and
averages 12 to 14 periods after the first three. Kvco is the difference over
vctrl +-20 mV.

Code 128 against the ring without tracking (tt):

====  =========  =============  ===========  ==================  ==========
band  vctrl (V)  without (GHz)  code 128     Kvco without        Kvco
====  =========  =============  ===========  ==================  ==========
0     0.20       4.4552         -0.043%      1.479 GHz/V         +0.05%
0     0.35       4.7340         -0.036%      1.898 GHz/V         -0.29%
0     0.50       4.9271         -0.030%      0.544 GHz/V         +0.18%
11    0.20       2.7558         -0.055%      1.205 GHz/V         +0.08%
11    0.35       2.9886         -0.047%      1.626 GHz/V         +0.06%
11    0.50       3.1576         -0.040%      0.488 GHz/V         +0.15%
31    0.20       1.4980         -0.056%      0.688 GHz/V         +0.04%
31    0.35       1.6320         -0.047%      0.943 GHz/V         +0.05%
31    0.50       1.7306         -0.040%      0.286 GHz/V         +0.09%
====  =========  =============  ===========  ==================  ==========

The ring's supply current at code 128 is 3.40 mA on band 11 at 0.35 V, 0.16 mA
more than without tracking, because the reference diode is larger.

The osc bench with code 128 (`signoff sim signoff/ravspread.toml osc --corner
tt`, schematic) gives 1.4965 to 4.9214 GHz inside the window and a smallest
band overlap of 6.085%. The div bench (`signoff sim signoff/ravspread.toml div
--corner tt`, schematic) counts 0 miscounted periods.

Reach, gain and steps of the code, each process at 0.700 V and 25 C with the
corner's own passive scaling, on the band that gives 3.0 GHz at vctrl 0.35 V
(schematic, ring development bench):

=======  ====  ===========  ========  ========  =================  ============  =========
process  band  code 128     code 0    code 255  Kvco/f, 0/128/255  largest step  reversals
=======  ====  ===========  ========  ========  =================  ============  =========
tt       11    2.9872 GHz   x0.701    x1.115    0.989/0.545/0.420  0.224%        none
ss       7     3.0026 GHz   x0.697    x1.115    0.999/0.548/0.424  0.223%        none
ff       17    2.9902 GHz   x0.703    x1.114    0.984/0.535/0.407  0.228%        none
=======  ====  ===========  ========  ========  =================  ============  =========

Kvco/f is in /V. The steps are taken between neighbouring codes from 116 to
139 at 0.35 V. They are 0.10 to 0.23% of frequency, and the largest is always
the step from code 127 to 128, where the first segment replaces the four low
bits. The code 0 end meets its x0.71 at
every process, but the code 255 end reaches only x1.11 of the x1.37 needed.

Track block at each corner (schematic, track development bench,
trackbench.py). The thresholds come from ramps of vctrl through the filter's
own R1, C1 and C2 at 0.5 mV a cycle with clk at 250 MHz. The input filter
delays the comparators by 2.5 mV of such a ramp at tt (3.6 mV at ss and 1.6 mV
at ff), and the table gives the threshold less that delay. The kickback is the
largest step of vctrl in a cycle with vctrl held at each tap through the same
filter, and the decision time is from the clock's rising edge until the
latch's outputs are vdd/2 apart.

=======================  ==================  ==================  =================
quantity                 tt, 0.70 V, 25 C    ss, 0.665 V, 125 C  ff, 0.735 V, -40 C
=======================  ==================  ==================  =================
vc_hi threshold - tap    +3.7 mV             +3.0 mV             +4.5 mV
vc_mid threshold - tap   +3.2 mV             +2.5 mV             +3.5 mV
vc_lo threshold - tap    +2.2 mV             +2.0 mV             +2.5 mV
kickback, worst tap      0.004 mV            0.003 mV            0.009 mV
decision, 11.5 mV        22 to 62 ps         32 to 62 ps         16 to 50 ps
clk to output at flip    72 to 109 ps        103 to 126 ps       63 to 93 ps
supply, track_en high    4.15 uA             3.52 uA             5.31 uA
supply, track_en low     19.5 nA             150 nA              15.4 nA
=======================  ==================  ==================  =================

At tt a ramp of 0.125 mV a cycle put the vc_hi threshold 4.5 mV above its tap,
or 3.9 mV less the delay of 0.6 mV. Every threshold sits 2 to 4.5 mV above its
tap, whichever side of the comparator vctrl is on. At ff the ramps need a step
of 1 ps, because at 5 ps the transient stopped with "Timestep too small" at the
clock edge where vc_hi or vc_mid first changed.

Known limits
------------

The top code does not reach x1.37 of code 128 at any corner. The fixed head
runs in triode near the top of the ring's supply, so more reference current
lowers vbp but adds little ring current. A ring with more headroom at code 128
is needed for the full reach (Tracking DAC reach limited by the fixed head).

The control current does not scale with the code, so Kvco/f rises towards
code 0 and falls towards code 255 (Control path clamped by the filtered
reference).
