* Charge pump

.subckt cp vdd vss iref up up_b dn dn_b pump_en icp0 icp1 icp2 vctrl

* control inverters
Nien en_b pump_en vss vss nmos_lvt nfin=1 l=20n $ logic only
Npen en_b pump_en vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Ni0 b0 icp0 vss vss nmos_lvt nfin=1 l=20n $ logic only
Np0 b0 icp0 vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Ni1 b1 icp1 vss vss nmos_lvt nfin=1 l=20n $ logic only
Np1 b1 icp1 vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Ni2 b2 icp2 vss vss nmos_lvt nfin=1 l=20n $ logic only
Np2 b2 icp2 vdd vdd pmos_lvt nfin=1 l=20n $ logic only

* unit sources
* Every unit is a stack of three with 24 kOhm under it (a group of n units
* shares 24k/n), about 80 mV, which cuts the spread from threshold mismatch
* about 2.5 times and leaves the stack 0.1 V at the ends of the window. Units
* are separate instances so that their offsets average.

* mirror input, eight units from the bias
* pump_en low grounds the NMOS gates and lifts vbp, so both sources stop and
* vctrl is left floating.
Nroff iref en_b vss vss nmos_lvt nfin=8 l=20n $ pump off, sinks the bias current within 25 mV of vss
Nra1 iref iref ra1 vss nmos_lvt nfin=8 l=20n $ unit
Nra2 ra1 iref ra2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nra3 ra2 iref rs vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nrb1 iref iref rb1 vss nmos_lvt nfin=8 l=20n $ unit
Nrb2 rb1 iref rb2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nrb3 rb2 iref rs vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nrc1 iref iref rc1 vss nmos_lvt nfin=8 l=20n $ unit
Nrc2 rc1 iref rc2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nrc3 rc2 iref rs vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nrd1 iref iref rd1 vss nmos_lvt nfin=8 l=20n $ unit
Nrd2 rd1 iref rd2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nrd3 rd2 iref rs vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nre1 iref iref re1 vss nmos_lvt nfin=8 l=20n $ unit
Nre2 re1 iref re2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nre3 re2 iref rs vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nrf1 iref iref rf1 vss nmos_lvt nfin=8 l=20n $ unit
Nrf2 rf1 iref rf2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nrf3 rf2 iref rs vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nrg1 iref iref rg1 vss nmos_lvt nfin=8 l=20n $ unit
Nrg2 rg1 iref rg2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nrg3 rg2 iref rs vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nrh1 iref iref rh1 vss nmos_lvt nfin=8 l=20n $ unit
Nrh2 rh1 iref rh2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nrh3 rh2 iref rs vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nrs rs vdd rr vss nmos_lvt nfin=32 l=20n $ copies the trim switch drop
Rr rr vss {3k*rscale}

* PMOS bias from one unit
Nqa1 vbp iref qa1 vss nmos_lvt nfin=8 l=20n $ unit
Nqa2 qa1 iref qa2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nqa3 qa2 iref qs vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nqs qs vdd qr vss nmos_lvt nfin=4 l=20n $ copies the trim switch drop
Rq qr vss {24k*rscale}
Nqda1 vbp vbp qda1 vdd pmos_lvt nfin=8 l=20n $ unit
Nqda2 qda1 vbp qda2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nqda3 qda2 vbp qds vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nqds qds vss qdr vdd pmos_lvt nfin=4 l=20n $ copies the trim switch drop
Rqd vdd qdr {24k*rscale}
Nqoff vbp pump_en vdd vdd pmos_lvt nfin=1 l=20n $ pump off

