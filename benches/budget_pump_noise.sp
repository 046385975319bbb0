budget pump noise, both switches on at the lock point
.include header.spice
.include cells.spice

* trim code and control voltage, set per run
.param code=6 vctrl=0.3087
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

vsup vdd 0 {vdd}
vbe bias_en 0 {vdd}
xb vdd 0 bias_en iref bias
cwiref iref 0 {cwire}

* both switches on, as in the reset pulse of every reference cycle in lock
vup up 0 {vdd}
vupb up_b 0 0
vdn dn 0 {vdd}
vdnb dn_b 0 0
vc0 icp0 0 {bit0*vdd}
vc1 icp1 0 {bit1*vdd}
vc2 icp2 0 {bit2*vdd}
vpe pump_en 0 {vdd}
xp vdd 0 iref up up_b dn dn_b pump_en icp0 icp1 icp2 vctrl cp

* control node held, its current read through a zero-volt source
vhold hold 0 {vctrl} ac 1
vsense hold vctrl 0
hsense sense 0 vsense 1

* KLU breaks .noise, so this deck keeps the default solver
.control
set filetype=ascii
noise v(sense) vhold dec 3 1e3 1e9 1
setplot noise1
write noise_pump.raw
.endc
.end
