ravspread transistor loop from a phase step
.include header.spice
.include cells.spice
.include $ROOT/benches/refdrv.sp
.include $ROOT/circuits/mmd.sp
.include $ROOT/circuits/ravspread.sp

* run length, step cap and control-line driver
.param stop=40.2n
.param step=5p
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

* running values of the ring bias, ring supply and control voltage
.param vbp0=0.2
.param vtop0=0.5
.param vctrl0=0.35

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

* tracking code 128 from fixed sources
vcodehi a_codehi 0 {vdd}
vcodelo a_codelo 0 0

* driver resistance and wire of each line
rd_trk0 a_codelo trk0 {rline}
cd_trk0 trk0 0 {cline}
rd_trk1 a_codelo trk1 {rline}
cd_trk1 trk1 0 {cline}
rd_trk2 a_codelo trk2 {rline}
cd_trk2 trk2 0 {cline}
rd_trk3 a_codelo trk3 {rline}
cd_trk3 trk3 0 {cline}
rd_tseg0 a_codehi tseg0 {rline}
cd_tseg0 tseg0 0 {cline}
rd_tseg1 a_codehi tseg1 {rline}
cd_tseg1 tseg1 0 {cline}
rd_tseg2 a_codehi tseg2 {rline}
cd_tseg2 tseg2 0 {cline}
rd_tseg3 a_codehi tseg3 {rline}
cd_tseg3 tseg3 0 {cline}
rd_tseg4 a_codehi tseg4 {rline}
cd_tseg4 tseg4 0 {cline}
rd_tseg5 a_codehi tseg5 {rline}
cd_tseg5 tseg5 0 {cline}
rd_tseg6 a_codehi tseg6 {rline}
cd_tseg6 tseg6 0 {cline}
rd_tseg7 a_codehi tseg7 {rline}
cd_tseg7 tseg7 0 {cline}
rd_tseg8 a_codelo tseg8 {rline}
cd_tseg8 tseg8 0 {cline}
rd_tseg9 a_codelo tseg9 {rline}
cd_tseg9 tseg9 0 {cline}
rd_tseg10 a_codelo tseg10 {rline}
cd_tseg10 tseg10 0 {cline}
rd_tseg11 a_codelo tseg11 {rline}
cd_tseg11 tseg11 0 {cline}
rd_tseg12 a_codelo tseg12 {rline}
cd_tseg12 tseg12 0 {cline}
rd_tseg13 a_codelo tseg13 {rline}
cd_tseg13 tseg13 0 {cline}
rd_tseg14 a_codelo tseg14 {rline}
cd_tseg14 tseg14 0 {cline}
rd_ring_fast a_ring_fast ring_fast {rline}
cd_ring_fast ring_fast 0 {cline}
rd_vco_en a_vco_en vco_en {rline}
cd_vco_en vco_en 0 {cline}
rd_bias_en a_bias_en bias_en {rline}
cd_bias_en bias_en 0 {cline}
rd_pump_en a_pump_en pump_en {rline}
cd_pump_en pump_en 0 {cline}
rd_force_en a_force_en force_en {rline}
cd_force_en force_en 0 {cline}
rd_force_sel0 a_force_sel0 force_sel0 {rline}
cd_force_sel0 force_sel0 0 {cline}
rd_force_sel1 a_force_sel1 force_sel1 {rline}
cd_force_sel1 force_sel1 0 {cline}
rd_icp0 a_icp0 icp0 {rline}
cd_icp0 icp0 0 {cline}
rd_icp1 a_icp1 icp1 {rline}
cd_icp1 icp1 0 {cline}
rd_icp2 a_icp2 icp2 {rline}
cd_icp2 icp2 0 {cline}
rd_band0 a_band0 band0 {rline}
cd_band0 band0 0 {cline}
rd_band1 a_band1 band1 {rline}
cd_band1 band1 0 {cline}
rd_band2 a_band2 band2 {rline}
cd_band2 band2 0 {cline}
rd_band3 a_band3 band3 {rline}
cd_band3 band3 0 {cline}
rd_band4 a_band4 band4 {rline}
cd_band4 band4 0 {cline}
rd_m0 a_m0 m0 {rline}
cd_m0 m0 0 {cline}
rd_m1 a_m1 m1 {rline}
cd_m1 m1 0 {cline}
rd_m2 a_m2 m2 {rline}
cd_m2 m2 0 {cline}
rd_m3 a_m3 m3 {rline}
cd_m3 m3 0 {cline}
rd_m4 a_m4 m4 {rline}
cd_m4 m4 0 {cline}

