budget ring impulse sensitivity, charge kicks on the ring nodes
.include header.spice
.include cells.spice
.include ring.spice

* operating point, kick train and run length, set per run
.param band=4 vctrl=0.3087 charge=2e-15 width=4e-12 edge=1e-12 start=3e-9 gap=1.3433e-9 kicks=24
.param check_kicks=6
.param tmax=2e-12 tstop=108.45e-9
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)} bit4={floor(band/16)}
.param level={charge/width} flat={width-edge} check_start={start+3*kicks*gap}

* supplies and static lines, the ring bias filter in use
vsup vdd 0 {vdd}
ven vco_en 0 {vdd}
vfast ring_fast 0 0
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}
vb3 band3 0 {bit3*vdd}
vb4 band4 0 {bit4*vdd}

* control voltage through the filter's resistance
vcontrol control 0 {vctrl}
rcontrol control vctrl 1k
ccontrol vctrl 0 20f

* ring split at its supply node, at tracking code 128, with its output buffer and the clock-tree estimate
xhead vdd 0 vctrl vco_en ring_fast vtop vbp 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 ring_head
xcore vdd 0 vtop band0 band1 band2 band3 band4 a1 a2 a3 out ring_core
xbuf vdd 0 out clk_out outbuf
cclk clk_out 0 30f

* kicks, each node in turn, then a1 again at twice the charge
ik1 0 a1 pulse(0 {level} {start} {edge} {edge} {flat} {3*gap} {kicks})
ik2 0 a2 pulse(0 {level} {start+gap} {edge} {edge} {flat} {3*gap} {kicks})
ik3 0 a3 pulse(0 {level} {start+2*gap} {edge} {edge} {flat} {3*gap} {kicks})
ikcheck 0 a1 pulse(0 {2*level} {check_start} {edge} {edge} {flat} {gap} {check_kicks})

.ic v(a1)=0
.options method=trap reltol=1e-4
.csparam tmax={tmax}
.csparam tstop={tstop}

.control
tran $&tmax $&tstop 0 $&tmax
wrdata isf.txt v(out) v(a1) v(a2) v(a3) v(vtop) v(vbp)
.endc
.end
