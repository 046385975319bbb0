ravspread pump ripple at 3.0 GHz, detector, pump, bias, filter and window comparators on transistors
.include header.spice
.include cells.spice
.include $ROOT/benches/refdrv.sp

* run length and step cap outside the step grid
* One cycle is measured, from 0.25 ns before the first reference edge.
.param stop=4.25n
.param maxstep=50p
.param refstart=0.5n

* divided clock against the reference, positive when it comes late
.param offset=0

* lock point at this corner: trim code, one bit a line, and control voltage
.param icp0=1
.param icp1=1
.param icp2=0
.param vctrl0=0.3594

* loop filter
.param rfilter=8.5k
.param c1filter=32p
.param c2filter=2.4p

* control-line driver
.param rline=1k
.param cline=5f

vsup vdd 0 {vdd}

* reference and divided clock, each through the reference driver
vref refsrc 0 pulse(0 {vdd} {refstart} 20p 20p 1.98n 4n)
rref refsrc refin 200
xref vdd 0 refin ref_clk refdrv
vfb fbsrc 0 pulse(0 {vdd} {refstart+offset} 20p 20p 1.98n 4n)
rfb fbsrc fbin 200
xfb vdd 0 fbin fb_clk refdrv

* step grid, a breakpoint every 4 ps from 20 ps before each rising edge to 400 ps
* after it, and from 20 ps before each falling edge to 200 ps after it
* A plain 3 ps cap read the ripple 17% low at ff against a 1 ps cap, and the
* grid came within 4% at tt, ss and ff. It covers the divided clock's edges
* while the offset stays within a few tens of ps.
vgrid grid 0 pwl(
+ 0p 0 4p 0 8p 0 12p 0 16p 0 20p 0 24p 0 28p 0 32p 0 36p 0 40p 0 44p 0
+ 48p 0 52p 0 56p 0 60p 0 64p 0 68p 0 72p 0 76p 0 80p 0 84p 0 88p 0 92p 0
+ 96p 0 100p 0 104p 0 108p 0 112p 0 116p 0 120p 0 124p 0 128p 0 132p 0 136p 0 140p 0
+ 144p 0 148p 0 152p 0 156p 0 160p 0 164p 0 168p 0 172p 0 176p 0 180p 0 184p 0 188p 0
+ 192p 0 196p 0 200p 0 204p 0 208p 0 212p 0 216p 0 220p 0 224p 0 228p 0 232p 0 236p 0
+ 240p 0 244p 0 248p 0 252p 0 256p 0 260p 0 264p 0 268p 0 272p 0 276p 0 280p 0 284p 0
+ 288p 0 292p 0 296p 0 300p 0 304p 0 308p 0 312p 0 316p 0 320p 0 324p 0 328p 0 332p 0
+ 336p 0 340p 0 344p 0 348p 0 352p 0 356p 0 360p 0 364p 0 368p 0 372p 0 376p 0 380p 0
+ 384p 0 388p 0 392p 0 396p 0 400p 0 404p 0 408p 0 412p 0 416p 0 420p 0 2000p 0 2004p 0
+ 2008p 0 2012p 0 2016p 0 2020p 0 2024p 0 2028p 0 2032p 0 2036p 0 2040p 0 2044p 0 2048p 0 2052p 0
+ 2056p 0 2060p 0 2064p 0 2068p 0 2072p 0 2076p 0 2080p 0 2084p 0 2088p 0 2092p 0 2096p 0 2100p 0
+ 2104p 0 2108p 0 2112p 0 2116p 0 2120p 0 2124p 0 2128p 0 2132p 0 2136p 0 2140p 0 2144p 0 2148p 0
+ 2152p 0 2156p 0 2160p 0 2164p 0 2168p 0 2172p 0 2176p 0 2180p 0 2184p 0 2188p 0 2192p 0 2196p 0
+ 2200p 0 2204p 0 2208p 0 2212p 0 2216p 0 2220p 0 4000p 0)
+ r=0 td={refstart-20p}
rgrid grid 0 1k