* analog top, and the clock tree's first inverter and wire
xtop vdd 0 ref_clk clk_out fb_clk bias_en vco_en ring_fast pump_en force_en force_sel0 force_sel1
+ band0 band1 band2 band3 band4 icp0 icp1 icp2 m0 m1 m2 m3 m4
+ trk0 trk1 trk2 trk3 tseg0 tseg1 tseg2 tseg3 tseg4 tseg5 tseg6 tseg7 tseg8 tseg9 tseg10 tseg11 tseg12 tseg13 tseg14 vco_en vc_hi vc_mid vc_lo ravspread
cvc_hi vc_hi 0 {cline}
cvc_mid vc_mid 0 {cline}
cvc_lo vc_lo 0 {cline}
Ntreen tree clk_out 0 0 nmos_lvt nfin=20 l=20n $ input charge of a BUFx16f within 3%
Ntreep tree clk_out vdd vdd pmos_lvt nfin=20 l=20n $ input charge of a BUFx16f within 3%
ctreeout tree 0 20f
ctree clk_out 0 20f

* start from the running state
* The head's middle node starts halfway between vdd and vtop. Left free, the
* operating point at ff found it 0.26 V low, with the supply feeding the forced
* vtop, and the first time point failed.
.ic v(a_ring_fast)=0 v(ring_fast)=0 v(a_vco_en)={vdd} v(vco_en)={vdd} v(a_bias_en)={vdd} v(bias_en)={vdd}
+ v(a_force_sel1)=0 v(force_sel1)=0 v(a_force_sel0)={vdd} v(force_sel0)={vdd} v(a_force_en)=0 v(force_en)=0
+ v(a_pump_en)={vdd} v(pump_en)={vdd} v(a_icp2)={icp2*vdd} v(icp2)={icp2*vdd} v(a_icp1)={icp1*vdd} v(icp1)={icp1*vdd}
+ v(a_icp0)={icp0*vdd} v(icp0)={icp0*vdd} v(a_band4)={band4*vdd} v(band4)={band4*vdd} v(a_band3)={band3*vdd} v(band3)={band3*vdd}
+ v(a_band2)={band2*vdd} v(band2)={band2*vdd} v(a_band1)={band1*vdd} v(band1)={band1*vdd} v(a_band0)={band0*vdd} v(band0)={band0*vdd}
+ v(a_m4)=0 v(m4)=0 v(a_m3)={vdd} v(m3)={vdd} v(a_m2)={vdd} v(m2)={vdd}
+ v(a_m1)=0 v(m1)=0 v(a_m0)=0 v(m0)=0
.ic v(xtop.vctrl)={vctrl0} v(xtop.xlpf.c1top)={vctrl0} v(xtop.xvco.a1)={vdd} v(xtop.xvco.vtop)={vtop0}
+ v(xtop.xvco.vbp)={vbp0} v(xtop.xvco.hf1)={(vdd+vtop0)/2}
* Clear the detector and leave both sides unarmed, so each arms once its input
* is low. The divided clock starts high here, and an armed feedback side set dn
* at once and pulled vctrl down 13 mV before the first reference edge.
.ic v(xtop.xpfd.ust)=0 v(xtop.xpfd.ustb)={vdd} v(xtop.xpfd.dst)=0 v(xtop.xpfd.dstb)={vdd}
+ v(xtop.xpfd.uarm)=0 v(xtop.xpfd.uarmb)={vdd} v(xtop.xpfd.darm)=0 v(xtop.xpfd.darmb)={vdd} v(xtop.xpfd.rst)=0
.ic v(xtop.xmmd.xc0.qm)=0 v(xtop.xmmd.xc0.mm)=0 v(xtop.xmmd.xc1.qm)=0 v(xtop.xmmd.xc1.mm)=0
+ v(xtop.xmmd.xc2.qm)=0 v(xtop.xmmd.xc2.mm)=0 v(xtop.xmmd.xc3.qm)=0 v(xtop.xmmd.xc3.mm)=0
+ v(xtop.xmmd.xr0.mm)=0 v(xtop.xmmd.xr1.mm)=0 v(xtop.xmmd.xr2.mm)=0 v(xtop.xmmd.xr3.mm)=0 v(xtop.xmmd.xr4.mm)=0
.ic v(xtop.xmmd.xc0.qs)={vdd} v(xtop.xmmd.xc0.ms)={vdd} v(xtop.xmmd.xc1.qs)={vdd} v(xtop.xmmd.xc1.ms)={vdd}
+ v(xtop.xmmd.xc2.qs)={vdd} v(xtop.xmmd.xc2.ms)={vdd} v(xtop.xmmd.xc3.qs)={vdd} v(xtop.xmmd.xc3.ms)={vdd}
+ v(xtop.xmmd.xr0.ms)={vdd} v(xtop.xmmd.xr1.ms)={vdd} v(xtop.xmmd.xr2.ms)={vdd} v(xtop.xmmd.xr3.ms)={vdd}
+ v(xtop.xmmd.xr4.ms)={vdd}

.options klu method=trap gmin=1e-10 rshunt=1e10 abstol=1e-10

.tran {step} {stop} 0 {step}
.control
save v(ref_clk) v(fb_clk) v(clk_out) v(xtop.vctrl) v(xtop.xlpf.c1top)
run
wrdata loop.dat v(ref_clk) v(fb_clk) v(clk_out) v(xtop.vctrl) v(xtop.xlpf.c1top)
rusage totcputime traniter accept rejected
.endc
.end
