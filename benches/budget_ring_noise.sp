budget ring noise, the ring stages held at one point of their cycle
.include header.spice
.include cells.spice
.include ring.spice

* band and the node voltages of the frozen point, set per run
.param band=4 va1=0.1 va2=0.45 va3=0.2 vvtop=0.466
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)} bit4={floor(band/16)}

vsup vdd 0 {vdd}
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}
vb3 band3 0 {bit3*vdd}
vb4 band4 0 {bit4*vdd}

* ring nodes held by noiseless sources, their currents read through zero-volt sources
vhold1 hold1 0 {va1} ac 1
vsense1 hold1 a1 0
hsense1 sense1 0 vsense1 1
vhold2 hold2 0 {va2}
vsense2 hold2 a2 0
hsense2 sense2 0 vsense2 1
vhold3 hold3 0 {va3}
vsense3 hold3 a3 0
hsense3 sense3 0 vsense3 1
vholdtop vtop 0 {vvtop}

* stages with the tap and the output buffer it drives
xcore vdd 0 vtop band0 band1 band2 band3 band4 a1 a2 a3 out ring_core
xbuf vdd 0 out clk_out outbuf
cclk clk_out 0 30f

* KLU breaks .noise, so this deck keeps the default solver
.control
set filetype=ascii
noise v(sense1) vhold1 dec 3 1e4 1e10 1
setplot noise1
write noise_a1.raw
noise v(sense2) vhold1 dec 3 1e4 1e10 1
setplot noise3
write noise_a2.raw
noise v(sense3) vhold1 dec 3 1e4 1e10 1
setplot noise5
write noise_a3.raw
.endc
.end
