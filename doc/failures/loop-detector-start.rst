Detector state at the start of the loop runs
============================================

In the ten-cycle run at tt the phase error grew from 100 to 151 ps over the
first five cycles instead of falling from 100 ps, and vctrl fell 13 mV before
the first reference edge. The pump was sinking its full current from the first
picosecond. The divided clock starts high in the ring runs, because of the
state given to the divider's latches, and falls 76 ps later. With the feedback
side of the detector armed at the operating point, that high input set dn at
once, and dn stayed on until the first reference edge reset it. A run of the
model bench through the same deck showed the same start (vctrl down 15 mV,
the ring 0.75% slow in the first nanoseconds). An earlier detector started
clear, and its ten-cycle run fell from 100 to 55 ps.

Setting the state latches clear and the arm latches set as initial conditions
did not help, because the arm then matched the high input. The ten-cycle,
whole and settling decks now start the detector with both state latches
clear, both arm latches clear and the reset node low. Each side arms once its
input is low, which is the detector's behaviour after power-up.

A settling run at tt also failed its operating point once at the detector's
nodes, with a deck that differed from a passing one only in its step cap, and
the initial conditions above are meant to remove that freedom too.
