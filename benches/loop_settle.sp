ravspread settling run, behavioural oscillator and divider
.include header.spice
.include cells.spice
.include $ROOT/benches/refdrv.sp

* run length, step caps and control-line driver
* Steps of 10 ps stopped the run at the detector's first reset with "timestep
* too small" (tt), and 7 ps ran 0.4 us at tt, so the cap is 7 ps.
.param stop=0.4u
.param step=3p
.param maxstep=7p
.param refstart=1n
.param rline=1k
.param cline=5f

* preset codes, one bit a line
.param band0=1
.param band1=1
.param band2=0
.param band3=1
.param band4=0
.param icp0=1
.param icp1=1
.param icp2=0

* oscillator fitted at this corner, start voltage and divided phase
.param fcenter=3e9
.param vcenter=0.35
.param gain=0.5
.param curve=0
.param vctrl0=0.35
.param slip0=0

vsup vdd 0 {vdd}

* reference driver with real edges
vref refsrc 0 pulse(0 {vdd} {refstart} 20p 20p 1.98n 4n)
rref refsrc refin 200
xref vdd 0 refin ref_clk refdrv

* logic from preset codes, modulator idle at 12
vrst rst 0 pwl(0 0 0.2n 0 0.22n {vdd})
aadc [rst fb_clk ref_clk] [d_rst d_fb d_ref] clock_in
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* The tracker's comparator inputs are held low, inside its dead band, and
* its code outputs are left open, because the code lines stay at 128.
vwindow window 0 0
awindow [window window window] [d_vc_hi d_vc_mid d_vc_lo] clock_in
alogic [d_rst d_fb d_ref d_vc_hi d_vc_mid d_vc_lo]
+ [d_cal_fail d_lock d_ring_fast d_vco_en d_bias_en d_force_sel1 d_force_sel0 d_force_en d_pump_en
+ d_icp2 d_icp1 d_icp0 d_band4 d_band3 d_band2 d_band1 d_band0 d_m4 d_m3 d_m2 d_m1 d_m0
+ d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] logic
.model logic d_cosim(simulation="ivlng" delay=1p sim_args=["logic.vvp"])
adac [d_cal_fail d_lock d_ring_fast d_vco_en d_bias_en d_force_sel1 d_force_sel0 d_force_en d_pump_en d_icp2 d_icp1 d_icp0
+ d_band4 d_band3 d_band2 d_band1 d_band0 d_m4 d_m3 d_m2 d_m1 d_m0] [a_cal_fail a_lock a_ring_fast a_vco_en a_bias_en
+ a_force_sel1 a_force_sel0 a_force_en a_pump_en a_icp2 a_icp1 a_icp0 a_band4 a_band3 a_band2 a_band1 a_band0
+ a_m4 a_m3 a_m2 a_m1 a_m0] level_out
.model level_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p)

* driver resistance and wire of each line
rd_bias_en a_bias_en bias_en {rline}
cd_bias_en bias_en 0 {cline}
rd_pump_en a_pump_en pump_en {rline}
cd_pump_en pump_en 0 {cline}
rd_force_en a_force_en force_en {rline}
cd_force_en force_en 0 {cline}
rd_force_sel1 a_force_sel1 force_sel1 {rline}
cd_force_sel1 force_sel1 0 {cline}
rd_force_sel0 a_force_sel0 force_sel0 {rline}
cd_force_sel0 force_sel0 0 {cline}
rd_icp2 a_icp2 icp2 {rline}
cd_icp2 icp2 0 {cline}
rd_icp1 a_icp1 icp1 {rline}
cd_icp1 icp1 0 {cline}
rd_icp0 a_icp0 icp0 {rline}
cd_icp0 icp0 0 {cline}

* transistor bias, detector, pump and filter
xbias vdd 0 bias_en iref bias
xpfd vdd 0 ref_clk fb_clk up up_b dn dn_b pfd
xcp vdd 0 iref up up_b dn dn_b pump_en icp0 icp1 icp2 vctrl cp
xlpf vdd 0 vctrl force_en force_sel0 force_sel1 lpf
cw1 iref 0 {cwire}
cw2 up 0 {cwire}
cw3 up_b 0 {cwire}
cw4 dn 0 {cwire}
cw5 dn_b 0 {cwire}
cw6 vctrl 0 {cwire}

