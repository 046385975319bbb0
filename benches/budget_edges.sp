budget edge noise of one inverter stage
.include header.spice

* stage size, set per run
.param nfin_n=2 nfin_p=2

vsup vdd 0 {vdd}
vin in 0 {vdd/2} ac 1
nn hold in 0 0 nmos_lvt nfin={nfin_n} l=20n
np hold in vdd vdd pmos_lvt nfin={nfin_p} l=20n

* output held at half supply, its current read through a zero-volt source
vout drive 0 {vdd/2}
vsense drive hold 0
hsense sense 0 vsense 1
.csparam supply={vdd}

* KLU breaks .noise, so this deck keeps the default solver
.control
set filetype=ascii
noise v(sense) vin dec 3 1e6 1e10 1
setplot noise1
write noise_edge.raw
ac lin 1 1e9 1e9
let input_cap = abs(imag(i(vin))) / (2 * pi * 1e9)
print input_cap
alter vin dc = 0
op
let rise_current = abs(i(vsense))
print rise_current
alter vin dc = $&supply
op
let fall_current = abs(i(vsense))
print fall_current
.endc
.end
