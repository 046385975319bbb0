* Loop filter with calibration force

.subckt lpf vdd vss vctrl force_en force_sel0 force_sel1

* build the filter
R1 vctrl c1top {8.5k*rscale}
C1 c1top vss {32p*cscale}
C2 vctrl vss {2.4p*cscale} $ third pole at 8.4 MHz: cuts the modulator noise at 2.4 GHz, peaking under 2.3 dB in the loop analysis

* buffer the enable and invert the selects
Nenbn en_b force_en vss vss nmos_lvt nfin=2 l=20n $ logic only
Nenbp en_b force_en vdd vdd pmos_lvt nfin=2 l=20n $ logic only
Nenn en en_b vss vss nmos_lvt nfin=8 l=20n $ drives the large switch gates
Nenp en en_b vdd vdd pmos_lvt nfin=8 l=20n $ drives the large switch gates
Ns0n s0_b force_sel0 vss vss nmos_lvt nfin=1 l=20n $ logic only
Ns0p s0_b force_sel0 vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Ns1n s1_b force_sel1 vss vss nmos_lvt nfin=1 l=20n $ logic only
Ns1p s1_b force_sel1 vdd vdd pmos_lvt nfin=1 l=20n $ logic only

* select 0.36 vdd on code 0
Nlo1 lo_b en lo_x1 vss nmos_lvt nfin=2 l=20n $ logic only
Nlo2 lo_x1 s1_b lo_x2 vss nmos_lvt nfin=2 l=20n $ logic only
Nlo3 lo_x2 s0_b vss vss nmos_lvt nfin=2 l=20n $ logic only
Nlo4 lo_b en vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nlo5 lo_b s1_b vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nlo6 lo_b s0_b vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nlo7 lo lo_b vss vss nmos_lvt nfin=4 l=20n $ drives the tap switch gate
Nlo8 lo lo_b vdd vdd pmos_lvt nfin=4 l=20n $ drives the tap switch gate

* select 0.64 vdd on code 2
Nhi1 hi_b en hi_x1 vss nmos_lvt nfin=2 l=20n $ logic only
Nhi2 hi_x1 force_sel1 hi_x2 vss nmos_lvt nfin=2 l=20n $ logic only
Nhi3 hi_x2 s0_b vss vss nmos_lvt nfin=2 l=20n $ logic only
Nhi4 hi_b en vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nhi5 hi_b force_sel1 vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nhi6 hi_b s0_b vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nhi7 hi hi_b vss vss nmos_lvt nfin=4 l=20n $ drives the tap switch gate
Nhi8 hi hi_b vdd vdd pmos_lvt nfin=4 l=20n $ drives the tap switch gate

* select 0.50 vdd on codes 1 and 3
Nmd1 md_b en md_x1 vss nmos_lvt nfin=2 l=20n $ logic only
Nmd2 md_x1 force_sel0 vss vss nmos_lvt nfin=2 l=20n $ logic only
Nmd3 md_b en vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nmd4 md_b force_sel0 vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Nmd5 md md_b vss vss nmos_lvt nfin=4 l=20n $ drives the tap switch gate
Nmd6 md md_b vdd vdd pmos_lvt nfin=4 l=20n $ drives the tap switch gate

* power the ladder only while forcing
Nhead top en_b vdd vdd pmos_lvt nfin=280 l=20n $ about 25 ohm, small beside the ladder
Rtop top tap64 {227*rscale}
Rmidhi tap64 tap50 {98*rscale}
Rmidlo tap50 tap36 {98*rscale}
Rbot tap36 bottom {227*rscale}
Nfoot bottom en vss vss nmos_lvt nfin=200 l=20n $ about 25 ohm, small beside the ladder

* connect the chosen tap to the split force bus
Nlon tap36 lo bus_n vss nmos_lvt nfin=160 l=20n $ tap source below 0.5 kOhm at ss
Nlop tap36 lo_b bus_p vdd pmos_lvt nfin=160 l=20n $ tap source below 0.5 kOhm at ss
Nmdn tap50 md bus_n vss nmos_lvt nfin=160 l=20n $ tap source below 0.5 kOhm at ss
Nmdp tap50 md_b bus_p vdd pmos_lvt nfin=160 l=20n $ tap source below 0.5 kOhm at ss
Nhin tap64 hi bus_n vss nmos_lvt nfin=160 l=20n $ tap source below 0.5 kOhm at ss
Nhip tap64 hi_b bus_p vdd pmos_lvt nfin=160 l=20n $ tap source below 0.5 kOhm at ss

* Park the n bus at vdd and the p bus at vss while released. The filter-side
* switches then see a gate-source voltage of -vctrl or vctrl - vdd and stay
* deep in cut-off, so the filter leaks far less than through a plain gate.
Nparkn bus_n en vdd vdd pmos_lvt nfin=4 l=20n $ only sinks the tap switch leakage
Nparkp bus_p en_b vss vss nmos_lvt nfin=4 l=20n $ only sinks the tap switch leakage

* force C1 and vctrl from the bus
Nc1n c1top en bus_n vss nmos_lvt nfin=160 l=20n $ charges C1 within 32 reference cycles
Nc1p c1top en_b bus_p vdd pmos_lvt nfin=160 l=20n $ charges C1 within 32 reference cycles
Nvcn vctrl en bus_n vss nmos_lvt nfin=160 l=20n $ tap source below 0.5 kOhm at vctrl too
Nvcp vctrl en_b bus_p vdd pmos_lvt nfin=160 l=20n $ tap source below 0.5 kOhm at vctrl too

* add wire load
Cw1 c1top vss {cwire}
Cw2 en_b vss {cwire}
Cw3 en vss {cwire}
Cw4 s0_b vss {cwire}
Cw5 s1_b vss {cwire}
Cw6 lo_b vss {cwire}
Cw7 lo_x1 vss {cwire}
Cw8 lo_x2 vss {cwire}
Cw9 lo vss {cwire}
Cw10 hi_b vss {cwire}
Cw11 hi_x1 vss {cwire}
Cw12 hi_x2 vss {cwire}
Cw13 hi vss {cwire}
Cw14 md_b vss {cwire}
Cw15 md_x1 vss {cwire}
Cw16 md vss {cwire}
Cw17 top vss {cwire}
Cw18 tap64 vss {cwire}
Cw19 tap50 vss {cwire}
Cw20 tap36 vss {cwire}
Cw21 bottom vss {cwire}
Cw22 bus_n vss {cwire}
Cw23 bus_p vss {cwire}
.ends lpf
