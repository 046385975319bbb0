bias start-up from bias_en
.include header.spice
.include cells.spice

* supply up in 50 ns with bias_en low, bias_en rising at 200 ns in 50 ps
vsup vdd 0 pwl(0 0 50n {vdd})
ven en 0 pulse(0 {vdd} 200n 50p 50p 10u 20u)

xb vdd 0 en iref bias

* load of the pump mirror input, pump on and idle
vm iref l 0
vpe pump_en 0 pwl(0 0 50n {vdd})
vup up 0 0
vupb up_b 0 pwl(0 0 50n {vdd})
vdn dn 0 0
vdnb dn_b 0 pwl(0 0 50n {vdd})
xp vdd 0 l up up_b dn dn_b pump_en 0 0 0 vc cp
vvc vc 0 0.35

* gmin of 1e-10 and xmu of 0.3 keep the enable edge from stalling the step control, and the
* 10 ps cap lets it through at ss and -40 C
.options method=trap xmu=0.3 gmin=1e-10 rshunt=1e10
.tran 1p 500n 0 10p
.control
run
meas tran iu_off find i(vm) at=199n
meas tran iu_on find i(vm) at=499n
let target = iu_on * 0.9
meas tran t_on when i(vm)=target rise=1 from=200n
meas tran kick_on find v(xb.kick) at=499n
let iu_off_na = iu_off * 1e9
let iu_en_ua = iu_on * 1e6
let t_en_ns = (t_on - 200e-9) * 1e9
let kick_mv = kick_on * 1e3
print iu_off_na iu_en_ua t_en_ns kick_mv
.endc
.end