* down current, (4 + code) units
Nd4a1 sn iref d4a1 vss nmos_lvt nfin=8 l=20n $ unit
Nd4a2 d4a1 iref d4a2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd4a3 d4a2 iref d4s vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd4b1 sn iref d4b1 vss nmos_lvt nfin=8 l=20n $ unit
Nd4b2 d4b1 iref d4b2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd4b3 d4b2 iref d4s vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd4c1 sn iref d4c1 vss nmos_lvt nfin=8 l=20n $ unit
Nd4c2 d4c1 iref d4c2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd4c3 d4c2 iref d4s vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd4d1 sn iref d4d1 vss nmos_lvt nfin=8 l=20n $ unit
Nd4d2 d4d1 iref d4d2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd4d3 d4d2 iref d4s vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd4s d4s vdd d4r vss nmos_lvt nfin=16 l=20n $ always on
Rd4 d4r vss {6k*rscale}
Nd0a1 sn iref d0a1 vss nmos_lvt nfin=8 l=20n $ unit
Nd0a2 d0a1 iref d0a2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd0a3 d0a2 iref d0s vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd0s d0s icp0 d0r vss nmos_lvt nfin=4 l=20n $ trim switch
Rd0 d0r vss {24k*rscale}
Nd1a1 sn iref d1a1 vss nmos_lvt nfin=8 l=20n $ unit
Nd1a2 d1a1 iref d1a2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd1a3 d1a2 iref d1s vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd1b1 sn iref d1b1 vss nmos_lvt nfin=8 l=20n $ unit
Nd1b2 d1b1 iref d1b2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd1b3 d1b2 iref d1s vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd1s d1s icp1 d1r vss nmos_lvt nfin=8 l=20n $ trim switch
Rd1 d1r vss {12k*rscale}
Nd2a1 sn iref d2a1 vss nmos_lvt nfin=8 l=20n $ unit
Nd2a2 d2a1 iref d2a2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd2a3 d2a2 iref d2s vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd2b1 sn iref d2b1 vss nmos_lvt nfin=8 l=20n $ unit
Nd2b2 d2b1 iref d2b2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd2b3 d2b2 iref d2s vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd2c1 sn iref d2c1 vss nmos_lvt nfin=8 l=20n $ unit
Nd2c2 d2c1 iref d2c2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd2c3 d2c2 iref d2s vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd2d1 sn iref d2d1 vss nmos_lvt nfin=8 l=20n $ unit
Nd2d2 d2d1 iref d2d2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd2d3 d2d2 iref d2s vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nd2s d2s icp2 d2r vss nmos_lvt nfin=16 l=20n $ trim switch
Rd2 d2r vss {6k*rscale}

* up current, (4 + code) units
Nu4a1 sp vbp u4a1 vdd pmos_lvt nfin=8 l=20n $ unit
Nu4a2 u4a1 vbp u4a2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu4a3 u4a2 vbp u4s vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu4b1 sp vbp u4b1 vdd pmos_lvt nfin=8 l=20n $ unit
Nu4b2 u4b1 vbp u4b2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu4b3 u4b2 vbp u4s vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu4c1 sp vbp u4c1 vdd pmos_lvt nfin=8 l=20n $ unit
Nu4c2 u4c1 vbp u4c2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu4c3 u4c2 vbp u4s vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu4d1 sp vbp u4d1 vdd pmos_lvt nfin=8 l=20n $ unit
Nu4d2 u4d1 vbp u4d2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu4d3 u4d2 vbp u4s vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu4s u4s vss u4r vdd pmos_lvt nfin=16 l=20n $ always on
Ru4 vdd u4r {6k*rscale}
Nu0a1 sp vbp u0a1 vdd pmos_lvt nfin=8 l=20n $ unit
Nu0a2 u0a1 vbp u0a2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu0a3 u0a2 vbp u0s vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu0s u0s b0 u0r vdd pmos_lvt nfin=4 l=20n $ trim switch
Ru0 vdd u0r {24k*rscale}
Nu1a1 sp vbp u1a1 vdd pmos_lvt nfin=8 l=20n $ unit
Nu1a2 u1a1 vbp u1a2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu1a3 u1a2 vbp u1s vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu1b1 sp vbp u1b1 vdd pmos_lvt nfin=8 l=20n $ unit
Nu1b2 u1b1 vbp u1b2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu1b3 u1b2 vbp u1s vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu1s u1s b1 u1r vdd pmos_lvt nfin=8 l=20n $ trim switch
Ru1 vdd u1r {12k*rscale}
Nu2a1 sp vbp u2a1 vdd pmos_lvt nfin=8 l=20n $ unit
Nu2a2 u2a1 vbp u2a2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu2a3 u2a2 vbp u2s vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu2b1 sp vbp u2b1 vdd pmos_lvt nfin=8 l=20n $ unit
Nu2b2 u2b1 vbp u2b2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu2b3 u2b2 vbp u2s vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu2c1 sp vbp u2c1 vdd pmos_lvt nfin=8 l=20n $ unit
Nu2c2 u2c1 vbp u2c2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu2c3 u2c2 vbp u2s vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu2d1 sp vbp u2d1 vdd pmos_lvt nfin=8 l=20n $ unit
Nu2d2 u2d1 vbp u2d2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu2d3 u2d2 vbp u2s vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nu2s u2s b2 u2r vdd pmos_lvt nfin=16 l=20n $ trim switch
Ru2 vdd u2r {6k*rscale}

