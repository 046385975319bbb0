Divider bench cost with the ring as its source
==============================================

At commit 4e602df the div bench cost 188, 199 and 250 CPU seconds at tt, ss
and ff (last table), against the plan's 120 a corner and against 227, 220 and
255 at commit 860f413 on the same machine. Only the ss run changed, through a
longer step cap. The plan's figure is not reached, and the reasons are given
under Where the time goes. The machine's load moves these figures by about 15%,
so the time points and Newton iterations are the figures to compare.

Before that, driven by the ring at band 0, the div bench cost 555 CPU seconds
at tt, 796 at ss and 836 at ff (div bench, standalone runs, schematic), against
a plan of 2 CPU-minutes a corner. The planted fault of crossed modulus bits
then reran it at every corner, so each second counted twice. After the changes
below it cost 505, 601 and 639 CPU seconds in the earlier runs, with 11% fewer time
points at every corner. Every divided period still counted right at each
corner, and the planted fault gave 18 miscounts at tt, as before. The trap runs
at tt stop on the time step from time to time, which costs more than the change
saves at that corner (see Time step).

The cost is set by the number of time points and by the device count. The
deck holds about 400 BSIM-CMG instances (306 in the divider, 77 in the ring and
the loads), and each time point takes about four Newton iterations of 4 to 5
ms each. The sweep of moduli 4 to 31 alone is 490 ring periods, and trap needs
a cap of 5 ps at tt and ss (41 and 52 steps a period) and 3 ps at ff (55
steps), where longer caps stop with "Timestep too small" on the divider's
edges.

Three changes brought the tt run down from about 1,350 CPU seconds, estimated
from a 10 ns run, to the 555 above. The deck keeps trtol at its default under
XSPICE (see the note on the XSPICE trtol), the warm-up is three periods of 8
rather than four of 12, and the modulator-like stretch is 10 seeded moduli
rather than 16. The shorter draw still moves the chain between two and three
cells and between three and four, up and down.

Kit cells
---------

The five BUFx4f drivers of the modulus lines and the INVx3 that stood for the
logic's clock pin on fb were kit cells, 66 devices with their extracted
networks. The lines are now driven from the bridge through 1 kOhm and 5 fF, as
the loop decks drive the logic's lines, and the clock pin is an inverter of the
INVx3's 9 fins a side with 9 fF on its output, the tree inverter's 1 fF a fin.
The register takes the bits long after they settle, so the line needs a real
edge and the charge of the register's pass gates, not the buffer itself. Two
first tries stopped trap with "Timestep too small" at tt with a 5 ps cap: an
inverter of 12 fins a side (the output stage of a BUFx4f) on each line with its
wire alone, 4.1 ns in at a change of the bits, and the clock pin's inverter
with its wire alone, 13.8 ns in at a divided edge. The change saved less per
time point than short runs had suggested: 17 to 19 ms at tt against 18.7 ms
before, and 17.7 ms at ss and ff against 20.9 and 20.6 ms, with the machine's
load moving these figures by about 10%.

Run length
----------

The run used to last long enough for a ring 9% slower than the osc bench's top
figures, which gave 53 divided edges for the 43 moduli at every corner. The
state table now raises a flag one divided edge after it hands out the last
modulus, which is the edge that closes the count, and the deck's control block
ends the run 0.4 ns after the flag. The length therefore follows the ring's
own speed, and every run holds exactly the 43 divided edges that the check
needs. The stop time of the transient is only a bound for a ring about 29%
under the osc bench's figures, and a run that reaches it fails.

Time step
---------

The step caps stay at 5 ps at tt and ss and 3 ps at ff. Runs at longer caps
stopped within a few ps of a divided edge: at tt 6 ps stopped 1.02 ns in, and
at ff 5 ps stopped 0.50 ns in and 4 ps once 23.6 ns in (119 CPU seconds lost)
and once 5.3 ns in (34 CPU seconds). Gear order 2 at 5 ps stopped at tt 23.1 ns
in, at about nine Newton iterations a point.

At 5 ps the tt runs are not reliable either. With the bridge delay at 5 ps and
the table's at 30 ps, the tt run stopped 113.5 ns in, 3 ps after a divided
edge, after 397 CPU seconds. With 4.3 and 31.3 ps the tt run ran
through twice with the same time points, but the fault's run at tt stopped
75.9 ns in after 292 CPU seconds and was repeated at 3.75 ps, 838 CPU seconds
in all against 598 before. The cause was not found. A run that stops is
repeated at three quarters of the cap, so it costs what the stopped attempt
took and about a third more again. The ss runs at 5 ps and the ff run at 3 ps ran
through.

Earlier runs
------------

The figures come from the div bench, `benches/div.py --corner X`, run
standalone beside other simulations on the shared machine (schematic). The
fault row is the same bench in a copy of the project with the fault's patch
applied.

=========  ================  ===============  =================  ================  ===================
corner     CPU s before      CPU s after      time points        time points       run end
                                              before             after
=========  ================  ===============  =================  ================  ===================
tt         555               505 (455)        29,747             26,513            131.83 ns
ss         796               601 (553)        38,100             33,989            169.24 ns
ff         836               639              40,661             36,033            107.75 ns
fault, tt  598               838              29,747             35,261            131.76 ns
=========  ================  ===============  =================  ================  ===================

