model detector, reset pulse at zero phase offset into the pump
.include header.spice
.include cells.spice

* fb offset against the reference, set per run
.param offset=0 tstop=4.7n

.options method=trap
* ramp the supply, because the kit cells can fail the operating point at ff
vdd vdd 0 pwl(0 0 200p {vdd})
vss vss 0 0

* reference and fb at 250 MHz through kit buffers, the second rising edge measured
vref_src ref_src 0 pulse(0 {vdd} 0.4n 20p 20p 1.98n 4n)
vfb_src fb_src 0 pulse(0 {vdd} {0.4n+offset} 20p 20p 1.98n 4n)
xref_buf vss vdd ref_src ref BUFx2_ASAP7_75t_L
xfb_buf vss vdd fb_src fb BUFx2_ASAP7_75t_L

* detector into the pump at mid window
xpfd vdd vss ref fb up up_b dn dn_b pfd
xb vdd vss vdd iref bias
xp vdd vss iref up up_b dn dn_b vdd vdd vss vss vctrl cp
vvc vctrl 0 {vdd/2}
cwiref iref 0 {cwire}
cwup up 0 {cwire}
cwupb up_b 0 {cwire}
cwdn dn 0 {cwire}
cwdnb dn_b 0 {cwire}

.options gmin=1e-10 rshunt=1e10
.tran 1p {tstop} 0 5p

* pulse widths and the pump charge of the second cycle
.meas tran up_width trig v(up) val={0.5*vdd} rise=1 td=4.2n targ v(up) val={0.5*vdd} fall=1 td=4.2n
.meas tran dn_width trig v(dn) val={0.5*vdd} rise=1 td=4.2n targ v(dn) val={0.5*vdd} fall=1 td=4.2n
.meas tran charge integ i(vvc) from=4.2n to=4.7n
.end
