* ravspread ring oscillator

.subckt vco vdd vss vctrl vco_en ring_fast band0 band1 band2 band3 band4 trk0 trk1 trk2 trk3
+ tseg0 tseg1 tseg2 tseg3 tseg4 tseg5 tseg6 tseg7 tseg8 tseg9 tseg10 tseg11 tseg12 tseg13 tseg14 out

* enable restored to the rails
* The line from the logic is a gate input only. The bias reference and the
* V-to-I enables draw their gate current through Rsoft from this pair, so the
* ring does not follow the drive of the line.
Nenn1 enb vco_en vss vss nmos_lvt nfin=1 l=20n $ one load on the line
Nenp1 enb vco_en vdd vdd pmos_lvt nfin=1 l=20n $ one load on the line
Nenn2 enr enb vss vss nmos_lvt nfin=2 l=20n $ drives Rsoft and the pull-up gate
Nenp2 enr enb vdd vdd pmos_lvt nfin=2 l=20n $ drives Rsoft and the pull-up gate

* soft enable
Rsoft enr ensoft {1e4*rscale}
Csoft ensoft vss {5e-15*cscale}

* ring bias reference, supply referred
Nrefp1 rp1 vbpr vdd vdd pmos_lvt nfin=29 l=20n $ diode, about 1/17 of the fixed head
Nrefp2 vbpr vbpr rp1 vdd pmos_lvt nfin=28 l=20n $ series half

* tracking DAC, fixed part
* A stack of ten carries the 96 fixed units. The low bits shunt one or more of
* its sections, so a unit needs no device smaller than a fin and every device
* keeps its gate at the rail, where threshold offsets matter least.
Nfix1 vbpr ensoft fx1 vss nmos_lvt nfin=30 l=20n $ fixed, 96 units with the other nine
Nfix2 fx1 ensoft fx2 vss nmos_lvt nfin=30 l=20n $ fixed
Nfix3 fx2 ensoft fx3 vss nmos_lvt nfin=30 l=20n $ fixed
Nfix4 fx3 ensoft fx4 vss nmos_lvt nfin=30 l=20n $ fixed
Nfix5 fx4 ensoft fx5 vss nmos_lvt nfin=30 l=20n $ fixed
Nfix6 fx5 ensoft fx6 vss nmos_lvt nfin=30 l=20n $ fixed
Nfix7 fx6 ensoft fx7 vss nmos_lvt nfin=30 l=20n $ fixed
Nfix8 fx7 ensoft fx8 vss nmos_lvt nfin=30 l=20n $ fixed
Nfix9 fx8 ensoft fx9 vss nmos_lvt nfin=30 l=20n $ fixed
Nfix10 fx9 ensoft vss vss nmos_lvt nfin=27 l=20n $ never shunted so power-down holds; 27 fins put code 128 on the ring without tracking

* tracking DAC, low bits
Nbit3 vbpr trk3 fx5 vss nmos_lvt nfin=1 l=20n $ 8 units, across five sections
Nbit2 fx5 trk2 fx7 vss nmos_lvt nfin=3 l=20n $ 4 units, across two sections
Nbit1 fx7 trk1 fx8 vss nmos_lvt nfin=6 l=20n $ 2 units, across one section
Nbit0 fx8 trk0 fx9 vss nmos_lvt nfin=3 l=20n $ 1 unit, across one section

