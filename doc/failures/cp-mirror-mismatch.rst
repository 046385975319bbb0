Pump current spread from threshold mismatch
===========================================

With 6.7 mV of threshold mismatch on every device, the first pump's Icp x R
spread from -30.5% to +57.0% over 30 seeded samples a corner (pump_mismatch
bench, schematic), and the loop analysis at those extremes gave 3.66 MHz of
bandwidth against the 4 MHz row.

Every mirror ran a unit of 3.44 uA in four fins, near weak inversion, where one
sigma of threshold moves the current by about 20%. The pump's mirror input and
each side of the replica were a single unit, so their offsets reached every
output unit unaveraged (17% and 14% a sigma in the one-sigma sensitivity run at
tt). The bias added 7.8% from its pair, its mirror load and its PMOS copies.

Every unit is now a stack of three on its own share of a resistor (24 kOhm a
unit in the pump, about 80 mV, and 30 kOhm in the bias, about 0.1 V), which
cuts the spread of each unit about 2.5 times. Units are separate instances so
that their offsets average. The pump's input and each side of the replica are
eight units, the bias core four and its output eight, and the bias pair sixteen
devices a side. The one-sigma sensitivity at tt is now 2.2% on the down current
and 2.6% on the up current. The locked Icp x R (the weaker of up and down) lies
within -6.2% and +2.8% of each corner's nominal over 30 samples, and the loop
analysis at the extremes gives 4.77 to 8.20 MHz at tt, ss and ff (pump_mismatch
bench).
