Divider bench's ss step cap at the cold crossing
================================================

The div bench's 6 ps cap at ss was chosen at the ss corner itself, 0.665 V and
125 C, where the ring runs at 3.82 GHz. At the crossing of ss and -40 C the ring
runs at 4.49 GHz, 17% faster, with faster divider edges. There the 6 ps run
stopped with "Timestep too small" after 13 CPU seconds, and the bench repeated
it at 4.5 ps, which ran with every period counted right in 238 CPU seconds
(``signoff sim signoff/ravspread.toml div --corner ss --at temp=-40 -j 1`` at
commit 11a1811, schematic).

The cap was set by the process alone, so every crossing of a process took that
process's cap, whatever the temperature, supply or passives did to the ring's
speed. The passives at 0.8 speed the ring at ss further still.

The bench now takes the longer cap only at a corner's own values of
temperature, supply, rscale, cscale and cwire, and any crossing of ss runs at
the 5 ps cap that ran there before. The caps at tt and ff are the same at their
corners and their crossings.

Shown by the div bench at ss and -40 C at commits 11a1811 and 4e602df.
