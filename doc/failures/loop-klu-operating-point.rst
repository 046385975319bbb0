Loop decks' operating point with KLU
=====================================

Failure
-------

In the CI run of 41d3644 the loop bench ran its ten-cycle run at ff and its
settling run at ss a second time without KLU. Both first attempts had stopped
before their first time point. The same two stops came back on commit 860f413
(``signoff sim signoff/ravspread.toml loop --corner ff`` and ``--corner ss``,
schematic). In both logs the first Newton solve of the operating point found a
singular matrix at the internal drain node of the detector's reset driver
(``xpfd.nr8n#di``). Dynamic and true gmin stepping and source stepping then
failed on the same node, and so did the transient operating point.

Cause
-----

In every loop deck, and in the model bench's block decks, the first Newton
solve of the operating point meets a singular matrix at an internal node of
one FinFET (a drain node or the thermal node of the kit's model), and gmin
stepping has to recover it. The OSDI device load starts each solve from the
previous iterate, so every later solve starts from the voltages of the
diverged one (see the note "Detector of the project's own latches still needs
a short step"). With the default sparse solver gmin stepping always
recovered. With KLU, which has no absolute pivot threshold, it recovered or
failed with small changes to the deck.

The two decks that had stopped were cut to 0.3 ns and run with ngspice at
their failing caps, once as written and once each with the aimed vctrl moved
by -2, -1, +0.5, +1, +1.5 and +2 mV.

| start | ten-cycle run, ff | settling run, ss |
|---|---|---|
| as before, KLU | 3 of 7 stopped | 2 of 7 stopped |
| as before, default solver | 0 of 7 stopped | 0 of 7 stopped |
| KLU with gmin stepping by factors of 3 | 1 of 7 stopped | 0 of 7 stopped |
| the detector given as .nodeset in place of .ic, KLU | 0 of 7 stopped | 0 of 7 stopped |
| every node given as .nodeset from the default solver's operating point, KLU | 0 of 7 stopped | 0 of 7 stopped |

The .nodeset start of the detector is no fix. The detector's arm latches then
settled to a different state in the ten-cycle run: at ff the run miscounted
with -832 fC from the pump, and at tt the model disagreed with it by 46.6%
(``signoff sim signoff/ravspread.toml loop`` at ab2e786). A deck with no .ic
at all also stopped.

Fix
---

Each KLU run of the loop bench (the open-loop aims, the ten-cycle run and the
settling run) first runs its own deck up to the operating point and reads
every node voltage from it. The KLU run then gives each node that its .ic
lines leave free as a .nodeset, so its first Newton solve starts at the
solution, shows no singular matrix and needs no gmin stepping. The waveforms
are those of the default solver's start: the ff ten-cycle deck matched it to
the printed digits over its first 3 ns (vctrl and the output edges), and the
first ten phase errors of the ss settling run matched to 0.01 ps (+102.05 to
+60.64 ps).

The default solver is no cure on its own. At tt it failed the open-loop
deck's operating point, which KLU solves. The hint is therefore searched with
the default solver and then with KLU, and the solver that solved a deck is
tried first for that deck's next run. A solved hint costs 3 to 10 CPU seconds
a run, and a failed search about 33 (the first open-loop run at tt).

A repeat without KLU stays as a guard. It now repeats only the run that
stopped, where the ring runs used to repeat the aim as well, and it prints a
line starting with "REPEATED RUN". The bench ends its transistor part by
saying whether any run was repeated.

With this start the loop bench ran every run on its first attempt at tt, ss
and ff (``signoff sim signoff/ravspread.toml loop --corner X -j 2`` at
3b01494, schematic). Its figures are those of the README's table from the
CI run of 41d3644 to the printed digits, except the model agreement at ff,
5.65% against 5.7%, where the CI run's ten-cycle run had run without KLU. It
took 743, 667 and 974 CPU seconds at tt, ss and ff,
against 734, 743 and 1,168 in that CI run.
