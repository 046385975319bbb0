Sign-off time with the logic's flow
===================================

The stock OpenROAD flow places and routes the logic in about 71 CPU-minutes,
and the detailed router takes 60 of them (development run of flow/run.py at
45% core utilisation, 14,305 cells, 0 violations left after four passes of the
router). The flow bench runs the flow once and its planted fault runs it again
on the patched copy, so the flow alone takes most of the 160 CPU-minutes that
the whole sign-off may use. With the other benches and faults, the sum
cannot come under 160 while the logic keeps its present size.

Attempts
--------

#. The divider's planted fault reran the div bench, the slowest bench, at
   three corners (2,100 CPU seconds in the sign-off run of 56769d8). The second
   circuit fault is now a slip in the oscillator's band bank that the osc bench
   catches at every corner, for 360 CPU seconds in three standalone runs
   (band_bits_crossed: the smallest overlap falls to -16.8%, -22.1% and -10.1%
   at tt, ss and ff).
#. The flow was run at 30% core utilisation and a placement density of 0.45,
   against 45% and 0.60. The router's first pass took 21 CPU-minutes with 2,259
   violations left, against 20 CPU-minutes and 2,119 violations, so the spread
   of the cells does not set the router's cost. The flow stays at 45%.
#. The power bench takes the logic through global routing only, with the
   parasitics estimated from the global routes, in place of a whole flow run of
   its own. The detailed router changes wires, not cells. On the same
   development run the logic's power at TT read 1.275 mW this way and 1.249 mW
   from the detailed-routed layout with extracted parasitics (OpenSTA, the same
   activity), and the global-routed flow costs about 10 CPU-minutes against 71.
#. The profile table now resets one written flag for each entry in place of
   its 1,024 data flops, and an entry that is not written since the reset
   reads as zero. One read port fetches the next segment's start and end
   entries on alternate cycles, and entries 0 and 1 have taps of their own for
   the start. A development testbench ran the table of 183a000 beside the
   new one (four seeds, 160 random enable bursts with table rewrites and
   resets between them, 4.3 million samples) and found offset and busy equal
   at every sample. In yosys onto the kit's low-threshold cells at TT, the profile
   alone maps to 6,012 cells and 796 um2 against 7,127 and 878, and the logic
   to 9,099 cells and 1,227 um2 against 10,217 and 1,309 (the synthesis check
   of the logic's test script, with the other blocks of 183a000). Yosys maps
   the data flops onto DFFHQx4 (0.364 um2), so little of the area gain comes
   from the storage. The routed netlist of build/flow/trial2 holds one
   TIEHIx1 for each of its 1,773 DFFASRHQNx1, so about 960 tie cells should
   also go. With the new table and the drift tracker (376 cells in yosys), the flow
   (``.venv/bin/python flow/run.py --out build/flow_trk``, two threads) took
   2,949 CPU seconds against 4,467 alone before, with 12,724 cells after
   repair against 14,305, no violation after detailed routing, and setup and
   hold slack of +0.104 and +0.015 ns.

Cause
-----

The router's cost follows the logic's cell count, and about a third of the
cells are the profile table's (see the note on the cost of the logic's
detailed routing). The table still holds a hold multiplexer in front of each
of its 1,024 data flops, because the kit's flip-flops have no enable. Latches
or gated write clocks for each entry would remove them, but the flow's timing
checks have not been set up for either. The item stays open as signoff_cpu
with the figures of the last CI run in the README.

Half table and a layout fault before routing
--------------------------------------------

The solver's profiles are antisymmetric over half a period, so the table now
holds 32 entries and the logic plays them negated for the second half. In the
CI run of 778a6ed the logic mapped to 9,875 cells against 12,724, and the flow
bench took 1,815 CPU seconds against 2,571. The router fault, which reran the
whole flow, was replaced by a constraint slip that the flow shows after clock
tree synthesis (doc/failures/flow-layout-fault.rst), at 169 CPU seconds
against 2,170. The whole sign-off still took 172.1 CPU-minutes, 30.7 of them
in the drift bench, so signoff_cpu stays open with those figures.
