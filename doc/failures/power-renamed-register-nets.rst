Register outputs renamed by the flow
====================================

With the half profile table the power bench's estimate of the logic rose from 1.339 to 1.425 mW, although the logic had lost a quarter of its cells (power bench at tt, `signoff sim` at 860f413 and at a5011f3). By cell group the clock tree and the profile's registers fell, and the unnamed combinational cells rose from 0.129 to 0.470 mW. The cells that drew most sat in the slope multiplier behind the profile's difference register.

The bench annotates the toggles counted in Icarus by net name. The flow drives most register outputs onto renamed nets (the difference register's QN pins drive nets such as _00777_), so only 358 of the 2,975 counted signals reached the netlist, and OpenSTA propagated its own activity into the rest. The half table's new fetch register changed what that propagation reached, and the estimate moved with it.

The power script now takes a counted signal that names no net from the registers that hold it (the flow keeps a register's name, as in profile.difference[8]$_DFF_PN0_), and sets the activity on the nets that their outputs drive, with the duty inverted on a QN pin. 1,128 of the 2,975 counted signals then reach the netlist, 770 of them through registers. On the same saved runs OpenSTA gave 1.021 mW with the half table and 1.409 mW with the 64-entry table (`sta` with benches/power.tcl of 564afa8), and the sign-off run of 35dd226 gave 1.021 mW. tests/test_power.py runs the script on a one-register netlist whose output net is renamed.
