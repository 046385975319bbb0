model pump, up and down currents over the control window for every code
.include header.spice
.include cells.spice

* window of the sweep, set per run
.param vlow=0.1 vhigh=0.6 vstep=0.025

* supply and bias
vsup vdd 0 {vdd}
vbe bias_en 0 {vdd}
xb vdd 0 bias_en iref bias
cwiref iref 0 {cwire}

* pump with static switch drives and trim code
vup up 0 0
vupb up_b 0 {vdd}
vdn dn 0 0
vdnb dn_b 0 {vdd}
vc0 icp0 0 0
vc1 icp1 0 0
vc2 icp2 0 0
vpe pump_en 0 {vdd}
xp vdd 0 iref up up_b dn dn_b pump_en icp0 icp1 icp2 vctrl cp
vvc vctrl 0 0.35

* gmin and rshunt let the operating point at ff converge, and add under 0.1 nA a node
.options gmin=1e-10 rshunt=1e10
.csparam supply = {vdd}
.csparam low = {vlow}
.csparam high = {vhigh}
.csparam stride = {vstep}

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  alter vc0 dc = b0 * supply
  alter vc1 dc = b1 * supply
  alter vc2 dc = b2 * supply

  * up on
  alter vup dc = supply
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = supply
  dc vvc $&low $&high $&stride
  let iup = i(vvc)
  wrdata up{$code}.txt iup

  * down on
  alter vup dc = 0
  alter vupb dc = supply
  alter vdn dc = supply
  alter vdnb dc = 0
  dc vvc $&low $&high $&stride
  let idn = -i(vvc)
  wrdata down{$code}.txt idn
end
.endc
.end
