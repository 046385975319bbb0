Ring frequency follows the drive of the control lines
=====================================================

To save CPU time, the logic's static control lines were driven through a
resistor and a wire capacitance instead of kit buffers. The ring then ran at a
frequency that depended on that resistance. In open-loop runs of the whole
loop at vctrl 0.3641 V (tt), the ring ran at -6 ppm from 3.0 GHz with every
line through 1 kOhm and 5 fF, and at -1709 ppm with every line through 5 kOhm
and 10 fF. With kit buffers on every line it ran within 66 ppm of the 1 kOhm
case (open-loop runs at 0.3705 V, tt).

vco_en was suspected first, because the ring's bias reference takes its gate
drive from vco_en through Rsoft. An inverter pair inside the oscillator now
restores vco_en to the rails before Rsoft and the pull-up gate, but with it
alone the ring still ran 1205 ppm slower behind 5 kOhm than behind 1 kOhm
(open-loop runs, band 11, 0.3641 V, tt, 5 fF on each line). The band lines
were the main path (see vco-band-line-drive.rst), and each band bit now has
its own inverter pair inside the oscillator too. The ring then ran at
+1420.2 ppm behind both 1 kOhm and 5 kOhm, equal to 0.1 ppm.

Every loop run now drives its static control lines through 1 kOhm and 5 fF,
and no kit buffer is left on them.
