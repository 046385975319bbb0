cp reset-pulse ripple and net charge with the loop filter
.include header.spice
.include cells.spice

* supply
vsup vdd 0 {vdd}

* 50 ps reset pulse every 4 ns on up and dn, ideal edges into kit inverters
.param tp=50p tr=10p per=4n
vua ua 0 pulse({vdd} 0 1n {tr} {tr} {tp} {per})
vub ub 0 pulse(0 {vdd} 1n {tr} {tr} {tp} {per})
vda da 0 pulse({vdd} 0 1n {tr} {tr} {tp} {per})
vdb db 0 pulse(0 {vdd} 1n {tr} {tr} {tp} {per})

* trim code 7, the largest current
vc0 icp0 0 {vdd}
vc1 icp1 0 {vdd}
vc2 icp2 0 {vdd}

* pump and filter starting at 0.20 V
xb_low vdd 0 vdd iref_low bias
xiu_low 0 vdd ua up_low INVx2_ASAP7_75t_L
xiub_low 0 vdd ub upb_low INVx2_ASAP7_75t_L
xid_low 0 vdd da dn_low INVx2_ASAP7_75t_L
xidb_low 0 vdd db dnb_low INVx2_ASAP7_75t_L
xp_low vdd 0 iref_low up_low upb_low dn_low dnb_low vdd icp0 icp1 icp2 out_low cp
vq_low out_low vc_low 0
r1_low vc_low vz_low {8.5k*rscale}
c1_low vz_low 0 {32p*cscale}
c2_low vc_low 0 {2.4p*cscale}
.ic v(vc_low)=0.2 v(vz_low)=0.2

* pump and filter starting at 0.35 V
xb_mid vdd 0 vdd iref_mid bias
xiu_mid 0 vdd ua up_mid INVx2_ASAP7_75t_L
xiub_mid 0 vdd ub upb_mid INVx2_ASAP7_75t_L
xid_mid 0 vdd da dn_mid INVx2_ASAP7_75t_L
xidb_mid 0 vdd db dnb_mid INVx2_ASAP7_75t_L
xp_mid vdd 0 iref_mid up_mid upb_mid dn_mid dnb_mid vdd icp0 icp1 icp2 out_mid cp
vq_mid out_mid vc_mid 0
r1_mid vc_mid vz_mid {8.5k*rscale}
c1_mid vz_mid 0 {32p*cscale}
c2_mid vc_mid 0 {2.4p*cscale}
.ic v(vc_mid)=0.35 v(vz_mid)=0.35

* pump and filter starting at vdd - 0.20 V
xb_top vdd 0 vdd iref_top bias
xiu_top 0 vdd ua up_top INVx2_ASAP7_75t_L
xiub_top 0 vdd ub upb_top INVx2_ASAP7_75t_L
xid_top 0 vdd da dn_top INVx2_ASAP7_75t_L
xidb_top 0 vdd db dnb_top INVx2_ASAP7_75t_L
xp_top vdd 0 iref_top up_top upb_top dn_top dnb_top vdd icp0 icp1 icp2 out_top cp
vq_top out_top vc_top 0
r1_top vc_top vz_top {8.5k*rscale}
c1_top vz_top 0 {32p*cscale}
c2_top vc_top 0 {2.4p*cscale}
.ic v(vc_top)={vdd-0.2} v(vz_top)={vdd-0.2}

* gmin and rshunt let the operating point at ff converge, and add under 0.1 nA a node
.options method=trap gmin=1e-10 rshunt=1e10
.tran 1p 161n 0 20p uic
.control
run

* low: net charge over ten settled cycles, then the ripple after the drift is removed
meas tran q_low integ i(vq_low) from=120n to=160n
let qnet_low_fc = q_low / 10 * 1e15
meas tran va_low find v(vc_low) at=144n
meas tran vb_low find v(vc_low) at=160n
let vd_low = v(vc_low) - va_low - (vb_low - va_low) / 16e-9 * (time - 144e-9)
meas tran hi_low max vd_low from=144n to=160n
meas tran lo_low min vd_low from=144n to=160n
let ripple_pp_low_mv = (hi_low - lo_low) * 1e3
let vcos_low = vd_low * cos(2 * pi * 250e6 * time)
let vsin_low = vd_low * sin(2 * pi * 250e6 * time)
meas tran ic_low integ vcos_low from=144n to=160n
meas tran is_low integ vsin_low from=144n to=160n
let ripple_250m_low_mv = 2 / 16e-9 * sqrt(ic_low^2 + is_low^2) * 1e3
let vctrl_low = vb_low
print qnet_low_fc ripple_pp_low_mv ripple_250m_low_mv vctrl_low

* mid: net charge over ten settled cycles, then the ripple after the drift is removed
meas tran q_mid integ i(vq_mid) from=120n to=160n
let qnet_mid_fc = q_mid / 10 * 1e15
meas tran va_mid find v(vc_mid) at=144n
meas tran vb_mid find v(vc_mid) at=160n
let vd_mid = v(vc_mid) - va_mid - (vb_mid - va_mid) / 16e-9 * (time - 144e-9)
meas tran hi_mid max vd_mid from=144n to=160n
meas tran lo_mid min vd_mid from=144n to=160n
let ripple_pp_mid_mv = (hi_mid - lo_mid) * 1e3
let vcos_mid = vd_mid * cos(2 * pi * 250e6 * time)
let vsin_mid = vd_mid * sin(2 * pi * 250e6 * time)
meas tran ic_mid integ vcos_mid from=144n to=160n
meas tran is_mid integ vsin_mid from=144n to=160n
let ripple_250m_mid_mv = 2 / 16e-9 * sqrt(ic_mid^2 + is_mid^2) * 1e3
let vctrl_mid = vb_mid
print qnet_mid_fc ripple_pp_mid_mv ripple_250m_mid_mv vctrl_mid

* top: net charge over ten settled cycles, then the ripple after the drift is removed
meas tran q_top integ i(vq_top) from=120n to=160n
let qnet_top_fc = q_top / 10 * 1e15
meas tran va_top find v(vc_top) at=144n
meas tran vb_top find v(vc_top) at=160n
let vd_top = v(vc_top) - va_top - (vb_top - va_top) / 16e-9 * (time - 144e-9)
meas tran hi_top max vd_top from=144n to=160n
meas tran lo_top min vd_top from=144n to=160n
let ripple_pp_top_mv = (hi_top - lo_top) * 1e3
let vcos_top = vd_top * cos(2 * pi * 250e6 * time)
let vsin_top = vd_top * sin(2 * pi * 250e6 * time)
meas tran ic_top integ vcos_top from=144n to=160n
meas tran is_top integ vsin_top from=144n to=160n
let ripple_250m_top_mv = 2 / 16e-9 * sqrt(ic_top^2 + is_top^2) * 1e3
let vctrl_top = vb_top
print qnet_top_fc ripple_pp_top_mv ripple_250m_top_mv vctrl_top
.endc
.end
