Ring bias pull-up leaks into the filtered node
==============================================

The ring's power-down pull-up sat on the filtered bias node (vbp), behind the
1 MOhm filter resistor. Once ring_fast opened the bypass, its off-state
leakage, about 10 nA at ss, flowed through the filter resistor and moved vbp
by 13.6 mV over the filter's time constant, an estimated 4.3% of ring
frequency after the band search had ended.

The pull-up is now two transistors in series. While the ring is enabled, an
NMOS ties their middle node to vbpr, the diode side of the filter. The upper
half then leaks into the diode, whose resistance is low, and the lower half
has no voltage across it. While disabled, both halves pull vbp to vdd at once,
as before.

The operating points of the start-up deck with the bypass open now put vbp
1.10 mV from vbpr at ss and 0.21 mV at ff (start-up bench). The rest was
not traced. The likely path is the gate current of the fixed head, whose gate
is vbp. It moves the settled ring by -0.35% at ss, inside the 0.5% that the
band search allows.
