* Phase-frequency detector

* Each side is two static set-reset latches. The arm latch sets while its input
* is low and the state latch sets on the next rising input edge, so a reset that
* comes while the input is still high leaves the side clear until the next edge.
* Both states set start the reset, which clears both sides one delay line later.
.subckt pfd vdd vss ref fb up up_b dn dn_b

* reference side, input inverter
Nurin urb ref vss vss nmos_lvt nfin=1 l=20n $ one gate of load on the driver
Nurip urb ref vdd vdd pmos_lvt nfin=1 l=20n $ one gate of load on the driver

* reference side, arm latch
Nuan1 uarm rst vss vss nmos_lvt nfin=2 l=20n $ clears the arm ahead of the state latch
Nuan2 uarm uarmb vss vss nmos_lvt nfin=1 l=20n $ holding only
Nuap1 uap rst vdd vdd pmos_lvt nfin=1 l=20n $ arming has a whole low half cycle
Nuap2 uarm uarmb uap vdd pmos_lvt nfin=1 l=20n $ arming has a whole low half cycle
Nubn1 uarmb urb vss vss nmos_lvt nfin=1 l=20n $ arming has a whole low half cycle
Nubn2 uarmb uarm vss vss nmos_lvt nfin=1 l=20n $ holding only
Nubp1 ubp urb vdd vdd pmos_lvt nfin=2 l=20n $ two-stack, must clear inside the reset pulse
Nubp2 uarmb uarm ubp vdd pmos_lvt nfin=2 l=20n $ two-stack, must clear inside the reset pulse

* reference side, state latch
Nusn1 ustb ref usn vss nmos_lvt nfin=2 l=20n $ set stack, sets the edge delay
Nusn2 usn uarm vss vss nmos_lvt nfin=2 l=20n $ set stack, sets the edge delay
Nusn3 ustb ust vss vss nmos_lvt nfin=1 l=20n $ holding only
Nusp1 usp ref vdd vdd pmos_lvt nfin=2 l=20n $ release after reset, inside the reset pulse
Nusp2 usp uarm vdd vdd pmos_lvt nfin=2 l=20n $ release after reset, inside the reset pulse
Nusp3 ustb ust usp vdd pmos_lvt nfin=2 l=20n $ release after reset, inside the reset pulse
Nutn1 ust rst vss vss nmos_lvt nfin=2 l=20n $ ends the pulse, one gate after rst
Nutn2 ust ustb vss vss nmos_lvt nfin=1 l=20n $ holding only
Nutp1 utp rst vdd vdd pmos_lvt nfin=2 l=20n $ two-stack, starts the pulse
Nutp2 ust ustb utp vdd pmos_lvt nfin=2 l=20n $ two-stack, starts the pulse

* reference side, up and up_b into the pump switches
* The inverter and the always-on pass gate have about the same delay, so up
* and up_b cross together.
Numn umid ust vss vss nmos_lvt nfin=2 l=20n $ drives one inverter and the pass gate
Nump umid ust vdd vdd pmos_lvt nfin=2 l=20n $ drives one inverter and the pass gate
Nuon up umid vss vss nmos_lvt nfin=2 l=20n $ one 16-fin switch gate
Nuop up umid vdd vdd pmos_lvt nfin=3 l=20n $ one 16-fin switch gate, rises with the pass gate's fall
Nuxn umid vdd up_b vss nmos_lvt nfin=1 l=20n $ one fin, as slow as the inverter into one switch gate
Nuxp umid vss up_b vdd pmos_lvt nfin=1 l=20n $ one fin, as slow as the inverter into one switch gate

* feedback side, input inverter
Ndrin drb fb vss vss nmos_lvt nfin=1 l=20n $ one gate of load on the driver
Ndrip drb fb vdd vdd pmos_lvt nfin=1 l=20n $ one gate of load on the driver

* feedback side, arm latch
Ndan1 darm rst vss vss nmos_lvt nfin=2 l=20n $ clears the arm ahead of the state latch
Ndan2 darm darmb vss vss nmos_lvt nfin=1 l=20n $ holding only
Ndap1 dap rst vdd vdd pmos_lvt nfin=1 l=20n $ arming has a whole low half cycle
Ndap2 darm darmb dap vdd pmos_lvt nfin=1 l=20n $ arming has a whole low half cycle
Ndbn1 darmb drb vss vss nmos_lvt nfin=1 l=20n $ arming has a whole low half cycle
Ndbn2 darmb darm vss vss nmos_lvt nfin=1 l=20n $ holding only
Ndbp1 dbp drb vdd vdd pmos_lvt nfin=2 l=20n $ two-stack, must clear inside the reset pulse
Ndbp2 darmb darm dbp vdd pmos_lvt nfin=2 l=20n $ two-stack, must clear inside the reset pulse

