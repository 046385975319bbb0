budget ring supply noise, the ring's bias, control and supply heads at the lock point
.include header.spice
.include cells.spice
.include ring.spice

* control voltage and ring supply at the lock point, set per run
.param vctrl=0.3087 vvtop=0.466

vsup vdd 0 {vdd}
ven vco_en 0 {vdd}
vfast ring_fast 0 0
vcontrol vctrl 0 {vctrl}

* ring supply held by a noiseless source, its current read through a zero-volt source
vhold hold 0 {vvtop} ac 1
vsense hold vtop 0
hsense sense 0 vsense 1
* tracking code 128
xhead vdd 0 vctrl vco_en ring_fast vtop vbp 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 ring_head

* KLU breaks .noise, so this deck keeps the default solver
.control
set filetype=ascii
op
print v(vbp) i(vsense)
noise v(sense) vhold dec 3 1e3 1e10 1
setplot noise1
write noise_supply.raw
noise v(vbp) vhold dec 3 1e3 1e10 1
setplot noise3
write noise_bias.raw
.endc
.end
