* Clock driver for bench inputs

.subckt refdrv vdd vss in out

* input stage
Nin1 mid in vss vss nmos_lvt nfin=1 l=20n $ light load on the source
Nip1 mid in vdd vdd pmos_lvt nfin=1 l=20n $ light load on the source

* output stage, two in series on each side
* Into one detector input this gives 13.6 ps rising and 16.9 ps falling edges
* (10% to 90%) at tt. A single one-fin inverter gave 12.9 and 10.0 ps.
Nin2 out mid ns vss nmos_lvt nfin=1 l=20n $ series pair, slows the falling edge
Nin3 ns mid vss vss nmos_lvt nfin=1 l=20n $ series pair, slows the falling edge
Nip2 out mid ps vdd pmos_lvt nfin=2 l=20n $ series pair, two fins for a rise near the fall
Nip3 ps mid vdd vdd pmos_lvt nfin=2 l=20n $ series pair, two fins for a rise near the fall

* wire load
Cw1 mid vss {cwire}
Cw2 ns vss {cwire}
Cw3 ps vss {cwire}
.ends refdrv
