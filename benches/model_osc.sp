model oscillator, one band over a staircase of control voltages
.include header.spice
.include cells.spice

* band, control staircase and run length, set per run
.param band=16 vlow=0.2 vstep=0.1 dwell=3.5n start=1n edge=20p tmax=6p tstop=15n
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)} bit4={floor(band/16)}

* supplies, bias bypass closed so the ring bias is settled from the start
vsup vdd 0 {vdd}
ven vco_en 0 {vdd}
vfast ring_fast 0 {vdd}
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}
vb3 band3 0 {bit3*vdd}
vb4 band4 0 {bit4*vdd}

* four control levels through the filter's resistance
vstair stair 0 pwl(0 {vlow} {start+dwell} {vlow} {start+dwell+edge} {vlow+vstep}
+ {start+2*dwell} {vlow+vstep} {start+2*dwell+edge} {vlow+2*vstep}
+ {start+3*dwell} {vlow+2*vstep} {start+3*dwell+edge} {vlow+3*vstep})
rstair stair vctrl 1k
cstair vctrl 0 20f

* ring with its output buffer, the clock-tree estimate and the first divider cell
* tracking code 128
xvco vdd 0 vctrl vco_en ring_fast band0 band1 band2 band3 band4
+ 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 out vco
xbuf vdd 0 out clk_out outbuf
cclk clk_out 0 30f
xdiv vdd 0 out 0 0 modout divout div23
cmod modout 0 1f
cdiv divout 0 1f

.ic v(xvco.a1)=0
.options method=trap
.csparam tmax={tmax}
.csparam tstop={tstop}

.control
tran $&tmax $&tstop 0 $&tmax
wrdata osc.txt v(out) v(vctrl) v(divout)
.endc
.end
