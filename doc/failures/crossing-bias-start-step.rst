Bias start-up deck stops at the enable edge when cold
=====================================================

At ss and -40 C the bias_start deck stopped with "Timestep too small" 15 ps
into the rising edge of bias_en, naming xb.vref, with trap and with gear. The
deck ran through at ss, 0.665 V and 125 C. The same deck with its
step ceiling cut from 100 ps to 10 ps ran through at ss and -40 C. The bias
then started in 4.7 ns with 21.77 uA into the pump's mirror, the same current
as the operating point (bias_dc deck). The cell starts, and the stop comes from
the solver taking a long step across the fast enable edge, where the cold
devices switch in a few picoseconds.

The fix is in the deck: a step ceiling of 10 ps (``.tran 1p 500n 0 10p``), or
a 10 ps breakpoint grid through the first nanosecond after the edge as the
filter's force deck has. The deck now caps its step at 10 ps.

Shown by the bias_start deck at ss and -40 C on the schematic.
