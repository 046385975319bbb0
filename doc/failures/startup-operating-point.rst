Start-up deck operating point at tt
===================================

With the ring's new enable, band and pull-up drivers and the rebuilt bias and
pump, the start-up deck failed at tt in two places (start-up bench, tt). The
operating point with every block enabled and the bypass open, which gives the
final ring bias, ended with vdd at nan after gmin stepping, source stepping and
the transient start had failed, with KLU and with the sparse solver alike. The
transient's own operating point failed in the same way, and once the transient
started from zero instead, its time step collapsed on the rising edge of
bias_en (5.01 ns, at xbias.vref).

The operating point failed because the pump was off. With pump_en low, Nroff
holds iref within 25 mV of vss and Nqoff lifts vbp to vdd, so every mirror
stack, the steering nodes and the replica amplifier of the pump are held by
leakage alone, and gmin stepping stalls on them. With the pump removed from the
deck, or enabled with its switches open, the same operating point converges in
dynamic gmin stepping, and the ring bias comes out the same in both cases
(vbp 196.348 mV at tt).

The deck now gives pump_en the enabled state as its dc value, as the pump has
once the loop runs, and keeps it low throughout the transient. The operating
point starts from the bias deck's .nodeset on iref and pg. The transient skips
its operating point: it starts with uic from every node at zero, and vdd and
the logic highs ramp up over 1 ns, as they do at power-up. Bias_en rises with
a 50 ps edge, and the deck uses trap with xmu of 0.3, which carries the
transient past the bias_en edge as in the bias start-up deck. The operating
point is solved after the transient, and the bench reruns with the sparse
solver only when KLU aborts the transient itself.

At ff the transient that starts from zero collapses its time step at 26.8 ns,
as the ring starts, with KLU and with the sparse solver, at the default
largest step of 5 ps (trouble reported at iref). Gear integration collapsed at
33.6 ns instead. With a largest step of 4 ps the ff run completes, so the
bench caps the step at 4 ps at ff and at 5 ps elsewhere.

With these changes the start-up bench (schematic) keeps the ring within 0.5%
of its settled frequency from the start of the band search at tt (+0.181%)
and at ss (+0.352%) at a 5 ps cap, and at ff (+0.090%) at a 4 ps cap.
