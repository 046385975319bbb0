* Pump bias reference

.subckt bias vdd vss bias_en iref

* reference divider, a fixed share of vdd
Rtop vdd vref {260k*rscale}
Rbot vref dbot {140k*rscale}
Nndiv dbot bias_en vss vss nmos_lvt nfin=4 l=20n $ drop under 1% of the divider

* core branch, vref across rcore sets four units
* Every PMOS unit is a stack of three with 30 kOhm above it (a group of n
* units shares 30k/n), about 0.1 V, so that threshold mismatch moves the copies
* less. Units are separate instances so that their offsets average.
Npca1 vr pg pca1 vdd pmos_lvt nfin=2 l=20n $ unit
Npca2 pca1 pg pca2 vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npca3 pca2 pg cs vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npcb1 vr pg pcb1 vdd pmos_lvt nfin=2 l=20n $ unit
Npcb2 pcb1 pg pcb2 vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npcb3 pcb2 pg cs vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npcc1 vr pg pcc1 vdd pmos_lvt nfin=2 l=20n $ unit
Npcc2 pcc1 pg pcc2 vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npcc3 pcc2 pg cs vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npcd1 vr pg pcd1 vdd pmos_lvt nfin=2 l=20n $ unit
Npcd2 pcd1 pg pcd2 vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npcd3 pcd2 pg cs vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Rpc vdd cs {7.5k*rscale}
Rcore vr vss {17.3k*rscale}

* error amplifier, tail copied from the core
Npta1 tail pg pta1 vdd pmos_lvt nfin=2 l=20n $ tail equal to a unit
Npta2 pta1 pg pta2 vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npta3 pta2 pg ts vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Rpt vdd ts {30k*rscale}
Npaa pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npab pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npac pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npad pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npae pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npaf pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npag pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npah pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npai pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npaj pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npak pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npal pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npam pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npan pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npao pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npap pg vref tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npba nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbb nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbc nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbd nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbe nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbf nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbg nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbh nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbi nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbj nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbk nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbl nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbm nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbn nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbo nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
Npbp nd vr tail vdd pmos_lvt nfin=1 l=20n $ pair, 16 a side average the offset
* The load's own resistors are small, because nd must stay 0.1 V below the tail at ss.
Nba1 nd nd nba vss nmos_lvt nfin=1 l=20n $ mirror load, 4 a side average the offset
Nba2 nba nd nbs vss nmos_lvt nfin=1 l=20n $ stacked for gain
Nbb1 nd nd nbb vss nmos_lvt nfin=1 l=20n $ mirror load, 4 a side average the offset
Nbb2 nbb nd nbs vss nmos_lvt nfin=1 l=20n $ stacked for gain
Nbc1 nd nd nbc vss nmos_lvt nfin=1 l=20n $ mirror load, 4 a side average the offset
Nbc2 nbc nd nbs vss nmos_lvt nfin=1 l=20n $ stacked for gain
Nbd1 nd nd nbd vss nmos_lvt nfin=1 l=20n $ mirror load, 4 a side average the offset
Nbd2 nbd nd nbs vss nmos_lvt nfin=1 l=20n $ stacked for gain
Rbl nbs vss {7.5k*rscale}
Naa1 pg nd naa vss nmos_lvt nfin=1 l=20n $ mirror load, 4 a side average the offset
Naa2 naa nd nas vss nmos_lvt nfin=1 l=20n $ stacked for gain
Nab1 pg nd nab vss nmos_lvt nfin=1 l=20n $ mirror load, 4 a side average the offset
Nab2 nab nd nas vss nmos_lvt nfin=1 l=20n $ stacked for gain
Nac1 pg nd nac vss nmos_lvt nfin=1 l=20n $ mirror load, 4 a side average the offset
Nac2 nac nd nas vss nmos_lvt nfin=1 l=20n $ stacked for gain
Nad1 pg nd nad vss nmos_lvt nfin=1 l=20n $ mirror load, 4 a side average the offset
Nad2 nad nd nas vss nmos_lvt nfin=1 l=20n $ stacked for gain
Ral nas vss {7.5k*rscale}
Cpg pg vdd {200f*cscale}

