* ravspread ring oscillator

.subckt vco vdd vss vctrl vco_en ring_fast band0 band1 band2 band3 band4 out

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
Nrefn1 vbpr ensoft rn1 vss nmos_lvt nfin=4 l=20n $ reference sink, its current follows vdd
Nrefn2 rn1 ensoft vss vss nmos_lvt nfin=4 l=20n $ series half
Nrefp1 rp1 vbpr vdd vdd pmos_lvt nfin=8 l=20n $ diode, 1/60 of the fixed head
Nrefp2 vbpr vbpr rp1 vdd pmos_lvt nfin=8 l=20n $ series half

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
Cwrn1 rn1 vss {cwire}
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
