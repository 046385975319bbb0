Band search tie with a stopped oscillator
=========================================

With no divided clock every band counts 0. The first sequencer compared the sixth count with the fifth and kept the fifth band unless the sixth was strictly nearer, so the search ended on band 1 and the failure was reported by the gain step (cause 2) rather than at the end of the bank (sequencer_tb, dead oscillator case). The same rule decided every tie between two bands with equal counts.

A tie now goes to the band counted last. After a dropped fifth step that is the next faster band, so a stopped oscillator ends on band 0, whose gain counts of 0 cannot reach the target, and fails there with cause 1. sequencer_tb and ravspread_logic_tb check that case, and the sweep accepts either band of a tie as long as its count is as near the target as any other band's.
