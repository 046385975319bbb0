model oscillator, one band at one tracking code and one control level
.include header.spice
.include cells.spice

* band, code, control level and run length, set per run
.param band=16 code=128 vlevel=0.35 tmax=6p tstop=5n
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)} bit4={floor(band/16)}
.param low={code-16*floor(code/16)} high={floor(code/16)}

* supplies, bias bypass closed so the ring bias is settled from the start
vsup vdd 0 {vdd}
ven vco_en 0 {vdd}
vfast ring_fast 0 {vdd}
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}
vb3 band3 0 {bit3*vdd}
vb4 band4 0 {bit4*vdd}

* tracking code, binary low bits and thermometer segments
vt0 trk0 0 {(low-2*floor(low/2))*vdd}
vt1 trk1 0 {(floor(low/2)-2*floor(low/4))*vdd}
vt2 trk2 0 {(floor(low/4)-2*floor(low/8))*vdd}
vt3 trk3 0 {floor(low/8)*vdd}
vs0 tseg0 0 {min(max(high-0,0),1)*vdd}
vs1 tseg1 0 {min(max(high-1,0),1)*vdd}
vs2 tseg2 0 {min(max(high-2,0),1)*vdd}
vs3 tseg3 0 {min(max(high-3,0),1)*vdd}
vs4 tseg4 0 {min(max(high-4,0),1)*vdd}
vs5 tseg5 0 {min(max(high-5,0),1)*vdd}
vs6 tseg6 0 {min(max(high-6,0),1)*vdd}
vs7 tseg7 0 {min(max(high-7,0),1)*vdd}
vs8 tseg8 0 {min(max(high-8,0),1)*vdd}
vs9 tseg9 0 {min(max(high-9,0),1)*vdd}
vs10 tseg10 0 {min(max(high-10,0),1)*vdd}
vs11 tseg11 0 {min(max(high-11,0),1)*vdd}
vs12 tseg12 0 {min(max(high-12,0),1)*vdd}
vs13 tseg13 0 {min(max(high-13,0),1)*vdd}
vs14 tseg14 0 {min(max(high-14,0),1)*vdd}

* control level through the filter's resistance
vlevel level 0 {vlevel}
rlevel level vctrl 1k
clevel vctrl 0 20f

* ring with the loads of the oscillator deck
xvco vdd 0 vctrl vco_en ring_fast band0 band1 band2 band3 band4 trk0 trk1 trk2 trk3
+ tseg0 tseg1 tseg2 tseg3 tseg4 tseg5 tseg6 tseg7 tseg8 tseg9 tseg10 tseg11 tseg12 tseg13 tseg14 out vco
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
wrdata code.txt v(out)
.endc
.end