* tracking DAC, segments of 16 units
Nseg0 vbpr ensoft sg0 vss nmos_lvt nfin=1 l=20n $ segment 0, 16 units
Ntsw0 sg0 tseg0 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg1 vbpr ensoft sg1 vss nmos_lvt nfin=1 l=20n $ segment 1, 16 units
Ntsw1 sg1 tseg1 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg2 vbpr ensoft sg2 vss nmos_lvt nfin=1 l=20n $ segment 2, 16 units
Ntsw2 sg2 tseg2 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg3 vbpr ensoft sg3 vss nmos_lvt nfin=1 l=20n $ segment 3, 16 units
Ntsw3 sg3 tseg3 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg4 vbpr ensoft sg4 vss nmos_lvt nfin=1 l=20n $ segment 4, 16 units
Ntsw4 sg4 tseg4 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg5 vbpr ensoft sg5 vss nmos_lvt nfin=1 l=20n $ segment 5, 16 units
Ntsw5 sg5 tseg5 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg6 vbpr ensoft sg6 vss nmos_lvt nfin=1 l=20n $ segment 6, 16 units
Ntsw6 sg6 tseg6 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg7 vbpr ensoft sg7 vss nmos_lvt nfin=1 l=20n $ segment 7, 16 units
Ntsw7 sg7 tseg7 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg8 vbpr ensoft sg8 vss nmos_lvt nfin=1 l=20n $ segment 8, 16 units
Ntsw8 sg8 tseg8 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg9 vbpr ensoft sg9 vss nmos_lvt nfin=1 l=20n $ segment 9, 16 units
Ntsw9 sg9 tseg9 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg10 vbpr ensoft sg10 vss nmos_lvt nfin=1 l=20n $ segment 10, 16 units
Ntsw10 sg10 tseg10 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg11 vbpr ensoft sg11 vss nmos_lvt nfin=1 l=20n $ segment 11, 16 units
Ntsw11 sg11 tseg11 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg12 vbpr ensoft sg12 vss nmos_lvt nfin=1 l=20n $ segment 12, 16 units
Ntsw12 sg12 tseg12 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg13 vbpr ensoft sg13 vss nmos_lvt nfin=1 l=20n $ segment 13, 16 units
Ntsw13 sg13 tseg13 vss vss nmos_lvt nfin=1 l=20n $ switch and series half
Nseg14 vbpr ensoft sg14 vss nmos_lvt nfin=1 l=20n $ segment 14, 16 units
Ntsw14 sg14 tseg14 vss vss nmos_lvt nfin=1 l=20n $ switch and series half

* ring bias filter with start-up bypass
Rfilt vbpr vbp {1e6*rscale}
Cfilt vbp vdd {6e-12*cscale}
Nbypass vbpr ring_fast vbp vss nmos_lvt nfin=8 l=20n $ bypass, bias within 1 mV 0.12 us after enable at tt, 0.2 us at ss

* power-down pull-up in two halves
* While enabled the middle node is tied to vbpr, so the upper half leaks into
* the diode and the lower half has no voltage across it. A single pull-up put
* about 10 nA of off-state leakage into the filtered node at ss.
Npower1 pmid enr vdd vdd pmos_lvt nfin=2 l=20n $ pull-up, holds the fixed head off while disabled
Npower2 vbp enr pmid vdd pmos_lvt nfin=2 l=20n $ pull-up, series half
Ntie pmid enr vbpr vss nmos_lvt nfin=1 l=20n $ ties the middle to vbpr while enabled

* control V-to-I
Nvn1 vcp vctrl vn1 vss nmos_lvt nfin=4 l=20n $ rising half of the V-to-I, gain set with the falling half
Nvn2 vn1 vctrl vn2 vss nmos_lvt nfin=4 l=20n $ series half
Nven vn2 ensoft vss vss nmos_lvt nfin=8 l=20n $ enable, twice the V-to-I so it drops little
Ndp1 dp1 vcp vdd vdd pmos_lvt nfin=4 l=20n $ diode, 1/11 of the control head
Ndp2 vcp vcp dp1 vdd pmos_lvt nfin=4 l=20n $ series half
Nvp1 vp1 vctrl vdd vdd pmos_lvt nfin=4 l=20n $ falling half, flattens the V-to-I gain over the window
Nvp2 vcn vctrl vp1 vdd pmos_lvt nfin=4 l=20n $ series half
Ndn1 vcn vcn dn1 vss nmos_lvt nfin=4 l=20n $ diode, 1/11 of the control sink
Ndn2 dn1 vcn dn2 vss nmos_lvt nfin=4 l=20n $ series half
Nden dn2 ensoft vss vss nmos_lvt nfin=8 l=20n $ enable, when off vcn rises and the sink empties vtop

