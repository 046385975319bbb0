Loop bench at ff stopped at its first time point
================================================

In the CI run of 147614c the loop bench stopped at ff before its first
transistor run. The open-loop deck that aims vctrl (loop_open.sp) failed at
its initial time point at the 3 ps cap ("Timestep too small; initial
timepoint: trouble with node xtop.xpfd.bp1"), after an operating point whose
gmin stepping reported singular matrices at internal drain nodes of the
track block's precharge and latch devices (xtop.xtrack.nmidpc2, nlolp1). The
bench tries only the 3 ps cap at ff, so it ended there. tt and ss ran.

The same deck, copied from that run and cut to 50 ps, failed the same way with
trapezoidal and Gear integration and at 2 and 1 ps caps, and ran with the
default sparse solver in place of KLU. With that alone the bench's next aiming
run failed the same way without KLU. In every failed operating point the
supply delivered over a megaampere while every node voltage looked normal. The
only node that differed from a good operating point was the middle node of the
ring's fixed head (xtop.xvco.hf1), at 0.26 V against 0.66 V, so that the
forced vtop fed the head's upper half backwards.

The decks that start the ring from its running state (loop_open.sp,
loop_transistor.sp and power.sp) now also start that node halfway between vdd
and vtop. With it the failed decks started with KLU and without it, with
trapezoidal and Gear integration, and the loop bench at ff ran to the end
(``signoff sim signoff/ravspread.toml loop --corner ff``, schematic).

In the CI run of 41d3644 the aiming runs at ff started with KLU, but the
ten-cycle transistor run at ff and the settling run at ss each stopped once on
the time step with KLU and ran without it at the same cap. Both stops were
again in the operating point, and the note "Loop decks' operating point with
KLU" gives their cause and fix. Every KLU run of the loop bench now starts
from the operating point that the default solver finds, and a run that stops
is repeated once without KLU as a guard only.
