ravspread oscillator at one band and control voltage
.include header.spice
.include cells.spice

* band bits, control voltage and integration
.param band0=1
.param band1=1
.param band2=0
.param band3=1
.param band4=0
.param vc=0.35
.param gear=0

vsup vdd 0 {vdd}
vctl vctrl 0 {vc}
ven en 0 {vdd}
vfast fast 0 0
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
vb3 b3 0 {band3*vdd}
vb4 b4 0 {band4*vdd}

* oscillator with its output buffer, tree load and first divider cell
* tracking code 128
xvco vdd 0 vctrl en fast b0 b1 b2 b3 b4
+ 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 ring vco
xout vdd 0 ring clk_out outbuf
ctree clk_out 0 30f
xdiv vdd 0 ring 0 0 modout divout div23
.ic v(xvco.a1)=0

.meas tran t1 when v(ring)={vdd/2} rise=4
.meas tran t2 when v(ring)={vdd/2} rise=16

.options method=trap
.tran 2p 18n
.csparam gear={gear}
.control
* fall back to Gear where the divider stops trapezoidal integration
if gear > 0
  option method=gear
end
run
.endc
.end