* window comparators on vctrl, clocked by the reference, enabled with the loop
vtrack_en a_track_en 0 {vdd}
rd_track_en a_track_en track_en {rline}
cd_track_en track_en 0 {cline}
xtrack vdd 0 vctrl track_en ref_clk vc_hi vc_mid vc_lo track
cvc_hi vc_hi 0 {cline}
cvc_mid vc_mid 0 {cline}
cvc_lo vc_lo 0 {cline}

* behavioural oscillator and divider, fitted at this corner
.model ring ravspread_vco fcenter={fcenter} bcenter=0 vcenter={vcenter} gain={gain} curve={curve} band=0
+ vhigh={vdd} fnom=3e9
.model count ravspread_div fref=250e6 fnom=3e9 modulus=-1 vhigh={vdd}
* The tracking code stays at the middle code and the drift at zero, the inputs
* after phase.
nvco vctrl 0 0 0 0 0 a_vco_en bank freq phase 0 0 0 ring
ndiv freq a_m0 a_m1 a_m2 a_m3 a_m4 0 slip held fb_model count
rfb fb_model fbin 200
xfb vdd 0 fbin fb_clk refdrv
cw7 fb_clk 0 {cwire}

* copy of the comparators' clock load on the divided clock's driver
* The comparators' clocks slowed the reference's edge by 10.5 ps (tt), which
* cut the step at the detector from 100 to 89.5 ps. With the copy both drivers
* carry the same load, as the divided edge's placement assumes. The copy
* compares a fixed level, so it leaves vctrl alone.
vcopy_in copy_in 0 {vctrl0}
xcopy vdd 0 copy_in track_en fb_clk copy_hi copy_mid copy_lo track
ccopy_hi copy_hi 0 {cline}
ccopy_mid copy_mid 0 {cline}
ccopy_lo copy_lo 0 {cline}

* start from the aimed control voltage with the divided edge behind the reference
.ic v(a_ring_fast)=0 v(a_vco_en)={vdd} v(a_bias_en)={vdd} v(a_force_sel1)=0 v(a_force_sel0)={vdd} v(a_force_en)=0
+ v(a_pump_en)={vdd} v(a_icp2)={icp2*vdd} v(a_icp1)={icp1*vdd} v(a_icp0)={icp0*vdd} v(a_band4)={band4*vdd} v(a_band3)={band3*vdd}
+ v(a_band2)={band2*vdd} v(a_band1)={band1*vdd} v(a_band0)={band0*vdd} v(a_m4)=0 v(a_m3)={vdd} v(a_m2)={vdd}
+ v(a_m1)=0 v(a_m0)=0 v(bias_en)={vdd} v(pump_en)={vdd} v(force_en)=0 v(force_sel1)=0
+ v(force_sel0)={vdd} v(icp2)={icp2*vdd} v(icp1)={icp1*vdd} v(icp0)={icp0*vdd}
.ic v(vctrl)={vctrl0} v(xlpf.c1top)={vctrl0} v(bank)=0 v(held)=12 v(phase)=0 v(slip)={slip0}
* clear the detector and leave it unarmed, as in the transistor runs
.ic v(xpfd.ust)=0 v(xpfd.ustb)={vdd} v(xpfd.dst)=0 v(xpfd.dstb)={vdd}
+ v(xpfd.uarm)=0 v(xpfd.uarmb)={vdd} v(xpfd.darm)=0 v(xpfd.darmb)={vdd} v(xpfd.rst)=0

.options klu method=trap gmin=1e-10 rshunt=1e10 abstol=1e-10
.tran {step} {stop} 0 {maxstep}
.control
save v(ref_clk) v(fb_clk) v(phase) v(vctrl)
run
wrdata settle.dat v(ref_clk) v(fb_clk) v(phase) v(vctrl)
rusage totcputime traniter accept rejected
.endc
.end