* steering switches
Nsuo vctrl up_b sp vdd pmos_lvt nfin=16 l=20n $ up to the output, under 30 mV at code 7
Nsud dum up sp vdd pmos_lvt nfin=16 l=20n $ up to the dummy
Nsdo vctrl dn sn vss nmos_lvt nfin=16 l=20n $ down from the output, under 30 mV at code 7
Nsdd dum dn_b sn vss nmos_lvt nfin=16 l=20n $ down from the dummy

* replica branch, both switches on
* Eight units of each source meet at rep. The amplifier below holds rep at vctrl
* by trimming vbp, so the up current equals the down current at the actual
* vctrl. Crep makes rep the dominant pole of that loop.
Nxua1 xp vbp xua1 vdd pmos_lvt nfin=8 l=20n $ unit
Nxua2 xua1 vbp xua2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxua3 xua2 vbp xus vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxub1 xp vbp xub1 vdd pmos_lvt nfin=8 l=20n $ unit
Nxub2 xub1 vbp xub2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxub3 xub2 vbp xus vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxuc1 xp vbp xuc1 vdd pmos_lvt nfin=8 l=20n $ unit
Nxuc2 xuc1 vbp xuc2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxuc3 xuc2 vbp xus vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxud1 xp vbp xud1 vdd pmos_lvt nfin=8 l=20n $ unit
Nxud2 xud1 vbp xud2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxud3 xud2 vbp xus vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxue1 xp vbp xue1 vdd pmos_lvt nfin=8 l=20n $ unit
Nxue2 xue1 vbp xue2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxue3 xue2 vbp xus vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxuf1 xp vbp xuf1 vdd pmos_lvt nfin=8 l=20n $ unit
Nxuf2 xuf1 vbp xuf2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxuf3 xuf2 vbp xus vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxug1 xp vbp xug1 vdd pmos_lvt nfin=8 l=20n $ unit
Nxug2 xug1 vbp xug2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxug3 xug2 vbp xus vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxuh1 xp vbp xuh1 vdd pmos_lvt nfin=8 l=20n $ unit
Nxuh2 xuh1 vbp xuh2 vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxuh3 xuh2 vbp xus vdd pmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxus xus vss xur vdd pmos_lvt nfin=32 l=20n $ copies the trim switch drop
Rxu vdd xur {3k*rscale}
Nxsu rep vss xp vdd pmos_lvt nfin=12 l=20n $ steering switch, the drop at code 7
Nxsd rep vdd xn vss nmos_lvt nfin=12 l=20n $ steering switch, the drop at code 7
Nxda1 xn iref xda1 vss nmos_lvt nfin=8 l=20n $ unit
Nxda2 xda1 iref xda2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxda3 xda2 iref xds vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxdb1 xn iref xdb1 vss nmos_lvt nfin=8 l=20n $ unit
Nxdb2 xdb1 iref xdb2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxdb3 xdb2 iref xds vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxdc1 xn iref xdc1 vss nmos_lvt nfin=8 l=20n $ unit
Nxdc2 xdc1 iref xdc2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxdc3 xdc2 iref xds vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxdd1 xn iref xdd1 vss nmos_lvt nfin=8 l=20n $ unit
Nxdd2 xdd1 iref xdd2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxdd3 xdd2 iref xds vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxde1 xn iref xde1 vss nmos_lvt nfin=8 l=20n $ unit
Nxde2 xde1 iref xde2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxde3 xde2 iref xds vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxdf1 xn iref xdf1 vss nmos_lvt nfin=8 l=20n $ unit
Nxdf2 xdf1 iref xdf2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxdf3 xdf2 iref xds vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxdg1 xn iref xdg1 vss nmos_lvt nfin=8 l=20n $ unit
Nxdg2 xdg1 iref xdg2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxdg3 xdg2 iref xds vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxdh1 xn iref xdh1 vss nmos_lvt nfin=8 l=20n $ unit
Nxdh2 xdh1 iref xdh2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxdh3 xdh2 iref xds vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nxds xds vdd xdr vss nmos_lvt nfin=32 l=20n $ copies the trim switch drop
Rxd xdr vss {3k*rscale}
Crep rep vss {200f*cscale}

