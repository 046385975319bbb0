Cost of the logic's detailed routing
====================================

The logic takes 74 to 80 CPU-minutes through the stock OpenROAD flow on two
threads, against the few minutes that were planned for it. The flow bench took
4,467 CPU seconds alone (`signoff sim signoff/ravspread.toml flow --corner tt`)
and 4,740 in the CI run of 6c3e98f beside the other benches. Its planted fault,
which stops the router after two passes, took 3,791 in that run, and the power
bench, which takes the logic through global routing only, 969 (737 of them in
the flow). The three together cost about 158 CPU-minutes of the 160 that the
whole sign-off may take.

Almost all of it is routing. In the run of the flow stages into
build/flow/trial2 (the settings of flow/config.mk, utilisation 45%), synthesis
through clock tree synthesis took 4.7 CPU-minutes, global routing 6.5 and
detailed routing 60.2. Pin access alone took 5.5 CPU-minutes in global routing
and again in detailed routing. The detailed router's first two passes took 19.4
and 20.5 CPU-minutes and left 3,245 and 325 violations, and two short passes
cleared the rest. Most of the first pass's violations were end-of-line
keep-outs on M2, which is normal for the kit.

The router's effort follows the cell count. The logic maps to 14,305 cells
after repair, 1,773 of them asynchronously reset flip-flops (DFFASRHQNx1), and
1,024 of those hold the spread profile's table, with two 64-way read
multiplexers of 16 bits behind them. With its write enables and multiplexers
the table is roughly a third of the cells, judged from the synthesis
statistics by cell type.

A lower density did not help. With the core utilisation at 30% and the
placement density at 0.45 (build/flow/trial3), pin access took 4.4
CPU-minutes and the first pass 21.1, with 3,222 violations, and the run was
stopped there. The flow runs no step that the rows do not need: it stops after
detailed routing and fill, writes no GDS, and reports no metrics, and the
netlist and parasitics for the timing check are written by flow/extract.tcl.

The remedy lies in the logic rather than in the flow. A table of flip-flops
without reset (DFFHQNx1, 0.292 um2 against 0.379 um2 for DFFASRHQNx1, and
without its set and reset pins) would remove 1,024 loads from the reset tree,
and latches (DHLx1, 0.219 um2) would shrink the storage again. The first is
built: the table now keeps its data in flops without reset behind one written
flag an entry (Attempts, in Sign-off time with the logic's flow). With it and
the drift tracker, the logic maps to 12,724 cells after repair, and the flow
took 2,949 CPU seconds with no violation after detailed routing
(``.venv/bin/python flow/run.py --out build/flow_trk`` on two threads, routed
logic). Latches are not built.