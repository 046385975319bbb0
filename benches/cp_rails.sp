cp up and down currents from rail to rail at code 3
.include header.spice
.include cells.spice

* supply and bias
vsup vdd 0 {vdd}
vbe bias_en 0 {vdd}
xb vdd 0 bias_en iref bias

* pump at code 3 with static inputs
vup up 0 0
vupb up_b 0 {vdd}
vdn dn 0 0
vdnb dn_b 0 {vdd}
vc0 icp0 0 {vdd}
vc1 icp1 0 {vdd}
vc2 icp2 0 0
vpe pump_en 0 {vdd}
xp vdd 0 iref up up_b dn dn_b pump_en icp0 icp1 icp2 vctrl cp
vvc vctrl 0 0.35

* gmin and rshunt as in the cp_dc deck
.options gmin=1e-10 rshunt=1e10
.csparam supply = {vdd}

.control
* levels in volts from the nearer rail, 0.35 V standing for mid-window
foreach mv 20 50 80 100 120 150 200 350
  let low = $mv / 1000
  let high = supply - low
  alter vvc dc = $&low
  alter vup dc = 0
  alter vupb dc = supply
  alter vdn dc = supply
  alter vdnb dc = 0
  op
  let idn = -i(vvc) * 1e6
  echo idn_{$mv}mv_ua = $&idn
  alter vvc dc = $&high
  alter vup dc = supply
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = supply
  op
  let iup = i(vvc) * 1e6
  echo iup_{$mv}mv_ua = $&iup
end
.endc
.end