* current out, eight units
Npoa1 iref pg poa1 vdd pmos_lvt nfin=2 l=20n $ unit
Npoa2 poa1 pg poa2 vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npoa3 poa2 pg os vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npob1 iref pg pob1 vdd pmos_lvt nfin=2 l=20n $ unit
Npob2 pob1 pg pob2 vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npob3 pob2 pg os vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npoc1 iref pg poc1 vdd pmos_lvt nfin=2 l=20n $ unit
Npoc2 poc1 pg poc2 vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npoc3 poc2 pg os vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npod1 iref pg pod1 vdd pmos_lvt nfin=2 l=20n $ unit
Npod2 pod1 pg pod2 vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npod3 pod2 pg os vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npoe1 iref pg poe1 vdd pmos_lvt nfin=2 l=20n $ unit
Npoe2 poe1 pg poe2 vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npoe3 poe2 pg os vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npof1 iref pg pof1 vdd pmos_lvt nfin=2 l=20n $ unit
Npof2 pof1 pg pof2 vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npof3 pof2 pg os vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npog1 iref pg pog1 vdd pmos_lvt nfin=2 l=20n $ unit
Npog2 pog1 pg pog2 vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npog3 pog2 pg os vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npoh1 iref pg poh1 vdd pmos_lvt nfin=2 l=20n $ unit
Npoh2 poh1 pg poh2 vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Npoh3 poh2 pg os vdd pmos_lvt nfin=2 l=20n $ stacked for overdrive and output resistance
Rpo vdd os {3.75k*rscale}

* start-up, released once vr rises
Rkick bias_en kick {5Meg*rscale}
Nsense kick vr vss vss nmos_lvt nfin=4 l=20n $ outruns the 5 MOhm pull-up at 0.2 V
Nkick pg kick vss vss nmos_lvt nfin=1 l=20n $ weak, amplifier takes over

* power-down
Nenn en_b bias_en vss vss nmos_lvt nfin=1 l=20n $ logic only
Nenp en_b bias_en vdd vdd pmos_lvt nfin=1 l=20n $ logic only
Npdown pg bias_en vdd vdd pmos_lvt nfin=1 l=20n $ holds every PMOS off
Nidown iref en_b vss vss nmos_lvt nfin=1 l=20n $ grounds the pump mirror input

* wire load
Cw1 dbot vss {cwire}
Cw2 vref vss {cwire}
Cw3 vr vss {cwire}
Cw4 pg vss {cwire}
Cw5 cs vss {cwire}
Cw6 pca1 vss {cwire}
Cw7 pca2 vss {cwire}
Cw8 pcb1 vss {cwire}
Cw9 pcb2 vss {cwire}
Cw10 pcc1 vss {cwire}
Cw11 pcc2 vss {cwire}
Cw12 pcd1 vss {cwire}
Cw13 pcd2 vss {cwire}
Cw14 tail vss {cwire}
Cw15 ts vss {cwire}
Cw16 pta1 vss {cwire}
Cw17 pta2 vss {cwire}
Cw18 nd vss {cwire}
Cw19 nbs vss {cwire}
Cw20 nba vss {cwire}
Cw21 nbb vss {cwire}
Cw22 nbc vss {cwire}
Cw23 nbd vss {cwire}
Cw24 nas vss {cwire}
Cw25 naa vss {cwire}
Cw26 nab vss {cwire}
Cw27 nac vss {cwire}
Cw28 nad vss {cwire}
Cw29 os vss {cwire}
Cw30 poa1 vss {cwire}
Cw31 poa2 vss {cwire}
Cw32 pob1 vss {cwire}
Cw33 pob2 vss {cwire}
Cw34 poc1 vss {cwire}
Cw35 poc2 vss {cwire}
Cw36 pod1 vss {cwire}
Cw37 pod2 vss {cwire}
Cw38 poe1 vss {cwire}
Cw39 poe2 vss {cwire}
Cw40 pof1 vss {cwire}
Cw41 pof2 vss {cwire}
Cw42 pog1 vss {cwire}
Cw43 pog2 vss {cwire}
Cw44 poh1 vss {cwire}
Cw45 poh2 vss {cwire}
Cw46 kick vss {cwire}
Cw47 en_b vss {cwire}
.ends bias
