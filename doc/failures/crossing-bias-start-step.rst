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

Two fixes were tried in the deck. A plain 10 ps cap (``.tran 1p 500n 0 10p``)
let ss at -40 C through, but then
stopped ss with R and C x 0.8 at the same node, and caps of 20 and 50 ps and
Gear order 2 at 10 ps each stopped some of the seven cases (tt, ss, ff and the
four crossings). The deck now keeps its 100 ps cap and adds a grid of
breakpoints every 10 ps through the first nanosecond after the enable edge, and
it runs at all seven cases (``python -m benches.ngrun benches/bias_start.sp``
with each corner and its changes).

Shown by the bias_start deck at ss and -40 C on the schematic.
