Divider modulus count, driven by the ring at its top band
.include header.spice
.include cells.spice
.include $ROOT/circuits/mmd.sp

* control margin, latest stop, step cap and tail, set per run
* The modulus sequence is a d_state table, sequence.txt in the run folder,
* which benches/div.py writes before the run.
.param margin=0.20
.param stop=160n
.param step=4p
.param tail=0.4n
.param rline=1k
.param cline=5f

* supply
vsup vdd 0 {vdd}
vss vss 0 0

* static lines of the ring through the logic's driver resistance and wire
ven en_src 0 {vdd}
ren en_src vco_en {rline}
cen vco_en 0 {cline}
vfast fast_src 0 0
rfast fast_src ring_fast {rline}
cfast ring_fast 0 {cline}
vband band_src 0 0
rband0 band_src band0 {rline}
cband0 band0 0 {cline}
rband1 band_src band1 {rline}
cband1 band1 0 {cline}
rband2 band_src band2 {rline}
cband2 band2 0 {cline}
rband3 band_src band3 {rline}
cband3 band3 0 {cline}
rband4 band_src band4 {rline}
cband4 band4 0 {cline}

* tracking code 128 through the same line drive
vcodehi codehi_src 0 {vdd}
vcodelo codelo_src 0 0
rtrk0 codelo_src trk0 {rline}
ctrk0 trk0 0 {cline}
rtrk1 codelo_src trk1 {rline}
ctrk1 trk1 0 {cline}
rtrk2 codelo_src trk2 {rline}
ctrk2 trk2 0 {cline}
rtrk3 codelo_src trk3 {rline}
ctrk3 trk3 0 {cline}
rtseg0 codehi_src tseg0 {rline}
ctseg0 tseg0 0 {cline}
rtseg1 codehi_src tseg1 {rline}
ctseg1 tseg1 0 {cline}
rtseg2 codehi_src tseg2 {rline}
ctseg2 tseg2 0 {cline}
rtseg3 codehi_src tseg3 {rline}
ctseg3 tseg3 0 {cline}
rtseg4 codehi_src tseg4 {rline}
ctseg4 tseg4 0 {cline}
rtseg5 codehi_src tseg5 {rline}
ctseg5 tseg5 0 {cline}
rtseg6 codehi_src tseg6 {rline}
ctseg6 tseg6 0 {cline}
rtseg7 codehi_src tseg7 {rline}
ctseg7 tseg7 0 {cline}
rtseg8 codelo_src tseg8 {rline}
ctseg8 tseg8 0 {cline}
rtseg9 codelo_src tseg9 {rline}
ctseg9 tseg9 0 {cline}
rtseg10 codelo_src tseg10 {rline}
ctseg10 tseg10 0 {cline}
rtseg11 codelo_src tseg11 {rline}
ctseg11 tseg11 0 {cline}
rtseg12 codelo_src tseg12 {rline}
ctseg12 tseg12 0 {cline}
rtseg13 codelo_src tseg13 {rline}
ctseg13 tseg13 0 {cline}
rtseg14 codelo_src tseg14 {rline}
ctseg14 tseg14 0 {cline}

* control voltage at the top of the window, through 1 kOhm and 20 fF as in the osc bench
vctl ctl_src 0 {vdd-margin}
rctl ctl_src vctrl 1k
cctl vctrl 0 20f

* ring on band 0, its tap into the output buffer and the divider as in the analog top
xvco vdd vss vctrl vco_en ring_fast band0 band1 band2 band3 band4
+ trk0 trk1 trk2 trk3 tseg0 tseg1 tseg2 tseg3 tseg4 tseg5 tseg6 tseg7 tseg8 tseg9 tseg10 tseg11 tseg12 tseg13 tseg14 ring vco
cring ring 0 {cwire}
xout vdd vss ring clk_out outbuf
xmmd vdd vss ring m0 m1 m2 m3 m4 fb mmd

* clock tree's first inverter and wire on the output
Ntreen tree clk_out 0 0 nmos_lvt nfin=20 l=20n $ input charge of a BUFx16f within 3%
Ntreep tree clk_out vdd vdd pmos_lvt nfin=20 l=20n $ input charge of a BUFx16f within 3%
ctreeout tree 0 20f
ctree clk_out 0 20f

