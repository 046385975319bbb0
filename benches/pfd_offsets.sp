PFD pulse widths over phase offset
.include header.spice
.include cells.spice
.include $ROOT/benches/refdrv.sp

.param tmax=1p
.options method=trap

* supplies, ramped from zero so that no operating point is needed
vdd vdd 0 pwl(0 0 200p {vdd})
vss vss 0 0
ven bias_en 0 pwl(0 0 200p {vdd})

* Drive reference and feedback at 250 MHz. Three cycles at zero offset settle
* the latches and the pump's bias, then each cycle moves fb by the next offset
* (-100 to +100 ps).
vref_src ref_src 0 pwl(
+ 0 0 1000p 0 1020p {vdd} 3000p {vdd} 3020p 0 5000p 0 5020p {vdd} 7000p {vdd}
+ 7020p 0 9000p 0 9020p {vdd} 11000p {vdd} 11020p 0 13000p 0 13020p {vdd} 15000p {vdd}
+ 15020p 0 17000p 0 17020p {vdd} 19000p {vdd} 19020p 0 21000p 0 21020p {vdd} 23000p {vdd}
+ 23020p 0 25000p 0 25020p {vdd} 27000p {vdd} 27020p 0 29000p 0 29020p {vdd} 31000p {vdd}
+ 31020p 0 33000p 0 33020p {vdd} 35000p {vdd} 35020p 0 37000p 0 37020p {vdd} 39000p {vdd}
+ 39020p 0 41000p 0 41020p {vdd} 43000p {vdd} 43020p 0 45000p 0 45020p {vdd} 47000p {vdd}
+ 47020p 0)
vfb_src fb_src 0 pwl(
+ 0 0 1000p 0 1020p {vdd} 3000p {vdd} 3020p 0 5000p 0 5020p {vdd} 7000p {vdd}
+ 7020p 0 9000p 0 9020p {vdd} 11000p {vdd} 11020p 0 12900p 0 12920p {vdd} 14900p {vdd}
+ 14920p 0 16980p 0 17000p {vdd} 18980p {vdd} 19000p 0 20995p 0 21015p {vdd} 22995p {vdd}
+ 23015p 0 24999p 0 25019p {vdd} 26999p {vdd} 27019p 0 29000p 0 29020p {vdd} 31000p {vdd}
+ 31020p 0 33001p 0 33021p {vdd} 35001p {vdd} 35021p 0 37005p 0 37025p {vdd} 39005p {vdd}
+ 39025p 0 41020p 0 41040p {vdd} 43020p {vdd} 43040p 0 45100p 0 45120p {vdd} 47100p {vdd}
+ 47120p 0)

* give the clocks real edges
xref_drv vdd vss ref_src ref refdrv
xfb_drv vdd vss fb_src fb refdrv

* test the detector
xpfd vdd vss ref fb up up_b dn dn_b pfd

* load it with the pump's steering switches, vctrl held at mid window, where
* the source's current is the pump's output
xbias vdd vss bias_en iref bias
xcp vdd vss iref up up_b dn dn_b vdd vdd vdd vdd vctrl cp
vctrl vctrl 0 {vdd/2}
cw1 ref 0 {cwire}
cw2 fb 0 {cwire}
cw3 up 0 {cwire}
cw4 up_b 0 {cwire}
cw5 dn 0 {cwire}
cw6 dn_b 0 {cwire}
cw7 iref 0 {cwire}
cw8 ref_src 0 {cwire}
cw9 fb_src 0 {cwire}

.tran 1p 49000p 0 {tmax} uic

* input edges at the detector, 10% to 90%
.meas tran ref_rise trig v(ref) val={0.1*vdd} rise=1 td=12500p targ v(ref) val={0.9*vdd} rise=1 td=12500p
.meas tran ref_fall trig v(ref) val={0.9*vdd} fall=1 td=12500p targ v(ref) val={0.1*vdd} fall=1 td=12500p
.meas tran fb_rise trig v(fb) val={0.1*vdd} rise=1 td=12500p targ v(fb) val={0.9*vdd} rise=1 td=12500p
.meas tran fb_fall trig v(fb) val={0.9*vdd} fall=1 td=12500p targ v(fb) val={0.1*vdd} fall=1 td=12500p

