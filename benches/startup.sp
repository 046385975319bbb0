bias and ring start-up from power-down
.include header.spice
.include cells.spice

* supply ramp from zero, every block off, ring_fast high from power-up
* The transient starts with uic from every node at zero, as the power-up does,
* and the logic highs ramp with the supply. Bias_en rises once the supply is
* up, and the ring and the force one reference cycle later. Every source has
* the dc value of the enabled state, so that op alone gives the final bias
* with the bypass open.
.param tramp=1n bedge=50p
.param tbias=5n tring=9n release=325n edge=20p
.param sparse=0
.csparam solver={sparse}
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vbias bias_en 0 dc {vdd} pwl(0 0 {tbias} 0 {tbias+bedge} {vdd})
vring vco_en 0 dc {vdd} pwl(0 0 {tring} 0 {tring+edge} {vdd})
vforce force_en 0 dc {vdd} pwl(0 0 {tring} 0 {tring+edge} {vdd})
vfast ring_fast 0 dc 0 pwl(0 0 {tramp} {vdd} {release} {vdd} {release+edge} 0)

* force code 1 (0.50 vdd), pump off with its switches open
vsel0 force_sel0 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vsel1 force_sel1 0 0
* The pump is enabled at the operating point, as it is once the loop runs,
* because with pump_en low its mirrors float on leakage and op fails at tt.
vpump pump_en 0 dc {vdd} pwl(0 0)
vup up 0 0
vupb up_b 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vdn dn 0 0
vdnb dn_b 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0

* band 11
vb0 band0 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vb1 band1 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vb2 band2 0 0
vb3 band3 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vb4 band4 0 0

* analog top nets, with the pump unit current read in vmeter
xbias vdd 0 bias_en iref bias
vmeter iref irefcp 0
xcp vdd 0 irefcp up up_b dn dn_b pump_en icp0 icp1 icp2 vctrl cp
xlpf vdd 0 vctrl force_en force_sel0 force_sel1 lpf
* tracking code 128
xvco vdd 0 vctrl vco_en ring_fast band0 band1 band2 band3 band4
+ 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 ring vco
cw1 iref 0 {cwire}
cw1cp irefcp 0 {cwire}
cw6 vctrl 0 {cwire}
cw7 ring 0 {cwire}

* next stages, the output buffer and the first divider cell
xout vdd 0 ring clk_out outbuf
cclk clk_out 0 30f
xdiv vdd 0 ring 0 0 modout divout div23
cmod modout 0 1f
cdiv divout 0 1f

* start near the bias operating point, as the bias deck does
.nodeset v(iref)=0.38 v(xbias.pg)=0.23

* The time step collapsed on a 20 ps bias_en edge at tt. A 50 ps edge and xmu
* of 0.3, as the bias start-up deck uses, get past it.
.options klu method=trap xmu=0.3 gmin=1e-10 rshunt=1e10 abstol=1e-10
.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* start-up transient
* The sparse solver replaces KLU when the bench asks for it after a KLU failure.
if solver > 0.5
  option sparse
end
save v(ring) v(xvco.vbp) v(xvco.vbpr) v(vctrl) v(xvco.vtop) i(vmeter)
tran 10p 500n 0 10p uic
wrdata startup.txt v(ring) v(xvco.vbp) v(xvco.vbpr) v(vctrl) v(xvco.vtop) i(vmeter)

* final bias with the filter open
* Solve it with the sparse solver, because KLU fails this operating point at ff.
option sparse
op
let vbp_open = v(xvco.vbp)
let vbpr_open = v(xvco.vbpr)
let iref_open = i(vmeter)
print vbp_open vbpr_open iref_open
rusage totcputime
.endc
.end
