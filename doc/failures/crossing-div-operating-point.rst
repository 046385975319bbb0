Divider bench operating point when cold
=======================================

At ss and -40 C the div bench stopped before its first time point. The
operating point failed with trap at both of its step caps and with Gear order
2, with singular-matrix warnings inside the third divider cell and the ring
(``make crossings``, schematic). The bench's deck had neither gmin nor rshunt on
its options line.

With ``rshunt=1e10`` added, which puts under 0.1 nA on a node, the operating
point converged at that case, as it did in the osc bench at ff with the
passives high. The deck now carries it at every corner.

Shown by the div bench's deck at ss and -40 C, run for 2 ns with and without
the shunt.
