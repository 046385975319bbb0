Settling run step cut by the comparators' clock load
====================================================

With the window comparators placed on vctrl and clocked by the reference, the settling run's first phase error read 89.5 ps where the ten-cycle transistor run read 99.9 ps, and the model's agreement with the settling run fell to 14.4% (loop bench, tt, schematic with the fitted oscillator and divider). The model against the transistor run still agreed within 6.4%.

The settling run passes the model's divided edge through a copy of the reference driver and places it 5 ps later than the 100 ps step, because both drivers carried the same load when that offset was set. The comparators' clock inputs now load the reference driver alone. Its delay to the detector rose to 36.5 ps, against 21.0 ps for the divided edge's driver, so the step seen at the detector lost 10.5 ps.

The settling deck now places a copy of the comparators on the divided clock's driver, enabled as the real ones and comparing a fixed level, so that it leaves vctrl alone. A 25 ns run of the deck read a first phase error of 100.4 ps, and 98.0, 94.2, 89.3 and 83.6 ps after it, against 99.9, 97.6, 94.0, 88.4 and 82.4 ps on transistors (tt).
