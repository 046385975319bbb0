Control path clamped by the filtered reference
==============================================

To scale the control current with the tracking code, the lower device of the
control head (Nhc2, 32 fins) and the upper device of the control sink (Nsk1,
32 fins) were moved from vcp and vcn onto the filtered ring-bias reference
(vbp, and vbn from a new diode). At code 128 the ring then no longer matched
the ring without tracking. On bands 0, 11 and 31 at tt (schematic, ring.py
development bench, 2 ps step, 14 periods) the frequency at mid-window agreed
within 0.03%, but Kvco fell by 69% at vctrl 0.20 V and by 46% at 0.50 V, and
the frequency moved by +1.5 to +2.2% at 0.20 V and -0.6 to -0.9% at 0.50 V.

The device on the filtered reference saturates before the control device does.
At the bottom of the window vcn is high and the sink's current is set by Nsk1
alone, and at the top the head's current is set by Nhc2, so vctrl no longer
reaches the ring near either edge. Widening both devices to 88 fins removed the
clamp but raised Kvco at mid-window by 52%, because the vcp device then works
without its series half. No size kept both the shape of the tuning line and a
useful share of the scaling.

Both devices are back on vcp and vcn with 44 fins, as in the ring without
tracking, and the last device of the DAC's fixed stack went from 32 to 27 fins.
Code 128 now agrees with the ring without tracking within 0.06% in frequency
and 0.3% in Kvco at 0.20, 0.35 and 0.50 V on bands 0, 11 and 31.

The control current no longer follows the code. With the control head on vcp,
Kvco/f on band 11 at mid-window is 0.989 /V at code 0, 0.545 /V at code 128
and 0.420 /V at code 255 (tt, schematic), against 0.590, 0.538 and 0.477 /V
with the clamped path. A control head and sink split into segments switched by
the same thermometer lines, in parallel on vcp and vcn, would scale the
control current without changing the tuning line's shape. It is not built.
