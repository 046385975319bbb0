Degenerated amplifier load starves the pair at ss
=================================================

Degenerating the bias amplifier's mirror load by 60 mV raised nd by the same
amount. At ss (125 C) the PMOS pair's tail sits near 0.35 V, so the pair device
on the nd side was left with about 70 mV across it, and the systematic offset
of the amplifier grew to 5.6 mV, which moved Icp x R by 2.4% (bias_icpr deck).

The load resistors are now 7.5 kOhm on each side (about 13 mV), and the load is
four stacked pairs a side so that its mismatch averages instead. The offset is
within 2.3 mV at tt, ss and ff and 3.9 mV at ss and -40 C (bias_dc deck).
