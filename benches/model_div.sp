model divider, N_cal 8 then 4 at the top frequency of the ring
.include header.spice
.include cells.spice
.include $ROOT/circuits/mmd.sp

* input period, modulus change and run length, set per run
.param period=200p tswitch=10n tstop=16n tmax=3p

* supply and the input clock with the ring tap's edges and source resistance
vdd vdd 0 {vdd}
vss vss 0 0
vsrc src 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
rsrc src clk 200
cclk clk 0 {cwire}

* modulus 8 (01000), then 4 (00100) from tswitch, through the logic's drive
vm0 m0d 0 0
vm1 m1d 0 0
vm2 m2d 0 pwl(0 0 {tswitch} 0 {tswitch+20p} {vdd})
vm3 m3d 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch+20p} 0)
vm4 m4d 0 0
rm0 m0d m0 1k
rm1 m1d m1 1k
rm2 m2d m2 1k
rm3 m3d m3 1k
rm4 m4d m4 1k
cm0 m0 0 5f
cm1 m1 0 5f
cm2 m2 0 5f
cm3 m3 0 5f
cm4 m4 0 5f

* divider, fb loaded by the detector's flip-flop clock pin and its wire
xmmd vdd vss clk m0 m1 m2 m3 m4 fb mmd
cfb fb 0 1f

* start every cell parked, the register at 8
.ic v(xmmd.xc0.qm)=0 v(xmmd.xc0.mm)=0 v(xmmd.xc0.qs)={vdd} v(xmmd.xc0.ms)={vdd}
+ v(xmmd.xc1.qm)=0 v(xmmd.xc1.mm)=0 v(xmmd.xc1.qs)={vdd} v(xmmd.xc1.ms)={vdd}
+ v(xmmd.xc2.qm)=0 v(xmmd.xc2.mm)=0 v(xmmd.xc2.qs)={vdd} v(xmmd.xc2.ms)={vdd}
+ v(xmmd.xc3.qm)=0 v(xmmd.xc3.mm)=0 v(xmmd.xc3.qs)={vdd} v(xmmd.xc3.ms)={vdd}
.options method=trap abstol=1e-10 klu
* gmin and rshunt let the operating point at ff converge
.options gmin=1e-10 rshunt=1e10
.csparam tmax={tmax}
.csparam tstop={tstop}

.control
tran $&tmax $&tstop 0 $&tmax
wrdata fb.txt v(fb)
.endc
.end
