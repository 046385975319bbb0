bias start-up from a supply ramp
.include header.spice
.include cells.spice

* supply ramp in 500 ns with bias_en tied to it
vramp vdd 0 pwl(0 0 500n {vdd})
xb vdd 0 vdd iref bias

* load of the pump mirror input, pump on and idle
vm iref l 0
vpe pump_en 0 pwl(0 0 500n {vdd})
vup up 0 0
vupb up_b 0 pwl(0 0 500n {vdd})
vdn dn 0 0
vdnb dn_b 0 pwl(0 0 500n {vdd})
xp vdd 0 l up up_b dn dn_b pump_en 0 0 0 vc cp
vvc vc 0 0.35

.options method=trap xmu=0.3 gmin=1e-10 rshunt=1e10
.tran 1p 800n 0 100p
.control
run
meas tran iu_end find i(vm) at=799n
let target = iu_end * 0.9
meas tran t_up when i(vm)=target rise=1
meas tran kick_end find v(xb.kick) at=799n
let iu_ramp_ua = iu_end * 1e6
let t_ramp_ns = t_up * 1e9
let kick_mv = kick_end * 1e3
print iu_ramp_ua t_ramp_ns kick_mv
.endc
.end
