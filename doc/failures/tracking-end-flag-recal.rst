Code-end flag left set by a new calibration
===========================================

In the tracking bench's end_recal case (tt, spread off, the ring slowed in
0.5% steps to 70% of its frequency with TRACK.recal set), the code reached 255,
track_end was set and a new calibration started from code 128 and locked on
band 3 within 0.4 ppm of 3.0 GHz. STATUS still read track_end set afterwards
(0x00c9), where the register interface says that a new calibration clears it.

The tracker clears track_end only when the status register is read, and a
calibration started by the tracker keeps the ring on. Clearing the flag at the
restart would lose it before software could see it, because the recalibration
takes about 5 us and a driver polls STATUS for lock in that time. The register
map now says that track_end stays set through the calibration it starts and is
cleared only by a read of STATUS. The case expects the flag set after the
relock and clear after the read that showed it, and passes.

An earlier version of the testbench sampled the read data at the falling edge
after the read's rising edge. That edge also clears the flag, so the read
showed it clear. The testbench now samples at the rising edge, as the register
map describes for the combinational read data.