* replica amplifier, trims the up current to the down current at vctrl
Nmta1 mt iref mta1 vss nmos_lvt nfin=8 l=20n $ tail, two units for range at the top of the window
Nmta2 mta1 iref mta2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nmta3 mta2 iref mts vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nmtb1 mt iref mtb1 vss nmos_lvt nfin=8 l=20n $ tail, two units for range at the top of the window
Nmtb2 mtb1 iref mtb2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nmtb3 mtb2 iref mts vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nmts mts vdd mtr vss nmos_lvt nfin=8 l=20n $ copies the trim switch drop
Rmt mtr vss {12k*rscale}
Nma ma rep mt vss nmos_lvt nfin=2 l=20n $ pair
Nmb vbp vctrl mt vss nmos_lvt nfin=2 l=20n $ pair
Nmla ma ma vdd vdd pmos_lvt nfin=2 l=20n $ mirror load
Nmlb vbp ma vdd vdd pmos_lvt nfin=2 l=20n $ mirror load

* dummy follower
* Holds dum at vctrl, so sp and sn stay put when the steering switches move.
Nfta1 ft iref fta1 vss nmos_lvt nfin=8 l=20n $ tail, four units
Nfta2 fta1 iref fta2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nfta3 fta2 iref fts vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nftb1 ft iref ftb1 vss nmos_lvt nfin=8 l=20n $ tail, four units
Nftb2 ftb1 iref ftb2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nftb3 ftb2 iref fts vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nftc1 ft iref ftc1 vss nmos_lvt nfin=8 l=20n $ tail, four units
Nftc2 ftc1 iref ftc2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nftc3 ftc2 iref fts vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nftd1 ft iref ftd1 vss nmos_lvt nfin=8 l=20n $ tail, four units
Nftd2 ftd1 iref ftd2 vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nftd3 ftd2 iref fts vss nmos_lvt nfin=8 l=20n $ stacked for output resistance
Nfts fts vdd ftr vss nmos_lvt nfin=16 l=20n $ copies the trim switch drop
Rft ftr vss {6k*rscale}
Nfa fa vctrl ft vss nmos_lvt nfin=2 l=20n $ pair
Nfb dum dum ft vss nmos_lvt nfin=2 l=20n $ pair, output fed back
Nfla fa fa vdd vdd pmos_lvt nfin=4 l=20n $ mirror load
Nflb dum fa vdd vdd pmos_lvt nfin=4 l=20n $ mirror load
Cdum dum vss {50f*cscale}