* feedback side, state latch
Ndsn1 dstb fb dsn vss nmos_lvt nfin=2 l=20n $ set stack, sets the edge delay
Ndsn2 dsn darm vss vss nmos_lvt nfin=2 l=20n $ set stack, sets the edge delay
Ndsn3 dstb dst vss vss nmos_lvt nfin=1 l=20n $ holding only
Ndsp1 dsp fb vdd vdd pmos_lvt nfin=2 l=20n $ release after reset, inside the reset pulse
Ndsp2 dsp darm vdd vdd pmos_lvt nfin=2 l=20n $ release after reset, inside the reset pulse
Ndsp3 dstb dst dsp vdd pmos_lvt nfin=2 l=20n $ release after reset, inside the reset pulse
Ndtn1 dst rst vss vss nmos_lvt nfin=2 l=20n $ ends the pulse, one gate after rst
Ndtn2 dst dstb vss vss nmos_lvt nfin=1 l=20n $ holding only
Ndtp1 dtp rst vdd vdd pmos_lvt nfin=2 l=20n $ two-stack, starts the pulse
Ndtp2 dst dstb dtp vdd pmos_lvt nfin=2 l=20n $ two-stack, starts the pulse

* feedback side, dn and dn_b into the pump switches
Ndmn dmid dst vss vss nmos_lvt nfin=2 l=20n $ drives one inverter and the pass gate
Ndmp dmid dst vdd vdd pmos_lvt nfin=2 l=20n $ drives one inverter and the pass gate
Ndon dn dmid vss vss nmos_lvt nfin=2 l=20n $ one 16-fin switch gate
Ndop dn dmid vdd vdd pmos_lvt nfin=3 l=20n $ one 16-fin switch gate, rises with the pass gate's fall
Ndxn dmid vdd dn_b vss nmos_lvt nfin=1 l=20n $ one fin, as slow as the inverter into one switch gate
Ndxp dmid vss dn_b vdd pmos_lvt nfin=1 l=20n $ one fin, as slow as the inverter into one switch gate

* both states set, from the state complements
Nbn1 both ustb vss vss nmos_lvt nfin=1 l=20n $ matched inputs
Nbn2 both dstb vss vss nmos_lvt nfin=1 l=20n $ matched inputs
Nbp1 bp1 ustb vdd vdd pmos_lvt nfin=1 l=20n $ two-stack, one of two in opposite order
Nbp2 both dstb bp1 vdd vdd pmos_lvt nfin=1 l=20n $ two-stack, one of two in opposite order
Nbp3 bp2 dstb vdd vdd pmos_lvt nfin=1 l=20n $ two-stack, one of two in opposite order
Nbp4 both ustb bp2 vdd vdd pmos_lvt nfin=1 l=20n $ two-stack, one of two in opposite order

* reset delay, sets the pulse length
Nr1n r1 both r1n vss nmos_lvt nfin=2 l=20n $ stacked, trims the pulse end near 48 ps at tt
Nr1m r1n both vss vss nmos_lvt nfin=2 l=20n $ stacked, trims the pulse end near 48 ps at tt
Nr1p r1 both vdd vdd pmos_lvt nfin=1 l=20n $ delay stage
Nr2n r2 r1 vss vss nmos_lvt nfin=1 l=20n $ delay stage
Nr2p r2 r1 vdd vdd pmos_lvt nfin=1 l=20n $ delay stage
Nr3n r3 r2 vss vss nmos_lvt nfin=1 l=20n $ delay stage
Nr3p r3 r2 vdd vdd pmos_lvt nfin=1 l=20n $ delay stage
Nr4n r4 r3 vss vss nmos_lvt nfin=1 l=20n $ delay stage
Nr4p r4 r3 vdd vdd pmos_lvt nfin=1 l=20n $ delay stage
Nr5n r5 r4 vss vss nmos_lvt nfin=1 l=20n $ delay stage
Nr5p r5 r4 vdd vdd pmos_lvt nfin=1 l=20n $ delay stage
Nr6n r6 r5 vss vss nmos_lvt nfin=1 l=20n $ delay stage
Nr6p r6 r5 vdd vdd pmos_lvt nfin=1 l=20n $ delay stage
Nr7n r7 r6 vss vss nmos_lvt nfin=1 l=20n $ delay stage
Nr7p r7 r6 vdd vdd pmos_lvt nfin=1 l=20n $ delay stage
Nr8n rst r7 vss vss nmos_lvt nfin=2 l=20n $ drives eight reset gates
Nr8p rst r7 vdd vdd pmos_lvt nfin=2 l=20n $ drives eight reset gates

* wire load
Cw1 urb vss {cwire}
Cw2 uarm vss {cwire}
Cw3 rst vss {cwire}
Cw4 uarmb vss {cwire}
Cw5 uap vss {cwire}
Cw6 ubp vss {cwire}
Cw7 ustb vss {cwire}
Cw8 usn vss {cwire}
Cw9 ust vss {cwire}
Cw10 usp vss {cwire}
Cw11 utp vss {cwire}
Cw12 umid vss {cwire}
Cw13 drb vss {cwire}
Cw14 darm vss {cwire}
Cw15 darmb vss {cwire}
Cw16 dap vss {cwire}
Cw17 dbp vss {cwire}
Cw18 dstb vss {cwire}
Cw19 dsn vss {cwire}
Cw20 dst vss {cwire}
Cw21 dsp vss {cwire}
Cw22 dtp vss {cwire}
Cw23 dmid vss {cwire}
Cw24 both vss {cwire}
Cw25 bp1 vss {cwire}
Cw26 bp2 vss {cwire}
Cw27 r1 vss {cwire}
Cw28 r2 vss {cwire}
Cw29 r3 vss {cwire}
Cw30 r4 vss {cwire}
Cw31 r5 vss {cwire}
Cw32 r6 vss {cwire}
Cw33 r7 vss {cwire}
Cw34 r1n vss {cwire}
.ends pfd
