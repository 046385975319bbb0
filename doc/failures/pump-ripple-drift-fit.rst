Ripple fit that moved with the window
=====================================

The pump bench first took the ripple by fitting an offset, a linear drift and
the 250 MHz cosine and sine together by least squares over one reference cycle.
A ramp is not orthogonal to the sine over a cycle, so the fit took part of the
pump's charge step into the drift. On one waveform (pump.sp, tt, 1 ps cap) the
figure moved from 0.0099 to 0.0121 mV as the window's start moved by 2.5 ns.

The bench now removes the line through the window's ends, as the cp_tran deck
does. A periodic ripple returns to its start value after whole periods, so that
line is the drift alone, and the same windows read 0.0093 to 0.0097 mV. The
ripple then equals the cycle's net charge over pi times C2 within 4% in every
sample at tt, and a test holds a charge staircase to h / pi wherever its step
falls in the window.