* fb offset -100 ps
.meas tran up_m100 trig v(up) val={0.5*vdd} rise=1 td=12500p targ v(up) val={0.5*vdd} fall=1 td=12500p
.meas tran dn_m100 trig v(dn) val={0.5*vdd} rise=1 td=12500p targ v(dn) val={0.5*vdd} fall=1 td=12500p
.meas tran reset_m100 trig v(xpfd.rst) val={0.5*vdd} rise=1 td=12500p targ v(xpfd.rst) val={0.5*vdd} fall=1 td=12500p
.meas tran net_m100 param='(up_m100-dn_m100)*1e12'
.meas tran q_m100 integ i(vctrl) from=12500p to=16500p
.meas tran upskewr_m100 trig v(up_b) val={0.5*vdd} fall=1 td=12500p targ v(up) val={0.5*vdd} rise=1 td=12500p
.meas tran upskewf_m100 trig v(up_b) val={0.5*vdd} rise=1 td=12500p targ v(up) val={0.5*vdd} fall=1 td=12500p
.meas tran dnskewr_m100 trig v(dn_b) val={0.5*vdd} fall=1 td=12500p targ v(dn) val={0.5*vdd} rise=1 td=12500p
.meas tran dnskewf_m100 trig v(dn_b) val={0.5*vdd} rise=1 td=12500p targ v(dn) val={0.5*vdd} fall=1 td=12500p
* fb offset -20 ps
.meas tran up_m20 trig v(up) val={0.5*vdd} rise=1 td=16500p targ v(up) val={0.5*vdd} fall=1 td=16500p
.meas tran dn_m20 trig v(dn) val={0.5*vdd} rise=1 td=16500p targ v(dn) val={0.5*vdd} fall=1 td=16500p
.meas tran reset_m20 trig v(xpfd.rst) val={0.5*vdd} rise=1 td=16500p targ v(xpfd.rst) val={0.5*vdd} fall=1 td=16500p
.meas tran net_m20 param='(up_m20-dn_m20)*1e12'
.meas tran q_m20 integ i(vctrl) from=16500p to=20500p
.meas tran upskewr_m20 trig v(up_b) val={0.5*vdd} fall=1 td=16500p targ v(up) val={0.5*vdd} rise=1 td=16500p
.meas tran upskewf_m20 trig v(up_b) val={0.5*vdd} rise=1 td=16500p targ v(up) val={0.5*vdd} fall=1 td=16500p
.meas tran dnskewr_m20 trig v(dn_b) val={0.5*vdd} fall=1 td=16500p targ v(dn) val={0.5*vdd} rise=1 td=16500p
.meas tran dnskewf_m20 trig v(dn_b) val={0.5*vdd} rise=1 td=16500p targ v(dn) val={0.5*vdd} fall=1 td=16500p
* fb offset -5 ps
.meas tran up_m5 trig v(up) val={0.5*vdd} rise=1 td=20500p targ v(up) val={0.5*vdd} fall=1 td=20500p
.meas tran dn_m5 trig v(dn) val={0.5*vdd} rise=1 td=20500p targ v(dn) val={0.5*vdd} fall=1 td=20500p
.meas tran reset_m5 trig v(xpfd.rst) val={0.5*vdd} rise=1 td=20500p targ v(xpfd.rst) val={0.5*vdd} fall=1 td=20500p
.meas tran net_m5 param='(up_m5-dn_m5)*1e12'
.meas tran q_m5 integ i(vctrl) from=20500p to=24500p
.meas tran upskewr_m5 trig v(up_b) val={0.5*vdd} fall=1 td=20500p targ v(up) val={0.5*vdd} rise=1 td=20500p
.meas tran upskewf_m5 trig v(up_b) val={0.5*vdd} rise=1 td=20500p targ v(up) val={0.5*vdd} fall=1 td=20500p
.meas tran dnskewr_m5 trig v(dn_b) val={0.5*vdd} fall=1 td=20500p targ v(dn) val={0.5*vdd} rise=1 td=20500p
.meas tran dnskewf_m5 trig v(dn_b) val={0.5*vdd} rise=1 td=20500p targ v(dn) val={0.5*vdd} fall=1 td=20500p
* fb offset -1 ps
.meas tran up_m1 trig v(up) val={0.5*vdd} rise=1 td=24500p targ v(up) val={0.5*vdd} fall=1 td=24500p
.meas tran dn_m1 trig v(dn) val={0.5*vdd} rise=1 td=24500p targ v(dn) val={0.5*vdd} fall=1 td=24500p
.meas tran reset_m1 trig v(xpfd.rst) val={0.5*vdd} rise=1 td=24500p targ v(xpfd.rst) val={0.5*vdd} fall=1 td=24500p
.meas tran net_m1 param='(up_m1-dn_m1)*1e12'
.meas tran q_m1 integ i(vctrl) from=24500p to=28500p
.meas tran upskewr_m1 trig v(up_b) val={0.5*vdd} fall=1 td=24500p targ v(up) val={0.5*vdd} rise=1 td=24500p
.meas tran upskewf_m1 trig v(up_b) val={0.5*vdd} rise=1 td=24500p targ v(up) val={0.5*vdd} fall=1 td=24500p
.meas tran dnskewr_m1 trig v(dn_b) val={0.5*vdd} fall=1 td=24500p targ v(dn) val={0.5*vdd} rise=1 td=24500p
.meas tran dnskewf_m1 trig v(dn_b) val={0.5*vdd} rise=1 td=24500p targ v(dn) val={0.5*vdd} fall=1 td=24500p
* fb offset 0 ps
.meas tran up_p0 trig v(up) val={0.5*vdd} rise=1 td=28500p targ v(up) val={0.5*vdd} fall=1 td=28500p
.meas tran dn_p0 trig v(dn) val={0.5*vdd} rise=1 td=28500p targ v(dn) val={0.5*vdd} fall=1 td=28500p
.meas tran reset_p0 trig v(xpfd.rst) val={0.5*vdd} rise=1 td=28500p targ v(xpfd.rst) val={0.5*vdd} fall=1 td=28500p
.meas tran net_p0 param='(up_p0-dn_p0)*1e12'
.meas tran q_p0 integ i(vctrl) from=28500p to=32500p
.meas tran upskewr_p0 trig v(up_b) val={0.5*vdd} fall=1 td=28500p targ v(up) val={0.5*vdd} rise=1 td=28500p
.meas tran upskewf_p0 trig v(up_b) val={0.5*vdd} rise=1 td=28500p targ v(up) val={0.5*vdd} fall=1 td=28500p
.meas tran dnskewr_p0 trig v(dn_b) val={0.5*vdd} fall=1 td=28500p targ v(dn) val={0.5*vdd} rise=1 td=28500p
.meas tran dnskewf_p0 trig v(dn_b) val={0.5*vdd} rise=1 td=28500p targ v(dn) val={0.5*vdd} fall=1 td=28500p
* fb offset 1 ps
.meas tran up_p1 trig v(up) val={0.5*vdd} rise=1 td=32500p targ v(up) val={0.5*vdd} fall=1 td=32500p
.meas tran dn_p1 trig v(dn) val={0.5*vdd} rise=1 td=32500p targ v(dn) val={0.5*vdd} fall=1 td=32500p
.meas tran reset_p1 trig v(xpfd.rst) val={0.5*vdd} rise=1 td=32500p targ v(xpfd.rst) val={0.5*vdd} fall=1 td=32500p
.meas tran net_p1 param='(up_p1-dn_p1)*1e12'
.meas tran q_p1 integ i(vctrl) from=32500p to=36500p
.meas tran upskewr_p1 trig v(up_b) val={0.5*vdd} fall=1 td=32500p targ v(up) val={0.5*vdd} rise=1 td=32500p
.meas tran upskewf_p1 trig v(up_b) val={0.5*vdd} rise=1 td=32500p targ v(up) val={0.5*vdd} fall=1 td=32500p
.meas tran dnskewr_p1 trig v(dn_b) val={0.5*vdd} fall=1 td=32500p targ v(dn) val={0.5*vdd} rise=1 td=32500p
.meas tran dnskewf_p1 trig v(dn_b) val={0.5*vdd} rise=1 td=32500p targ v(dn) val={0.5*vdd} fall=1 td=32500p
* fb offset 5 ps
.meas tran up_p5 trig v(up) val={0.5*vdd} rise=1 td=36500p targ v(up) val={0.5*vdd} fall=1 td=36500p
.meas tran dn_p5 trig v(dn) val={0.5*vdd} rise=1 td=36500p targ v(dn) val={0.5*vdd} fall=1 td=36500p
.meas tran reset_p5 trig v(xpfd.rst) val={0.5*vdd} rise=1 td=36500p targ v(xpfd.rst) val={0.5*vdd} fall=1 td=36500p
.meas tran net_p5 param='(up_p5-dn_p5)*1e12'
.meas tran q_p5 integ i(vctrl) from=36500p to=40500p
.meas tran upskewr_p5 trig v(up_b) val={0.5*vdd} fall=1 td=36500p targ v(up) val={0.5*vdd} rise=1 td=36500p
.meas tran upskewf_p5 trig v(up_b) val={0.5*vdd} rise=1 td=36500p targ v(up) val={0.5*vdd} fall=1 td=36500p
.meas tran dnskewr_p5 trig v(dn_b) val={0.5*vdd} fall=1 td=36500p targ v(dn) val={0.5*vdd} rise=1 td=36500p
.meas tran dnskewf_p5 trig v(dn_b) val={0.5*vdd} rise=1 td=36500p targ v(dn) val={0.5*vdd} fall=1 td=36500p
* fb offset 20 ps
.meas tran up_p20 trig v(up) val={0.5*vdd} rise=1 td=40500p targ v(up) val={0.5*vdd} fall=1 td=40500p
.meas tran dn_p20 trig v(dn) val={0.5*vdd} rise=1 td=40500p targ v(dn) val={0.5*vdd} fall=1 td=40500p
.meas tran reset_p20 trig v(xpfd.rst) val={0.5*vdd} rise=1 td=40500p targ v(xpfd.rst) val={0.5*vdd} fall=1 td=40500p
.meas tran net_p20 param='(up_p20-dn_p20)*1e12'
.meas tran q_p20 integ i(vctrl) from=40500p to=44500p
.meas tran upskewr_p20 trig v(up_b) val={0.5*vdd} fall=1 td=40500p targ v(up) val={0.5*vdd} rise=1 td=40500p
.meas tran upskewf_p20 trig v(up_b) val={0.5*vdd} rise=1 td=40500p targ v(up) val={0.5*vdd} fall=1 td=40500p
.meas tran dnskewr_p20 trig v(dn_b) val={0.5*vdd} fall=1 td=40500p targ v(dn) val={0.5*vdd} rise=1 td=40500p
.meas tran dnskewf_p20 trig v(dn_b) val={0.5*vdd} rise=1 td=40500p targ v(dn) val={0.5*vdd} fall=1 td=40500p
* fb offset 100 ps
.meas tran up_p100 trig v(up) val={0.5*vdd} rise=1 td=44500p targ v(up) val={0.5*vdd} fall=1 td=44500p
.meas tran dn_p100 trig v(dn) val={0.5*vdd} rise=1 td=44500p targ v(dn) val={0.5*vdd} fall=1 td=44500p
.meas tran reset_p100 trig v(xpfd.rst) val={0.5*vdd} rise=1 td=44500p targ v(xpfd.rst) val={0.5*vdd} fall=1 td=44500p
.meas tran net_p100 param='(up_p100-dn_p100)*1e12'
.meas tran q_p100 integ i(vctrl) from=44500p to=48500p
.meas tran upskewr_p100 trig v(up_b) val={0.5*vdd} fall=1 td=44500p targ v(up) val={0.5*vdd} rise=1 td=44500p
.meas tran upskewf_p100 trig v(up_b) val={0.5*vdd} rise=1 td=44500p targ v(up) val={0.5*vdd} fall=1 td=44500p
.meas tran dnskewr_p100 trig v(dn_b) val={0.5*vdd} fall=1 td=44500p targ v(dn) val={0.5*vdd} rise=1 td=44500p
.meas tran dnskewf_p100 trig v(dn_b) val={0.5*vdd} rise=1 td=44500p targ v(dn) val={0.5*vdd} fall=1 td=44500p
.end
