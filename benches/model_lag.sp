model oscillator, the ring-bias filter's step response to 16 units of tracking code
.include header.spice
.include cells.spice

* band, control level, step time and run length, set per run
.param band=16 vlevel=0.35 tstep=1u tmax=50n tstop=40u
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)} bit4={floor(band/16)}

* supplies, bias bypass open so the step passes the filter
vsup vdd 0 {vdd}
ven vco_en 0 {vdd}
vfast ring_fast 0 0
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}
vb3 band3 0 {bit3*vdd}
vb4 band4 0 {bit4*vdd}

* tracking code 128, then 144 as segment 8 switches in
vt0 trk0 0 0
vt1 trk1 0 0
vt2 trk2 0 0
vt3 trk3 0 0
vs0 tseg0 0 {vdd}
vs1 tseg1 0 {vdd}
vs2 tseg2 0 {vdd}
vs3 tseg3 0 {vdd}
vs4 tseg4 0 {vdd}
vs5 tseg5 0 {vdd}
vs6 tseg6 0 {vdd}
vs7 tseg7 0 {vdd}
vs8 tseg8 0 pwl(0 0 {tstep} 0 {tstep+1n} {vdd})
vs9 tseg9 0 0
vs10 tseg10 0 0
vs11 tseg11 0 0
vs12 tseg12 0 0
vs13 tseg13 0 0
vs14 tseg14 0 0

vlevel level 0 {vlevel}
rlevel level vctrl 1k
clevel vctrl 0 20f

xvco vdd 0 vctrl vco_en ring_fast band0 band1 band2 band3 band4 trk0 trk1 trk2 trk3
+ tseg0 tseg1 tseg2 tseg3 tseg4 tseg5 tseg6 tseg7 tseg8 tseg9 tseg10 tseg11 tseg12 tseg13 tseg14 out vco
xbuf vdd 0 out clk_out outbuf
cclk clk_out 0 30f

* ring held at one state
* A running ring would hold the step near 6 ps for the filter's tens of
* microseconds. The filter's node sees only the heads' gates, and a1 held low
* or high gave time constants 0.3% apart (tt, band 11).
vhold xvco.a1 0 0

.options method=trap
.csparam tmax={tmax}
.csparam tstop={tstop}

.control
tran $&tmax $&tstop 0 $&tmax
wrdata lag.txt v(xvco.vbp)
.endc
.end