* ring supply
Nhf1 hf1 vbp vdd vdd pmos_lvt nfin=480 l=20n $ fixed head, most of the ring current
Nhf2 vtop vbp hf1 vdd pmos_lvt nfin=480 l=20n $ series half for lower flicker
Nhc1 hc1 vcp vdd vdd pmos_lvt nfin=44 l=20n $ control head, Kvco/f near 0.45 /V
Nhc2 vtop vcp hc1 vdd pmos_lvt nfin=44 l=20n $ series half
Nsk1 vtop vcn sk1 vss nmos_lvt nfin=44 l=20n $ control sink, matches the control head
Nsk2 sk1 vcn vss vss nmos_lvt nfin=44 l=20n $ series half
Ctop vtop vss {2e-12*cscale}

* ring stages
Nrp1 a2 a1 vtop vtop pmos_lvt nfin=384 l=20n $ inverter, sized for vtop near 0.5 V
Nrn1 a2 a1 vss vss nmos_lvt nfin=256 l=20n $ matched to the PMOS at the ring swing
Nrp2 a3 a2 vtop vtop pmos_lvt nfin=384 l=20n $ inverter, sized for vtop near 0.5 V
Nrn2 a3 a2 vss vss nmos_lvt nfin=256 l=20n $ matched to the PMOS at the ring swing
Nrp3 a1 a3 vtop vtop pmos_lvt nfin=384 l=20n $ inverter, sized for vtop near 0.5 V
Nrn3 a1 a3 vss vss nmos_lvt nfin=256 l=20n $ matched to the PMOS at the ring swing

* fixed load, MOS capacitors of both types for a flat C(V)
* Source and drain go on the ring node. With the gate there instead, the model's
* internal drain nodes were singular and the operating point failed.
Ncn1 a1 vdd a1 vss nmos_lvt nfin=3850 l=20n $ fixed load, about 0.35 pF with its PMOS
Ncp1 a1 vss a1 vdd pmos_lvt nfin=3850 l=20n $ inverts where the NMOS does not
Ncn2 a2 vdd a2 vss nmos_lvt nfin=3850 l=20n $ fixed load, about 0.35 pF with its PMOS
Ncp2 a2 vss a2 vdd pmos_lvt nfin=3850 l=20n $ inverts where the NMOS does not
Ncn3 a3 vdd a3 vss nmos_lvt nfin=3850 l=20n $ fixed load, about 0.35 pF with its PMOS
Ncp3 a3 vss a3 vdd pmos_lvt nfin=3850 l=20n $ inverts where the NMOS does not

* band bits restored to the rails
* The switch gates of all three stages hang on each bit, and the ring's swing
* couples into them. Driven from the line itself, the ring ran 1300 ppm slower
* behind 5 kOhm than behind 1 kOhm, so each bit has its own driver here.
Nbn01 bandb0 band0 vss vss nmos_lvt nfin=1 l=20n $ one load on the line
Nbp01 bandb0 band0 vdd vdd pmos_lvt nfin=1 l=20n $ one load on the line
Nbn02 bandr0 bandb0 vss vss nmos_lvt nfin=2 l=20n $ holds 42 fins of switch gate
Nbp02 bandr0 bandb0 vdd vdd pmos_lvt nfin=2 l=20n $ holds 42 fins of switch gate
Nbn11 bandb1 band1 vss vss nmos_lvt nfin=1 l=20n $ one load on the line
Nbp11 bandb1 band1 vdd vdd pmos_lvt nfin=1 l=20n $ one load on the line
Nbn12 bandr1 bandb1 vss vss nmos_lvt nfin=2 l=20n $ holds 84 fins of switch gate
Nbp12 bandr1 bandb1 vdd vdd pmos_lvt nfin=2 l=20n $ holds 84 fins of switch gate
Nbn21 bandb2 band2 vss vss nmos_lvt nfin=1 l=20n $ one load on the line
Nbp21 bandb2 band2 vdd vdd pmos_lvt nfin=1 l=20n $ one load on the line
Nbn22 bandr2 bandb2 vss vss nmos_lvt nfin=4 l=20n $ holds 168 fins of switch gate
Nbp22 bandr2 bandb2 vdd vdd pmos_lvt nfin=4 l=20n $ holds 168 fins of switch gate
Nbn31 bandb3 band3 vss vss nmos_lvt nfin=1 l=20n $ one load on the line
Nbp31 bandb3 band3 vdd vdd pmos_lvt nfin=1 l=20n $ one load on the line
Nbn32 bandr3 bandb3 vss vss nmos_lvt nfin=8 l=20n $ holds 336 fins of switch gate
Nbp32 bandr3 bandb3 vdd vdd pmos_lvt nfin=8 l=20n $ holds 336 fins of switch gate
Nbn41 bandb4 band4 vss vss nmos_lvt nfin=1 l=20n $ one load on the line
Nbp41 bandb4 band4 vdd vdd pmos_lvt nfin=1 l=20n $ one load on the line
Nbn42 bandr4 bandb4 vss vss nmos_lvt nfin=16 l=20n $ holds 672 fins of switch gate
Nbp42 bandr4 bandb4 vdd vdd pmos_lvt nfin=16 l=20n $ holds 672 fins of switch gate

