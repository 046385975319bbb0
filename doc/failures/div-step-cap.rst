Divider bench step caps above the present ones
==============================================

To bring the div bench nearer its plan of 2 CPU-minutes a corner, its deck was
run with longer step caps on a short sequence (warm-up, moduli 4 to 12 and the
tail, 18 to 29 ns). Trap stopped with "Timestep too small" at tt at 7 ps, 0.62
ns in, and at 10 ps, 0.17 ns in. At ss caps of 6, 6.5 and 7 ps ran and 8 ps
stopped 26.2 ns in. At ff 3.5 ps ran and 4 ps stopped 16.6 ns in. Every run
that reached the end counted every period right.

None of the following let the 7 ps cap at tt run. Each stopped between 0.19 and
1.92 ns in.

- itl4 of 40 and 200, and trtol 1 through xtrtol
- xmu 0.4, Gear order 2
- cshunt of 1e-18 and 1e-17 F, rshunt of 1e8 and 1e6 Ohm, gmin 1e-15
- reltol 2e-3, vntol 1e-5
- the default sparse solver in place of KLU

Looser tolerances fail at the present cap as well. With reltol 3e-3 or vntol
1e-5 the 5 ps run at tt stopped 0.82 ns in. Tighter ones cost more than they
give. With reltol 1e-4 the 7 ps run went 15 ns before it stopped, at 12 Newton
iterations a point against 4.

Control by truncation error ran but cost more. With chgtol at 1e-17 C, which
lets the error estimate see the divider's own charges, trap ran the short
sequence at 10 and 20 ps caps with every count right. It chose a mean step of
2.1 ps, and the run took 109 CPU seconds for 22.4 ns, nearly three times the
cost at the 5 ps cap. With chgtol at 1e-16 C it stopped 10.4 and 14.3 ns in.
Backward Euler ran at 5 and 7 ps caps but chose steps of about 1.6 ps.

The divider sets the limit. With its modulus lines on fixed sources in place of
the bridges and the state table, the deck stopped at 7 ps at the same time as
before, so the XSPICE parts are not the cause. The ring, the output buffer and
the loads without the divider ran 10 ns at 7 and 10 ps caps and stopped at 15
ps. The stops follow the pattern of the detector's latches (see the note on the
detector's short step). The reported step, near 1e-23 s, is the smallest one
reached by cutting the step by 8 after each failed solve, so once a Newton solve
fails on a divider edge every shorter retry fails too and the run ends. The
cause inside ngspice's OSDI load was not traced further.

The bench therefore keeps trap and caps the step near three quarters of the cap
that stopped: 5 ps at tt (6 ps stopped), 6 ps at ss (8 ps stopped) and 3 ps at
ff (4 ps stopped). At ss the 6 ps cap read the ring at 3.8231 GHz against 3.8245
GHz at 5 ps, and every checked divided edge within 1.06 ps of the 5 ps run in
its delay after the ring edge before it (56.7 to 58.4 ps). The two runs are the
ss rows of the cost note's last table, compared by ``benches/div.py --corner ss
--compare``.

Shown by runs of the div bench's deck at commit 860f413, ngspice on its own
with the options above set by a development script (schematic), and by the div
bench at ss.
