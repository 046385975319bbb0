* ravspread vctrl window comparators

.subckt track vdd vss vctrl track_en clk vc_hi vc_mid vc_lo

* enable inverted for the divider's top switch
Nenn en_b track_en vss vss nmos_lvt nfin=1 l=20n $ logic only
Nenp en_b track_en vdd vdd pmos_lvt nfin=1 l=20n $ logic only

* tap divider, 200 kOhm, 3.5 uA while enabled
Ndtop dtop en_b vdd vdd pmos_lvt nfin=16 l=20n $ switch, under 0.1% of the string
Rd1 dtop tap60 {80e3*rscale}
Rd2 tap60 tap50 {20e3*rscale}
Rd3 tap50 tap40 {20e3*rscale}
Rd4 tap40 dbot {80e3*rscale}
Ndbot dbot track_en vss vss nmos_lvt nfin=16 l=20n $ switch, under 0.1% of the string
* Each tap holds 200 fF against the comparators' kickback. With 20 fF the
* kick had not settled by the next decision and every threshold read 2.5 mV
* high at tt.
Ct60 tap60 vss {200e-15*cscale}
Ct50 tap50 vss {200e-15*cscale}
Ct40 tap40 vss {200e-15*cscale}

* vctrl filter
* The input pairs draw their channel charge from vctrl on every rising clock
* edge and return it on the falling edge. Through Rin that charge lands on Cin,
* which also matches the 200 fF on each tap.
Rin vctrl vsense {100e3*rscale}
Cin vsense vss {200e-15*cscale}

* hi: high when vctrl is above tap60
Nhiia0 hid1 vsense his vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nhiia1 hid1 vsense his vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nhiia2 hid1 vsense his vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nhiia3 hid1 vsense his vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nhiib0 hid2 tap60 his vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nhiib1 hid2 tap60 his vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nhiib2 hid2 tap60 his vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nhiib3 hid2 tap60 his vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nhitail his clk hit vss nmos_lvt nfin=4 l=20n $ tail, decides within 100 ps at ss
Nhien hit track_en vss vss nmos_lvt nfin=4 l=20n $ cuts the tail while tracking is off
Nhiln1 hio1 hio2 hid1 vss nmos_lvt nfin=2 l=20n $ latch, regenerates the input pair's difference
Nhiln2 hio2 hio1 hid2 vss nmos_lvt nfin=2 l=20n $ latch, regenerates the input pair's difference
Nhilp1 hio1 hio2 vdd vdd pmos_lvt nfin=2 l=20n $ latch, restores the high side
Nhilp2 hio2 hio1 vdd vdd pmos_lvt nfin=2 l=20n $ latch, restores the high side
Nhipc1 hio1 clk vdd vdd pmos_lvt nfin=1 l=20n $ precharge
Nhipc2 hio2 clk vdd vdd pmos_lvt nfin=1 l=20n $ precharge
Nhipd1 hid1 clk vdd vdd pmos_lvt nfin=1 l=20n $ precharge of the pair's drain, no memory between cycles
Nhipd2 hid2 clk vdd vdd pmos_lvt nfin=1 l=20n $ precharge of the pair's drain, no memory between cycles
* hi hold: q from the falling side, forced low while tracking is off
Nhiqn1 hiq hio1 hiqm vss nmos_lvt nfin=1 l=20n $ logic only
Nhiqn2 hiqm hiqb vss vss nmos_lvt nfin=1 l=20n $ logic only
Nhiqp1 hiq hio1 vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nhiqp2 hiq hiqb vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nhibn1 hiqb hio2 hibm1 vss nmos_lvt nfin=1 l=20n $ logic only
Nhibn2 hibm1 hiq hibm2 vss nmos_lvt nfin=1 l=20n $ logic only
Nhibn3 hibm2 track_en vss vss nmos_lvt nfin=1 l=20n $ logic only
Nhibp1 hiqb hio2 vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nhibp2 hiqb hiq vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nhibp3 hiqb track_en vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nhion vc_hi hiqb vss vss nmos_lvt nfin=2 l=20n $ drives the logic's input and wire
Nhiop vc_hi hiqb vdd vdd pmos_lvt nfin=2 l=20n $ drives the logic's input and wire

* mid: high when vctrl is above tap50
Nmidia0 midd1 vsense mids vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nmidia1 midd1 vsense mids vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nmidia2 midd1 vsense mids vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nmidia3 midd1 vsense mids vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nmidib0 midd2 tap50 mids vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nmidib1 midd2 tap50 mids vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nmidib2 midd2 tap50 mids vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nmidib3 midd2 tap50 mids vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nmidtail mids clk midt vss nmos_lvt nfin=4 l=20n $ tail, decides within 100 ps at ss
Nmiden midt track_en vss vss nmos_lvt nfin=4 l=20n $ cuts the tail while tracking is off
Nmidln1 mido1 mido2 midd1 vss nmos_lvt nfin=2 l=20n $ latch, regenerates the input pair's difference
Nmidln2 mido2 mido1 midd2 vss nmos_lvt nfin=2 l=20n $ latch, regenerates the input pair's difference
Nmidlp1 mido1 mido2 vdd vdd pmos_lvt nfin=2 l=20n $ latch, restores the high side
Nmidlp2 mido2 mido1 vdd vdd pmos_lvt nfin=2 l=20n $ latch, restores the high side
Nmidpc1 mido1 clk vdd vdd pmos_lvt nfin=1 l=20n $ precharge
Nmidpc2 mido2 clk vdd vdd pmos_lvt nfin=1 l=20n $ precharge
Nmidpd1 midd1 clk vdd vdd pmos_lvt nfin=1 l=20n $ precharge of the pair's drain, no memory between cycles
Nmidpd2 midd2 clk vdd vdd pmos_lvt nfin=1 l=20n $ precharge of the pair's drain, no memory between cycles
* mid hold: q from the falling side, forced low while tracking is off
Nmidqn1 midq mido1 midqm vss nmos_lvt nfin=1 l=20n $ logic only
Nmidqn2 midqm midqb vss vss nmos_lvt nfin=1 l=20n $ logic only
Nmidqp1 midq mido1 vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nmidqp2 midq midqb vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nmidbn1 midqb mido2 midbm1 vss nmos_lvt nfin=1 l=20n $ logic only
Nmidbn2 midbm1 midq midbm2 vss nmos_lvt nfin=1 l=20n $ logic only
Nmidbn3 midbm2 track_en vss vss nmos_lvt nfin=1 l=20n $ logic only
Nmidbp1 midqb mido2 vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nmidbp2 midqb midq vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nmidbp3 midqb track_en vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nmidon vc_mid midqb vss vss nmos_lvt nfin=2 l=20n $ drives the logic's input and wire
Nmidop vc_mid midqb vdd vdd pmos_lvt nfin=2 l=20n $ drives the logic's input and wire