The figures in parentheses come from earlier runs: the same tt deck run by a
development script with the bench's settings, and the ss deck with the bridge
and table delays at 5 and 30 ps. The ff figure leaves out a 4 ps attempt of 34
CPU seconds that the bench no longer makes. The fault's CPU figure after the
change adds its stopped 5 ps attempt (292 CPU seconds) to its 3.75 ps run, and
its time points are those of the 3.75 ps run. Every run ended 0.44 to 0.45 ns
after its last divided edge, with 43 divided edges for 43 moduli.

Where the time goes
-------------------

Nearly all of the bench's CPU time is spent evaluating the transistors. In a 4
ns run of the deck at tt with ``rusage all``, loading the matrix took 92% of the
analysis time, factoring 4%, the truncation error 2% and solving 1%, and the
operating point took 1.7 CPU seconds. The deck holds no kit cell and saves only
the ring, fb and the end flag, so output costs nothing measurable. Each time
point takes 4.05 Newton iterations at tt and 3.8 to 3.9 at ss and ff, and each
iteration evaluates 435 BSIM-CMG instances (306 in the divider) in 1.5 to 2.1
ms. The step cap alone sets the time points, because trap's error estimate with
the default chgtol never asks for a shorter step.

The row needs every modulus 4 to 31 and ten seeded moduli, 610 ring periods,
and the warm-up and the checked tail add 32. At 2 CPU-minutes and about 7.4 ms a
point, the tt run would need a mean step near 8 ps. Caps of 6 ps at tt, 8 ps at
ss and 4 ps at ff already stop trap on the divider's edges, and no tolerance,
integration method, shunt or solver lifted that limit. Truncation-error control
with a chgtol low enough to see the divider chose steps near 2 ps. Both are in
the note on the divider bench's step caps. The warm-up cannot be shortened
either (see the note on the warm-up of a single modulus). Reaching the plan's
figure therefore needs fewer transistors in the deck, fewer Newton iterations a
point or a simulator that recovers from a failed solve, and none of these is in
the bench's hands.

Step cap at ss
--------------

At ss the ring runs at 3.82 GHz, 263 ps a period, and its edges are slower than
at tt. A short run stopped at an 8 ps cap and ran at 7 ps, and the bench now
caps the step at 6 ps there, against 5 ps before. The ss run took 17% fewer time
points and 13% fewer Newton iterations. Against the 5 ps run it read the ring
0.037% slower and every checked divided edge within 1.06 ps of its delay after
its ring edge, with every period counted right. The caps at tt and ff stay where
they were, at 5 and 3 ps. At a crossing that moves any of the corner's values
the ss cap stays at 5 ps, because the ring at ss and -40 C runs 17% faster and 6
ps stopped there (see the note on the ss step cap at the cold crossing).

Runs
----

The figures come from ``signoff sim signoff/ravspread.toml div --corner X -j
1`` at commits 860f413 (before) and 4e602df (after), each on one core of the
shared machine beside other simulations (schematic). The CPU seconds are those
that the bench prints for ngspice. The CI run of 41d3644 gave 207, 238 and 267
CPU seconds for the same deck.

======  ==========  ==========  ===========  ===========  ===========  ===========
corner  CPU s       CPU s       time points  time points  iterations   iterations
        before      after       before       after        before       after
======  ==========  ==========  ===========  ===========  ===========  ===========
tt      227         188         26,513       26,513       107,497      107,497
ss      220         199         34,014       28,348       127,592      111,402
ff      255         250         36,019       36,019       137,034      137,034
======  ==========  ==========  ===========  ===========  ===========  ===========

Every run counted 39 divided periods with no miscount and ended 0.44 to 0.45 ns
after its 43rd divided edge. The tt and ff runs repeat the runs before them
point for point, so their CPU figures differ by the machine's load alone. The
same decks at commit 11a1811 took 195, 192 and 228 CPU seconds.

Planted fault
-------------

The bench still fails when the divider miscounts. The fault of crossed register
outputs for modulus bits 0 and 1 (the patch tests/faults/modulus_bits_crossed.patch
of commit 389eae4, which the sign-off no longer runs) was applied to a copy of
commit 11a1811, and ``signoff sim signoff/ravspread.toml div --corner X -j 1``
in that copy missed the row with 18 miscounts at tt and at ss. Every modulus
whose two low bits differ counted as the other of its pair, 5 as 6 and 6 as 5
and so on, in the sweep and in the seeded stretch. At ss the 6 ps cap ran
through in 209 CPU seconds. At tt the 5 ps attempt stopped after 4 CPU seconds
and the 3.75 ps run took 260.

Crossings
---------

At commit 4e602df the bench met the row with no miscount at the two crossings
of temperature and supply, run as ``signoff sim signoff/ravspread.toml div
--corner ss --at temp=-40 -j 1`` and ``--corner ff --at temp=125 --at
vdd=0.665`` (schematic). At ss and -40 C the ring ran at 4.486 GHz and the 5 ps
cap took 29,033 points and 215 CPU seconds. At ff, 125 C and 0.665 V the ring
ran at 4.682 GHz and the 3 ps cap took 46,248 points and 328 CPU seconds, which
makes that crossing the bench's most costly run. The crossings of the passives
were not run.