* band capacitor banks, binary
* Each plate has a resistor to vss, because an open switch leaves it floating
* and the operating point then fails.
Nsw10 a1 bandr0 pl10 vss nmos_lvt nfin=14 l=20n $ bank switch, 7 ps with its capacitor
Cb10 pl10 vss {3.05e-14*cscale}
Rb10 pl10 vss {1e9*rscale}
Nsw11 a1 bandr1 pl11 vss nmos_lvt nfin=28 l=20n $ bank switch, 7 ps with its capacitor
Cb11 pl11 vss {6.1e-14*cscale}
Rb11 pl11 vss {1e9*rscale}
Nsw12 a1 bandr2 pl12 vss nmos_lvt nfin=56 l=20n $ bank switch, 7 ps with its capacitor
Cb12 pl12 vss {1.22e-13*cscale}
Rb12 pl12 vss {1e9*rscale}
Nsw13 a1 bandr3 pl13 vss nmos_lvt nfin=112 l=20n $ bank switch, 7 ps with its capacitor
Cb13 pl13 vss {2.44e-13*cscale}
Rb13 pl13 vss {1e9*rscale}
Nsw14 a1 bandr4 pl14 vss nmos_lvt nfin=224 l=20n $ bank switch, 7 ps with its capacitor
Cb14 pl14 vss {4.88e-13*cscale}
Rb14 pl14 vss {1e9*rscale}
Nsw20 a2 bandr0 pl20 vss nmos_lvt nfin=14 l=20n $ bank switch, 7 ps with its capacitor
Cb20 pl20 vss {3.05e-14*cscale}
Rb20 pl20 vss {1e9*rscale}
Nsw21 a2 bandr1 pl21 vss nmos_lvt nfin=28 l=20n $ bank switch, 7 ps with its capacitor
Cb21 pl21 vss {6.1e-14*cscale}
Rb21 pl21 vss {1e9*rscale}
Nsw22 a2 bandr2 pl22 vss nmos_lvt nfin=56 l=20n $ bank switch, 7 ps with its capacitor
Cb22 pl22 vss {1.22e-13*cscale}
Rb22 pl22 vss {1e9*rscale}
Nsw23 a2 bandr3 pl23 vss nmos_lvt nfin=112 l=20n $ bank switch, 7 ps with its capacitor
Cb23 pl23 vss {2.44e-13*cscale}
Rb23 pl23 vss {1e9*rscale}
Nsw24 a2 bandr4 pl24 vss nmos_lvt nfin=224 l=20n $ bank switch, 7 ps with its capacitor
Cb24 pl24 vss {4.88e-13*cscale}
Rb24 pl24 vss {1e9*rscale}
Nsw30 a3 bandr0 pl30 vss nmos_lvt nfin=14 l=20n $ bank switch, 7 ps with its capacitor
Cb30 pl30 vss {3.05e-14*cscale}
Rb30 pl30 vss {1e9*rscale}
Nsw31 a3 bandr1 pl31 vss nmos_lvt nfin=28 l=20n $ bank switch, 7 ps with its capacitor
Cb31 pl31 vss {6.1e-14*cscale}
Rb31 pl31 vss {1e9*rscale}
Nsw32 a3 bandr2 pl32 vss nmos_lvt nfin=56 l=20n $ bank switch, 7 ps with its capacitor
Cb32 pl32 vss {1.22e-13*cscale}
Rb32 pl32 vss {1e9*rscale}
Nsw33 a3 bandr3 pl33 vss nmos_lvt nfin=112 l=20n $ bank switch, 7 ps with its capacitor
Cb33 pl33 vss {2.44e-13*cscale}
Rb33 pl33 vss {1e9*rscale}
Nsw34 a3 bandr4 pl34 vss nmos_lvt nfin=224 l=20n $ bank switch, 7 ps with its capacitor
Cb34 pl34 vss {4.88e-13*cscale}
Rb34 pl34 vss {1e9*rscale}

