Divider bench time points rejected under the XSPICE trtol
=========================================================

The div bench's deck holds XSPICE devices (the bridges and the d_state table
that plays the modulator), and ngspice then lowers trtol from 7 to 1 for the
whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log). In the
first 4 ns at tt with a 5 ps cap, 305 of 1,281 time points were rejected and
the run took 31.6 CPU seconds. An .options trtol=7 line changes nothing,
because the reduction is made at the start of every analysis.

The deck now sets the control variable xtrtol to 7 before the transient, and
ngspice keeps trtol at its default ("Override trtol to 7 for xspice 'A'
devices"). The same 4 ns then ran with no rejected point, 808 time points (the
cap alone sets the step) and 21.3 CPU seconds. The tolerances reltol 2e-3 and
vntol 1e-5 saved a further 3% of the Newton iterations only, so the deck keeps
the default tolerances.

The trtol override does not lift the step cap. At tt, trap stopped with
"Timestep too small" 0.62 ns in at a 7 or 8 ps cap, and Gear order 2 at 8 ps
(tried before the override) stopped 16 ps in, while 5 and 6 ps ran. At ff a 5
ps cap stopped 0.50 ns in. A 4 ps cap ran the first 4 ns with a sequence that
began at 12, but with the bench's sequence, which begins at 8, it stopped at
the first divided edge (0.66 ns), and 3 ps ran the whole run. The bench
therefore caps the step at 5 ps at tt and ss and 3 ps at ff, and repeats a run
that stops at three quarters of the cap and then with Gear order 2 at three
eighths.

Shown by 4 ns runs of the div bench's deck at tt and ff, ngspice on its own,
and by the div bench at ff.
