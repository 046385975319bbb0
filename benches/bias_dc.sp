bias current against the resistor
.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xb vdd 0 en iref bias

* load of the pump mirror input, pump on and idle
vmeas iref l 0
vup up 0 0
vupb up_b 0 {vdd}
vdn dn 0 0
vdnb dn_b 0 {vdd}
xp vdd 0 l up up_b dn dn_b en 0 0 0 vc cp
vvc vc 0 0.35

* gmin and rshunt let the operating point at ff converge, and add under 0.1 nA a node
.options gmin=1e-10 rshunt=1e10

* a start near the operating point, because gmin stepping can stall on the pump's open trim switches at ff
.nodeset v(iref)=0.38 v(xb.pg)=0.23

.control
op
let iref_ua = i(vmeas) * 1e6
let offset_mv = (v(xb.vr) - v(xb.vref)) * 1e3
let pg = v(xb.pg)
let tail = v(xb.tail)
let nd = v(xb.nd)
let kick = v(xb.kick)
let irefv = v(iref)
let supply_ua = -i(vsup) * 1e6
print iref_ua offset_mv pg tail nd kick irefv supply_ua
.endc
.end
