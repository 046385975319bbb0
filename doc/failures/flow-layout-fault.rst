Layout fault before detailed routing
====================================

The flow bench's planted fault capped the detailed router's passes, so its run
had to reach the router's first pass and cost nearly a whole flow (2,170 CPU
seconds in the CI run of 41d3644, against a budget of 8 CPU-minutes). A slip in
the flow's settings that the flow shows before detailed routing was sought in
its place. The slips below were each tried on their own, on a copy of 860f413, in the
stock flow on one thread (``make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk ... grt``, or ``cts`` for the last one), and none
of them was caught before detailed routing.

Routing layers and density
--------------------------

Global routing uses little of the routing resource on this logic. With the
settings of flow/config.mk, M2 to M5 carry 32%, 25%, 6% and 1% of their
capacity, and FastRoute leaves no overflow even when most of it is taken away.

====================================================  ===================================================
Slip in flow/config.mk                                What the flow showed
====================================================  ===================================================
MAX_ROUTING_LAYER = M4                                floorplan refused the clock layers, which start at
                                                      M4 (ODB-0137), a tool error and no figure
MAX_ROUTING_LAYER = M5                                no overflow, 16.6% of the capacity used
MAX_ROUTING_LAYER = M3, MIN_CLK_ROUTING_LAYER = M2    no overflow, 41% of M2 and 28% of M3 used
MIN_ROUTING_LAYER = M3                                no overflow, 15.3% used (M4 33%)
PLACE_DENSITY = 0.96                                  no overflow, 11.0% used
====================================================  ===================================================

The layer caps stand for a logic block kept under the layers that a top level
routes on, and the raised lowest layer for signals kept off M2, which carries
the kit's follow-pin rails.

A layer cap that the detailed router cannot meet would still cost a whole flow,
because only the detailed router finds it. Global routing took 273 CPU seconds
on one thread with M5 as the top layer, 249 of them in pin access, so a fault
that global routing shows would cost about 420 CPU seconds with the steps
before it.

Clock period
------------

FB_PERIOD_PS = 4000, the divided clock's rate in lock in place of the 1 GHz it
reaches during the gain counts, builds the logic for 4 ns. The placed design
still met the sign-off's 1 ns, with +0.079 ns of setup slack at the slow corner
and +0.016 ns of hold slack at the fast one (parasitics estimated from the
placement). The slip costs nothing that a row measures, so no row can catch it.

Fix
---

The flow script now times the design after clock tree synthesis with the
sign-off's clocks and parasitics estimated from the placement, and stops there
when setup or hold slack misses by more than 0.1 ns. The planted fault is a
constraint slip in flow/ravspread.sdc, the modulus output delay written with
the reference period, which leaves 2 ns of the 1 ns divided period outside the
logic. On a patched copy of 822e922 the flow bench
(``.venv/bin/python flow/run.py --out build/flow``, two threads) stopped after
clock tree synthesis with a setup slack of -1.2526 ns at the slow corner and
-1.1444 ns at the fast one, and printed only setup_slack_ns. The run took 186
CPU seconds, 175 of them in the stock flow.

In the flow bench's run of the product at 6413641 (``signoff sim
signoff/ravspread.toml flow -j 2``) the placed design read +0.1064 ns of setup
slack at the slow corner and +0.0156 ns of hold slack at the fast one, and the
routed layout with extracted parasitics +0.1040 and +0.0151 ns. Routing moved
the worst slack by under 3 ps, far inside the 0.1 ns margin.