* fb loads, the detector's four fb gates and a clock pin of the logic
Nfbn fbgate fb 0 0 nmos_lvt nfin=3 l=20n $ fins of the detector's fb gates
Nfbp fbgate fb vdd vdd pmos_lvt nfin=3 l=20n $ fins of the detector's fb gates
cfbgate fbgate 0 {cwire}
* The pin's inverter carries 9 fF, the tree inverter's 1 fF a fin, because
* with its wire alone the output stopped trap with "Timestep too small".
Npinn fbpin fb 0 0 nmos_lvt nfin=9 l=20n $ gate fins of an INVx3
Npinp fbpin fb vdd vdd pmos_lvt nfin=9 l=20n $ gate fins of an INVx3
cfbpin fbpin 0 9f
cfb fb 0 {cwire}

* modulus logic on fb, new bits about 60 ps after each rising edge
* The bridge and table delays are 4.3 and 31.3 ps, because with 5 and 30 ps
* the tt run stopped with "Timestep too small" 3 ps after a divided edge.
abridge [fb] [fbd] fbadc
.model fbadc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=4.3p fall_delay=4.3p)
atie [vss] [lowd] tieadc
.model tieadc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=4.3p fall_delay=4.3p)
astate [lowd] fbd lowd [b0 b1 b2 b3 b4 last] sequence
.model sequence d_state(clk_delay=31.3p reset_delay=31.3p state_file="sequence.txt" reset_state=0)

* modulus lines through the logic's driver resistance and wire
* The lines stand in for the logic's buffers as the loop decks' lines do, with
* 10 ps edges through 1 kOhm and 5 fF. The bits settle long before the register
* takes them, so only a real edge and the pass gates' charge on the line matter.
* An inverter of 12 fins on each line stopped trap with "Timestep too small".
adac [b0 b1 b2 b3 b4] [m0d m1d m2d m3d m4d] moddac
.model moddac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
rm0 m0d m0 {rline}
rm1 m1d m1 {rline}
rm2 m2d m2 {rline}
rm3 m3d m3 {rline}
rm4 m4d m4 {rline}
cm0 m0 0 {cline}
cm1 m1 0 {cline}
cm2 m2 0 {cline}
cm3 m3 0 {cline}
cm4 m4 0 {cline}

* end-of-sequence flag, high after the last divided edge that the count needs
alast [last] [done] lastdac
.model lastdac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p)
cdone done 0 {cwire}

* start the ring from one low node, every cell parked and the register at zero
.ic v(xvco.a1)=0
.ic v(xmmd.xc0.qm)=0 v(xmmd.xc0.mm)=0 v(xmmd.xc0.qs)={vdd} v(xmmd.xc0.ms)={vdd}
+ v(xmmd.xc1.qm)=0 v(xmmd.xc1.mm)=0 v(xmmd.xc1.qs)={vdd} v(xmmd.xc1.ms)={vdd}
+ v(xmmd.xc2.qm)=0 v(xmmd.xc2.mm)=0 v(xmmd.xc2.qs)={vdd} v(xmmd.xc2.ms)={vdd}
+ v(xmmd.xc3.qm)=0 v(xmmd.xc3.mm)=0 v(xmmd.xc3.qs)={vdd} v(xmmd.xc3.ms)={vdd}
.ic v(xmmd.xr0.mm)=0 v(xmmd.xr0.ms)={vdd} v(xmmd.xr1.mm)=0 v(xmmd.xr1.ms)={vdd} v(xmmd.xr2.mm)=0
+ v(xmmd.xr2.ms)={vdd} v(xmmd.xr3.mm)=0 v(xmmd.xr3.ms)={vdd} v(xmmd.xr4.mm)=0 v(xmmd.xr4.ms)={vdd}
* rshunt lets the operating point converge at ss and -40 C, and adds under 0.1 nA a node
.options method=trap abstol=1e-10 klu rshunt=1e10
.csparam stop={stop}
.csparam step={step}
.csparam tail={tail}
.csparam half={vdd/2}

.control
* Keep trtol at its default. XSPICE lowers it to 1 for the whole circuit, which
* rejected a quarter of the time points here and saved none of the accuracy.
set xtrtol=7
save v(ring) v(fb) v(done)

* run to the divided edge that ends the sequence and a short tail after it
stop when v(done) > $&half
tran $&step $&stop 0 $&step
let ending = time[length(time) - 1] + tail
if ending < stop
  delete all
  stop when time > $&ending
  resume
end
wrdata div.txt v(ring) v(fb)
rusage totcputime traniter accept rejected
.endc
.end
