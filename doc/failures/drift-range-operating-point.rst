Drift range deck operating point at -40 C and 0.665 V
=====================================================

The first run of the drift range bench at tt stopped at 0.665 V and -40 C on
band 10 at mid-window. The operating point that starts the transient failed
after source stepping ("Transient op failed, timestep too small", trouble with
node vctrl), and the retries at half the step and with Gear failed the same
way, because they start from the same operating point.

The deck ran every point with ``rshunt=1e10`` added to its options line, as the
osc bench does for the same failure at ff with the passives high. That adds
under 0.1 nA at a node. Band 10 then ran at that place at the first attempt.

Shown by ``benches/drift.py --range --untracked --corner tt`` on the schematic,
before the ring had its tracking lines.