* static control lines, pump and window comparators on
vbias_en a_bias_en 0 {vdd}
vpump_en a_pump_en 0 {vdd}
vtrack_en a_track_en 0 {vdd}
vicp0 a_icp0 0 {icp0*vdd}
vicp1 a_icp1 0 {icp1*vdd}
vicp2 a_icp2 0 {icp2*vdd}

* driver resistance and wire of each line
rd_bias_en a_bias_en bias_en {rline}
cd_bias_en bias_en 0 {cline}
rd_pump_en a_pump_en pump_en {rline}
cd_pump_en pump_en 0 {cline}
rd_track_en a_track_en track_en {rline}
cd_track_en track_en 0 {cline}
rd_icp0 a_icp0 icp0 {rline}
cd_icp0 icp0 0 {cline}
rd_icp1 a_icp1 icp1 {rline}
cd_icp1 icp1 0 {cline}
rd_icp2 a_icp2 icp2 {rline}
cd_icp2 icp2 0 {cline}

* bias, detector, pump and filter
* vq only reads the pump current into the filter.
xbias vdd 0 bias_en iref bias
xpfd vdd 0 ref_clk fb_clk up up_b dn dn_b pfd
xcp vdd 0 iref up up_b dn dn_b pump_en icp0 icp1 icp2 pump_out cp
vq pump_out vctrl 0
r1 vctrl c1top {rfilter*rscale}
c1 c1top 0 {c1filter*cscale}
c2 vctrl 0 {c2filter*cscale}

* window comparators on vctrl, clocked by the reference, into the logic's lines
xtrack vdd 0 vctrl track_en ref_clk vc_hi vc_mid vc_lo track
cvc_hi vc_hi 0 {cline}
cvc_mid vc_mid 0 {cline}
cvc_lo vc_lo 0 {cline}

* oscillator's control input as the load on vctrl
* Only the two gate stacks of its V-to-I are placed, sized as in the
* oscillator, because a running ring would cap the step at a few ps through
* the whole cycle.
Nvn1 vdd vctrl vn1 0 nmos_lvt nfin=4 l=20n $ as the oscillator's rising half
Nvn2 vn1 vctrl 0 0 nmos_lvt nfin=4 l=20n $ series half
Nvp1 vp1 vctrl vdd vdd pmos_lvt nfin=4 l=20n $ as the oscillator's falling half
Nvp2 0 vctrl vp1 vdd pmos_lvt nfin=4 l=20n $ series half

* wire load
cw1 iref 0 {cwire}
cw2 up 0 {cwire}
cw3 up_b 0 {cwire}
cw4 dn 0 {cwire}
cw5 dn_b 0 {cwire}
cw6 vctrl 0 {cwire}
cw7 pump_out 0 {cwire}
cw8 c1top 0 {cwire}
cw9 vn1 0 {cwire}
cw10 vp1 0 {cwire}

* start from the lock voltage with the detector clear and unarmed
.ic v(vctrl)={vctrl0} v(c1top)={vctrl0}
.ic v(xpfd.ust)=0 v(xpfd.ustb)={vdd} v(xpfd.dst)=0 v(xpfd.dstb)={vdd}
+ v(xpfd.uarm)=0 v(xpfd.uarmb)={vdd} v(xpfd.darm)=0 v(xpfd.darmb)={vdd} v(xpfd.rst)=0

* gmin and rshunt let the operating point at ff converge, and add under 1 nA a node; the bench
* raises the shunt for a sample whose operating point still fails
.options klu method=trap gmin=1e-10 rshunt=1e9 abstol=1e-10
.tran 1p {stop} 0 {maxstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vctrl) i(vq)
run
wrdata pump.txt v(vctrl) i(vq)
rusage totcputime traniter accept rejected
.endc
.end