* lo: high when tap40 is above vctrl
Nloia0 lod1 tap40 los vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nloia1 lod1 tap40 los vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nloia2 lod1 tap40 los vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nloia3 lod1 tap40 los vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nloib0 lod2 vsense los vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nloib1 lod2 vsense los vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nloib2 lod2 vsense los vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nloib3 lod2 vsense los vss nmos_lvt nfin=1 l=20n $ input, four instances so offsets average to 1/2
Nlotail los clk lot vss nmos_lvt nfin=4 l=20n $ tail, decides within 100 ps at ss
Nloen lot track_en vss vss nmos_lvt nfin=4 l=20n $ cuts the tail while tracking is off
Nloln1 loo1 loo2 lod1 vss nmos_lvt nfin=2 l=20n $ latch, regenerates the input pair's difference
Nloln2 loo2 loo1 lod2 vss nmos_lvt nfin=2 l=20n $ latch, regenerates the input pair's difference
Nlolp1 loo1 loo2 vdd vdd pmos_lvt nfin=2 l=20n $ latch, restores the high side
Nlolp2 loo2 loo1 vdd vdd pmos_lvt nfin=2 l=20n $ latch, restores the high side
Nlopc1 loo1 clk vdd vdd pmos_lvt nfin=1 l=20n $ precharge
Nlopc2 loo2 clk vdd vdd pmos_lvt nfin=1 l=20n $ precharge
Nlopd1 lod1 clk vdd vdd pmos_lvt nfin=1 l=20n $ precharge of the pair's drain, no memory between cycles
Nlopd2 lod2 clk vdd vdd pmos_lvt nfin=1 l=20n $ precharge of the pair's drain, no memory between cycles
* lo hold: q from the falling side, forced low while tracking is off
Nloqn1 loq loo1 loqm vss nmos_lvt nfin=1 l=20n $ logic only
Nloqn2 loqm loqb vss vss nmos_lvt nfin=1 l=20n $ logic only
Nloqp1 loq loo1 vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nloqp2 loq loqb vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nlobn1 loqb loo2 lobm1 vss nmos_lvt nfin=1 l=20n $ logic only
Nlobn2 lobm1 loq lobm2 vss nmos_lvt nfin=1 l=20n $ logic only
Nlobn3 lobm2 track_en vss vss nmos_lvt nfin=1 l=20n $ logic only
Nlobp1 loqb loo2 vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nlobp2 loqb loq vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nlobp3 loqb track_en vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nloon vc_lo loqb vss vss nmos_lvt nfin=2 l=20n $ drives the logic's input and wire
Nloop vc_lo loqb vdd vdd pmos_lvt nfin=2 l=20n $ drives the logic's input and wire

* wire load
Cwen_b en_b vss {cwire}
Cwdtop dtop vss {cwire}
Cwdbot dbot vss {cwire}
Cwtap60 tap60 vss {cwire}
Cwtap50 tap50 vss {cwire}
Cwtap40 tap40 vss {cwire}
Cwvsense vsense vss {cwire}
Cwhid1 hid1 vss {cwire}
Cwhid2 hid2 vss {cwire}
Cwhis his vss {cwire}
Cwhit hit vss {cwire}
Cwhio1 hio1 vss {cwire}
Cwhio2 hio2 vss {cwire}
Cwhiq hiq vss {cwire}
Cwhiqm hiqm vss {cwire}
Cwhiqb hiqb vss {cwire}
Cwhibm1 hibm1 vss {cwire}
Cwhibm2 hibm2 vss {cwire}
Cwmidd1 midd1 vss {cwire}
Cwmidd2 midd2 vss {cwire}
Cwmids mids vss {cwire}
Cwmidt midt vss {cwire}
Cwmido1 mido1 vss {cwire}
Cwmido2 mido2 vss {cwire}
Cwmidq midq vss {cwire}
Cwmidqm midqm vss {cwire}
Cwmidqb midqb vss {cwire}
Cwmidbm1 midbm1 vss {cwire}
Cwmidbm2 midbm2 vss {cwire}
Cwlod1 lod1 vss {cwire}
Cwlod2 lod2 vss {cwire}
Cwlos los vss {cwire}
Cwlot lot vss {cwire}
Cwloo1 loo1 vss {cwire}
Cwloo2 loo2 vss {cwire}
Cwloq loq vss {cwire}
Cwloqm loqm vss {cwire}
Cwloqb loqb vss {cwire}
Cwlobm1 lobm1 vss {cwire}
Cwlobm2 lobm2 vss {cwire}

.ends track
