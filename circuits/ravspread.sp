* ravspread analog top

.subckt ravspread vdd vss ref_clk clk_out fb_clk bias_en vco_en ring_fast pump_en force_en force_sel0 force_sel1
+ band0 band1 band2 band3 band4 icp0 icp1 icp2 m0 m1 m2 m3 m4
+ trk0 trk1 trk2 trk3 tseg0 tseg1 tseg2 tseg3 tseg4 tseg5 tseg6 tseg7 tseg8 tseg9 tseg10 tseg11 tseg12 tseg13 tseg14 track_en vc_hi vc_mid vc_lo

* pump reference and detector
xbias vdd vss bias_en iref bias
xpfd vdd vss ref_clk fb_clk up up_b dn dn_b pfd

* pump and filter
xcp vdd vss iref up up_b dn dn_b pump_en icp0 icp1 icp2 vctrl cp
xlpf vdd vss vctrl force_en force_sel0 force_sel1 lpf

* oscillator, output and feedback divider
xvco vdd vss vctrl vco_en ring_fast band0 band1 band2 band3 band4
+ trk0 trk1 trk2 trk3 tseg0 tseg1 tseg2 tseg3 tseg4 tseg5 tseg6 tseg7 tseg8 tseg9 tseg10 tseg11 tseg12 tseg13 tseg14 ring vco
xout vdd vss ring clk_out outbuf
xmmd vdd vss ring m0 m1 m2 m3 m4 fb_clk mmd

* control window comparators
xtrack vdd vss vctrl track_en ref_clk vc_hi vc_mid vc_lo track

* wire load
cw1 iref vss {cwire}
cw2 up vss {cwire}
cw3 up_b vss {cwire}
cw4 dn vss {cwire}
cw5 dn_b vss {cwire}
cw6 vctrl vss {cwire}
cw7 ring vss {cwire}
.ends ravspread
