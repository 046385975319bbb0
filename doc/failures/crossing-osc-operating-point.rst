Oscillator bench operating point at ff with the passives high
=============================================================

At ff (0.735 V, -40 C) with R and C x 1.2 the osc bench stopped in bands 8, 11
and 13. The operating point that starts each band's transient, with the ring
node a1 held at 0 V by the deck's initial condition, returned NaN on every node,
and ngspice reported "Transient op failed". Band 11 ran at half the step, and
bands 8 and 13 failed again with Gear, so the bench exited with no figures. The
same bench runs every band at the ff corner itself, where only the resistors
and capacitors differ (x 0.8).

The ring works at this case. Band 8 alone, with the same deck and
``rshunt=1e10`` added to its options, ran at 3.74 GHz at vctrl = 0.20 V and
4.35 GHz at vdd - 0.20 V, and so did the deck with the initial condition at
0.05 V instead of 0 V. With the initial condition left out the operating point
converged too, but band 13 then started too late to give three periods at its
first level. The stop is a convergence failure of the operating point, not of
the oscillator.

The fix is in the bench: ``rshunt=1e10`` on the deck's option line, as the
cp_dc and bias decks have, which adds under 0.1 nA at a node. A copy of the
bench with only that change ran every band at this case with trap on the first
attempt, in 172 CPU seconds: 1.796 to 6.041 GHz inside the window and a smallest
overlap of 7.73%, which meets range_low, range_high and band_overlap. The bench
now carries that option.

Shown by the osc bench at ff with rscale = 1.2 and cscale = 1.2 on the
schematic.
