budget ring sensitivities to its bias node and its supply current
.include header.spice
.include cells.spice
.include ring.spice

* operating point, the pushes and run length, set per run
.param band=4 vctrl=0.3087 bias_push=1e-9 supply_push=10e-6 tmax=3e-12 tstop=4e-9
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)} bit4={floor(band/16)}

vsup vdd 0 {vdd}
ven vco_en 0 {vdd}
vfast ring_fast 0 0
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}
vb3 band3 0 {bit3*vdd}
vb4 band4 0 {bit4*vdd}
vcontrol control 0 {vctrl}
rcontrol control vctrl 1k
ccontrol vctrl 0 20f

* tracking code 128
xhead vdd 0 vctrl vco_en ring_fast vtop vbp 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 ring_head
xcore vdd 0 vtop band0 band1 band2 band3 band4 a1 a2 a3 out ring_core
xbuf vdd 0 out clk_out outbuf
cclk clk_out 0 30f

* DC pushes, zero in the first run
* The bias push moves vbp by its current times the filter resistor, because no
* other DC path reaches the filtered node.
ibias 0 vbp dc 0
isupply 0 vtop dc 0

.ic v(a1)=0
.options method=trap reltol=1e-4
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam bias_push={bias_push}
.csparam supply_push={supply_push}

.control
tran $&tmax $&tstop 0 $&tmax
wrdata sense_none.txt v(out) v(vbp) v(vtop)
alter ibias dc = $&bias_push
tran $&tmax $&tstop 0 $&tmax
wrdata sense_bias.txt v(out) v(vbp) v(vtop)
alter ibias dc = 0
alter isupply dc = $&supply_push
tran $&tmax $&tstop 0 $&tmax
wrdata sense_supply.txt v(out) v(vbp) v(vtop)
.endc
.end
