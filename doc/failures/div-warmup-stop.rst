Divider bench warm-up of a single modulus of 4
==============================================

The div bench's start was cut to one warm-up period of modulus 4 and a tail of
two 4s, which would have saved 24 of its 650 ring periods. The ring reaches its
full swing in its first cycle and its period within 0.3% in its second, and the
first three divided periods of the earlier runs counted 8 exactly, so one
warm-up period looked enough.

At tt the 5 ps run then stopped with "Timestep too small" 0.82 ns in, 3 ps after
the first divided edge, where the register first takes the bits. With the
warm-up of 8 the register takes modulus 8 at that edge, and with the warm-up of
4 it takes modulus 4, so another flip-flop switches there. The bench repeated
the run at 3.75 ps, and the tt run cost 251 CPU seconds against 227 before. At
ss, with the 6 ps cap, the same sequence ran through.

The bench keeps its warm-up of three periods of 8 and its tail of two 8s, with
which the CI run of 41d3644 and the runs in the cost note's last table ran
through at their first cap. The saving was 4% at best, and a stop near the
start costs a whole run.

Shown by the div bench at tt and ss at commit 228d496, and by the same deck at
tt run on its own, which stopped at the same time.