* wire load
Cw1 en_b vss {cwire}
Cw2 b0 vss {cwire}
Cw3 b1 vss {cwire}
Cw4 b2 vss {cwire}
Cw5 rs vss {cwire}
Cw6 ra1 vss {cwire}
Cw7 ra2 vss {cwire}
Cw8 rb1 vss {cwire}
Cw9 rb2 vss {cwire}
Cw10 rc1 vss {cwire}
Cw11 rc2 vss {cwire}
Cw12 rd1 vss {cwire}
Cw13 rd2 vss {cwire}
Cw14 re1 vss {cwire}
Cw15 re2 vss {cwire}
Cw16 rf1 vss {cwire}
Cw17 rf2 vss {cwire}
Cw18 rg1 vss {cwire}
Cw19 rg2 vss {cwire}
Cw20 rh1 vss {cwire}
Cw21 rh2 vss {cwire}
Cw22 rr vss {cwire}
Cw23 vbp vss {cwire}
Cw24 qs vss {cwire}
Cw25 qa1 vss {cwire}
Cw26 qa2 vss {cwire}
Cw27 qr vss {cwire}
Cw28 qds vss {cwire}
Cw29 qda1 vss {cwire}
Cw30 qda2 vss {cwire}
Cw31 qdr vss {cwire}
Cw32 sn vss {cwire}
Cw33 d4s vss {cwire}
Cw34 d4a1 vss {cwire}
Cw35 d4a2 vss {cwire}
Cw36 d4b1 vss {cwire}
Cw37 d4b2 vss {cwire}
Cw38 d4c1 vss {cwire}
Cw39 d4c2 vss {cwire}
Cw40 d4d1 vss {cwire}
Cw41 d4d2 vss {cwire}
Cw42 d4r vss {cwire}
Cw43 d0s vss {cwire}
Cw44 d0a1 vss {cwire}
Cw45 d0a2 vss {cwire}
Cw46 d0r vss {cwire}
Cw47 d1s vss {cwire}
Cw48 d1a1 vss {cwire}
Cw49 d1a2 vss {cwire}
Cw50 d1b1 vss {cwire}
Cw51 d1b2 vss {cwire}
Cw52 d1r vss {cwire}
Cw53 d2s vss {cwire}
Cw54 d2a1 vss {cwire}
Cw55 d2a2 vss {cwire}
Cw56 d2b1 vss {cwire}
Cw57 d2b2 vss {cwire}
Cw58 d2c1 vss {cwire}
Cw59 d2c2 vss {cwire}
Cw60 d2d1 vss {cwire}
Cw61 d2d2 vss {cwire}
Cw62 d2r vss {cwire}
Cw63 sp vss {cwire}
Cw64 u4s vss {cwire}
Cw65 u4a1 vss {cwire}
Cw66 u4a2 vss {cwire}
Cw67 u4b1 vss {cwire}
Cw68 u4b2 vss {cwire}
Cw69 u4c1 vss {cwire}
Cw70 u4c2 vss {cwire}
Cw71 u4d1 vss {cwire}
Cw72 u4d2 vss {cwire}
Cw73 u4r vss {cwire}
Cw74 u0s vss {cwire}
Cw75 u0a1 vss {cwire}
Cw76 u0a2 vss {cwire}
Cw77 u0r vss {cwire}
Cw78 u1s vss {cwire}
Cw79 u1a1 vss {cwire}
Cw80 u1a2 vss {cwire}
Cw81 u1b1 vss {cwire}
Cw82 u1b2 vss {cwire}
Cw83 u1r vss {cwire}
Cw84 u2s vss {cwire}
Cw85 u2a1 vss {cwire}
Cw86 u2a2 vss {cwire}
Cw87 u2b1 vss {cwire}
Cw88 u2b2 vss {cwire}
Cw89 u2c1 vss {cwire}
Cw90 u2c2 vss {cwire}
Cw91 u2d1 vss {cwire}
Cw92 u2d2 vss {cwire}
Cw93 u2r vss {cwire}
Cw94 dum vss {cwire}
Cw95 xp vss {cwire}
Cw96 xus vss {cwire}
Cw97 xua1 vss {cwire}
Cw98 xua2 vss {cwire}
Cw99 xub1 vss {cwire}
Cw100 xub2 vss {cwire}
Cw101 xuc1 vss {cwire}
Cw102 xuc2 vss {cwire}
Cw103 xud1 vss {cwire}
Cw104 xud2 vss {cwire}
Cw105 xue1 vss {cwire}
Cw106 xue2 vss {cwire}
Cw107 xuf1 vss {cwire}
Cw108 xuf2 vss {cwire}
Cw109 xug1 vss {cwire}
Cw110 xug2 vss {cwire}
Cw111 xuh1 vss {cwire}
Cw112 xuh2 vss {cwire}
Cw113 xur vss {cwire}
Cw114 rep vss {cwire}
Cw115 xn vss {cwire}
Cw116 xds vss {cwire}
Cw117 xda1 vss {cwire}
Cw118 xda2 vss {cwire}
Cw119 xdb1 vss {cwire}
Cw120 xdb2 vss {cwire}
Cw121 xdc1 vss {cwire}
Cw122 xdc2 vss {cwire}
Cw123 xdd1 vss {cwire}
Cw124 xdd2 vss {cwire}
Cw125 xde1 vss {cwire}
Cw126 xde2 vss {cwire}
Cw127 xdf1 vss {cwire}
Cw128 xdf2 vss {cwire}
Cw129 xdg1 vss {cwire}
Cw130 xdg2 vss {cwire}
Cw131 xdh1 vss {cwire}
Cw132 xdh2 vss {cwire}
Cw133 xdr vss {cwire}
Cw134 mt vss {cwire}
Cw135 mts vss {cwire}
Cw136 mta1 vss {cwire}
Cw137 mta2 vss {cwire}
Cw138 mtb1 vss {cwire}
Cw139 mtb2 vss {cwire}
Cw140 mtr vss {cwire}
Cw141 ma vss {cwire}
Cw142 ft vss {cwire}
Cw143 fts vss {cwire}
Cw144 fta1 vss {cwire}
Cw145 fta2 vss {cwire}
Cw146 ftb1 vss {cwire}
Cw147 ftb2 vss {cwire}
Cw148 ftc1 vss {cwire}
Cw149 ftc2 vss {cwire}
Cw150 ftd1 vss {cwire}
Cw151 ftd2 vss {cwire}
Cw152 ftr vss {cwire}
Cw153 fa vss {cwire}
.ends cp
