PFD pulse against the pump's switching
.include header.spice
.include cells.spice
.include $ROOT/benches/refdrv.sp

.param tmax=1p

* trim code, one bit a line
.param icp0=1
.param icp1=1
.param icp2=1

.options method=trap

* supplies, ramped from zero so that no operating point is needed
vdd vdd 0 pwl(0 0 200p {vdd})
vss vss 0 0
ven bias_en 0 pwl(0 0 200p {vdd})
vc0 icp0 0 pwl(0 0 200p {icp0*vdd})
vc1 icp1 0 pwl(0 0 200p {icp1*vdd})
vc2 icp2 0 pwl(0 0 200p {icp2*vdd})

* Drive reference and feedback at 250 MHz. Three cycles at zero offset settle
* the latches and the pump's bias. The fourth cycle has fb 500 ps late and the
* fifth 500 ps early, so each source runs alone long enough to settle. The
* sixth is at zero offset again.
vref_src ref_src 0 pwl(
+ 0 0 1000p 0 1020p {vdd} 3000p {vdd} 3020p 0 5000p 0 5020p {vdd} 7000p {vdd}
+ 7020p 0 9000p 0 9020p {vdd} 11000p {vdd} 11020p 0 13000p 0 13020p {vdd} 15000p {vdd}
+ 15020p 0 17000p 0 17020p {vdd} 19000p {vdd} 19020p 0 21000p 0 21020p {vdd} 23000p {vdd}
+ 23020p 0)
vfb_src fb_src 0 pwl(
+ 0 0 1000p 0 1020p {vdd} 3000p {vdd} 3020p 0 5000p 0 5020p {vdd} 7000p {vdd}
+ 7020p 0 9000p 0 9020p {vdd} 11000p {vdd} 11020p 0 13500p 0 13520p {vdd} 15500p {vdd}
+ 15520p 0 16500p 0 16520p {vdd} 18500p {vdd} 18520p 0 21000p 0 21020p {vdd} 23000p {vdd}
+ 23020p 0)

* give the clocks real edges
xref_drv vdd vss ref_src ref refdrv
xfb_drv vdd vss fb_src fb refdrv

* detector into the pump, vctrl held at mid window
xpfd vdd vss ref fb up up_b dn dn_b pfd
xbias vdd vss bias_en iref bias
xcp vdd vss iref up up_b dn dn_b vdd icp0 icp1 icp2 vctrl cp
vctrl vctrl 0 {vdd/2}

* wire load
cw1 ref 0 {cwire}
cw2 fb 0 {cwire}
cw3 up 0 {cwire}
cw4 up_b 0 {cwire}
cw5 dn 0 {cwire}
cw6 dn_b 0 {cwire}
cw7 iref 0 {cwire}
cw8 ref_src 0 {cwire}
cw9 fb_src 0 {cwire}

.tran 1p 23500p 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(up) v(up_b) v(dn) v(dn_b) i(vctrl)
run
wrdata switch.txt v(up) v(up_b) v(dn) v(dn_b) i(vctrl)
rusage totcputime
.endc
.end
