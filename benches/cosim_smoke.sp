ravspread logic co-simulation smoke test

* Clocks and reset
vref ref 0 pulse(0 0.7 0 20p 20p 1.98n 4n)
vfb fb 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
vrst rst 0 pwl(0 0 20n 0 20.05n 0.7)

* Convert the clocks and reset
aclocks [rst fb ref vclow vclow vclow] [d_rst d_fb d_ref d_vc_hi d_vc_mid d_vc_lo] clock_in
vvclow vclow 0 0
.model clock_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)

* Run the logic image
* d_cosim maps the first node of a bracket to the most significant bit, and
* Icarus opens the image relative to the folder that ngspice runs in, so run
* this deck from build/cosim.
* The comparator inputs and the tracking outputs follow the first vectors.
alogic [d_rst d_fb d_ref d_vc_hi d_vc_mid d_vc_lo]
+ [d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] logic
.model logic d_cosim(simulation="ivlng" delay=10p
+ sim_args=["ravspread_cosim.vvp" "+n_frac=32768" "+band=21" "+icp=5"])

* Convert the outputs
alevels [d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [o21 o20 o19 o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] level_out
atrack [t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [k19 k18 k17 k16 k15 k14 k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] level_out
.model level_out dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)

.control
tran 5p 440n
let modulus = (v(o0) + 2*v(o1) + 4*v(o2) + 8*v(o3) + 16*v(o4)) / 0.7
let band = (v(o5) + 2*v(o6) + 4*v(o7) + 8*v(o8) + 16*v(o9)) / 0.7
let icp = (v(o10) + 2*v(o11) + 4*v(o12)) / 0.7
let flags = (v(o13) + 2*v(o14) + 4*v(o15) + 8*v(o16) + 16*v(o17) + 32*v(o18) + 64*v(o19)) / 0.7
let status = (v(o20) + 2*v(o21)) / 0.7
let track_code = (v(k0) + 2*v(k1) + 4*v(k2) + 8*v(k3) + 16*(v(k4) + v(k5) + v(k6) + v(k7) + v(k8) + v(k9) + v(k10)
+ + v(k11) + v(k12) + v(k13) + v(k14) + v(k15) + v(k16) + v(k17) + v(k18))) / 0.7
let track_power = v(k19) / 0.7
meas tran modulus_reset find modulus at=10n
meas tran modulus_mean avg modulus from=100.5n to=420.5n
meas tran modulus_min min modulus from=100n to=420n
meas tran modulus_max max modulus from=100n to=420n
meas tran band_code find band at=400n
meas tran icp_code find icp at=400n
meas tran flag_bits find flags at=400n
meas tran status_bits find status at=400n
meas tran track_code_reset find track_code at=10n
meas tran track_code find track_code at=400n
meas tran track_power find track_power at=400n
.endc
.end
