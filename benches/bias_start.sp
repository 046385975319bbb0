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

* Step at 10 ps through the first nanosecond after the enable edge, because
* larger steps there fail to converge
vgrid grid 0 pwl(0 0 199990p 0 200000p 0 200010p 0 200020p 0 200030p 0 200040p 0 200050p 0 200060p
+ 0 200070p 0 200080p 0 200090p 0 200100p 0 200110p 0 200120p 0 200130p 0 200140p 0 200150p 0
+ 200160p 0 200170p 0 200180p 0 200190p 0 200200p 0 200210p 0 200220p 0 200230p 0 200240p 0 200250p
+ 0 200260p 0 200270p 0 200280p 0 200290p 0 200300p 0 200310p 0 200320p 0 200330p 0 200340p 0
+ 200350p 0 200360p 0 200370p 0 200380p 0 200390p 0 200400p 0 200410p 0 200420p 0 200430p 0 200440p
+ 0 200450p 0 200460p 0 200470p 0 200480p 0 200490p 0 200500p 0 200510p 0 200520p 0 200530p 0
+ 200540p 0 200550p 0 200560p 0 200570p 0 200580p 0 200590p 0 200600p 0 200610p 0 200620p 0 200630p
+ 0 200640p 0 200650p 0 200660p 0 200670p 0 200680p 0 200690p 0 200700p 0 200710p 0 200720p 0
+ 200730p 0 200740p 0 200750p 0 200760p 0 200770p 0 200780p 0 200790p 0 200800p 0 200810p 0 200820p
+ 0 200830p 0 200840p 0 200850p 0 200860p 0 200870p 0 200880p 0 200890p 0 200900p 0 200910p 0
+ 200920p 0 200930p 0 200940p 0 200950p 0 200960p 0 200970p 0 200980p 0 200990p 0 201000p 0)
rgrid grid 0 1k

* gmin of 1e-10 and xmu of 0.3 keep the enable edge from stalling the step control
.options method=trap xmu=0.3 gmin=1e-10 rshunt=1e10
.tran 1p 500n 0 100p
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
