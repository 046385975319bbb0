vco ring bias settling after enable
.include header.spice
.include cells.spice

* supplies and controls, band 11 near 3.0 GHz at tt
vsup vdd 0 {vdd}
vctl vctrl 0 {vdd/2}
ven vco_en 0 pwl(0 0 5n 0 5.02n {vdd})
vfast ring_fast 0 pwl(0 {vdd} 300n {vdd} 300.02n 0)
vb0 band0 0 {vdd}
vb1 band1 0 {vdd}
vb2 band2 0 0
vb3 band3 0 {vdd}
vb4 band4 0 0

* tracking code 128
xvco vdd 0 vctrl vco_en ring_fast band0 band1 band2 band3 band4
+ 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 out vco
xload 0 vdd out loady INVx2_ASAP7_75t_L
cout out 0 10f
cloady loady 0 1f

.option method=trap
.control
tran 10p 420n 0 10p

* bias level with the bypass on, and after it opens
meas tran vbp_fast find v(xvco.vbp) at=295n
meas tran vbp_open find v(xvco.vbp) at=420n
let vbp_step_mv = (vbp_open - vbp_fast)*1e3
let late = time*(time lt 299n)
let settle_1mv_ns = vecmax(late*(abs(v(xvco.vbp) - vbp_fast) gt 1e-3))*1e9 - 5
let settle_100uv_ns = vecmax(late*(abs(v(xvco.vbp) - vbp_fast) gt 1e-4))*1e9 - 5

* supply while disabled
meas tran off_supply avg i(vsup) from=1n to=4.5n
let off_supply_ua = -off_supply*1e6

* first edge after enable, and the frequency before and after the bypass opens
meas tran first_edge when v(out)=0.35 rise=1
let first_edge_ns = first_edge*1e9 - 5
meas tran per_fast trig v(out) val=0.35 rise=1 td=280n targ v(out) val=0.35 rise=41 td=280n
meas tran per_open trig v(out) val=0.35 rise=1 td=380n targ v(out) val=0.35 rise=41 td=380n
let f_fast_ghz = 40/per_fast*1e-9
let f_shift_ppm = (per_fast/per_open - 1)*1e6
print vbp_step_mv settle_1mv_ns settle_100uv_ns off_supply_ua first_edge_ns f_fast_ghz f_shift_ppm
wrdata vco_settle.txt v(xvco.vbp) v(xvco.vtop)
.endc
.end
