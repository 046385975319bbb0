Track block kickback above 0.1 mV at ff
=======================================

With vctrl held at each tap through the loop filter of circuits/lpf.sp (track
development bench, trackbench.py, schematic), the comparators moved vctrl by
0.125 mV at the upper tap at ff, 0.100 mV at the middle tap and 0.082 mV at
the lower tap, against at most 0.085 mV at tt and 0.064 mV at ss. The limit
is 0.1 mV.

The kick is a step, not a spike. The input pairs take their channel charge
from vctrl when the tail turns on at the rising clock edge, hold it through
the decision and return it at the falling edge, so vctrl carries a 250 MHz
square wave. Halving the three tails to 2 fins left it at 0.125 mV, because
the charge is set by the input devices and not by the tail.

The comparators now take vctrl through Rin (100 kOhm) onto Cin (200 fF), the
same capacitance that each tap holds. The charge is then drawn from Cin, and
vctrl sees only what passes Rin in half a cycle. The kickback at ff fell to
0.009 mV at the upper tap, 0.007 mV at the middle and 0.006 mV at the lower
tap. Rin and Cin delay vctrl at the comparators by 20 ns, five reference
cycles, which is short beside the tracker's interval of 512 cycles.
