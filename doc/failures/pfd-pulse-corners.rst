Detector pulse width outside 40 to 60 ps at ss and ff
=====================================================

The up and dn pulses at zero phase offset measure 47.2 ps at tt, 66.1 ps at ss and
35.0 ps at ff (offset testbench pfd_offsets, schematic). The ss and ff figures
are outside the 40 to 60 ps window.

The pulse is set by a chain of kit gates, and a gate delay moves by a factor of
about 1.9 between ff (0.735 V, -40 C) and ss (0.665 V, 125 C). The window allows
only 1.5, so no length of plain gate chain meets it at both ends. An RC delay
does not help, because rscale and cscale move in the same direction as the
transistors (a factor of 2.25 from ff to ss).

A fix would need a pulse-end delay that moves less than a gate over the
corners, for example the difference of two delays with different corner
behaviour, and it would have to keep the dead-zone result.

The window was not the detector's limit in ravspread architecture (Loop),
which asks for a pulse longer than the pump's switching at ff and short enough
for the ripple allocation at ss. The
detector of the project's own latches that replaced the kit-cell one meets
both at tt, ss, ff and the four crossings, with at least 17.3 ps over the
switching and 15.7 dB under the 0.25 mV allocation (Detector reset pulse,
Results), so the pulse is left as it is.
