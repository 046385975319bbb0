ravspread ring bias at the operating point
.include header.spice
.include cells.spice

* control voltage at mid-window, band 0
vsup vdd 0 {vdd}
vctl vctrl 0 {vdd/2}
ven en 0 {vdd}
vfast fast 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

* oscillator with its output buffer and tree load
* tracking code 128
xvco vdd 0 vctrl en fast b0 b1 b2 b3 b4
+ 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 ring vco
xout vdd 0 ring clk_out outbuf
ctree clk_out 0 30f

.options klu gmin=1e-10 rshunt=1e10 abstol=1e-10
.control
* filtered ring bias with the bypass open
op
let vbp = v(xvco.vbp)
print vbp
.endc
.end