* output tap, small so the ring loads stay equal within 0.3%
Ntapp out a1 vdd vdd pmos_lvt nfin=10 l=20n $ tap, drives the next stages with full swing
Ntapn out a1 vss vss nmos_lvt nfin=16 l=20n $ wider than the PMOS, its gate reaches only vtop

* wire load
Cwenb enb vss {cwire}
Cwenr enr vss {cwire}
Cwensoft ensoft vss {cwire}
Cwvbpr vbpr vss {cwire}
Cwvbp vbp vss {cwire}
Cwpmid pmid vss {cwire}
Cwfx1 fx1 vss {cwire}
Cwfx2 fx2 vss {cwire}
Cwfx3 fx3 vss {cwire}
Cwfx4 fx4 vss {cwire}
Cwfx5 fx5 vss {cwire}
Cwfx6 fx6 vss {cwire}
Cwfx7 fx7 vss {cwire}
Cwfx8 fx8 vss {cwire}
Cwfx9 fx9 vss {cwire}
Cwsg0 sg0 vss {cwire}
Cwsg1 sg1 vss {cwire}
Cwsg2 sg2 vss {cwire}
Cwsg3 sg3 vss {cwire}
Cwsg4 sg4 vss {cwire}
Cwsg5 sg5 vss {cwire}
Cwsg6 sg6 vss {cwire}
Cwsg7 sg7 vss {cwire}
Cwsg8 sg8 vss {cwire}
Cwsg9 sg9 vss {cwire}
Cwsg10 sg10 vss {cwire}
Cwsg11 sg11 vss {cwire}
Cwsg12 sg12 vss {cwire}
Cwsg13 sg13 vss {cwire}
Cwsg14 sg14 vss {cwire}
Cwrp1 rp1 vss {cwire}
Cwvcp vcp vss {cwire}
Cwvn1 vn1 vss {cwire}
Cwvn2 vn2 vss {cwire}
Cwdp1 dp1 vss {cwire}
Cwvcn vcn vss {cwire}
Cwvp1 vp1 vss {cwire}
Cwdn1 dn1 vss {cwire}
Cwdn2 dn2 vss {cwire}
Cwhf1 hf1 vss {cwire}
Cwhc1 hc1 vss {cwire}
Cwsk1 sk1 vss {cwire}
Cwvtop vtop vss {cwire}
Cwa1 a1 vss {cwire}
Cwa2 a2 vss {cwire}
Cwa3 a3 vss {cwire}
Cwbandb0 bandb0 vss {cwire}
Cwbandr0 bandr0 vss {cwire}
Cwbandb1 bandb1 vss {cwire}
Cwbandr1 bandr1 vss {cwire}
Cwbandb2 bandb2 vss {cwire}
Cwbandr2 bandr2 vss {cwire}
Cwbandb3 bandb3 vss {cwire}
Cwbandr3 bandr3 vss {cwire}
Cwbandb4 bandb4 vss {cwire}
Cwbandr4 bandr4 vss {cwire}
Cwpl10 pl10 vss {cwire}
Cwpl11 pl11 vss {cwire}
Cwpl12 pl12 vss {cwire}
Cwpl13 pl13 vss {cwire}
Cwpl14 pl14 vss {cwire}
Cwpl20 pl20 vss {cwire}
Cwpl21 pl21 vss {cwire}
Cwpl22 pl22 vss {cwire}
Cwpl23 pl23 vss {cwire}
Cwpl24 pl24 vss {cwire}
Cwpl30 pl30 vss {cwire}
Cwpl31 pl31 vss {cwire}
Cwpl32 pl32 vss {cwire}
Cwpl33 pl33 vss {cwire}
Cwpl34 pl34 vss {cwire}

.ends vco
