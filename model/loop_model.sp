* ravspread behavioural loop

* Blocks, each with the values fitted at the corner
.model vco ravspread_vco $vco_values band=$band vhigh=$vdd fnom=$fout
.model div ravspread_div fref=$fref fnom=$fout modulus=$modulus vhigh=$vdd wrap=1 sharpness=$sharpness
+ open=$open close=$close track=$track
.model cp ravspread_cp fref=$fref code=$code vhigh=$vdd vdd=$vdd $cp_values
.model lpf ravspread_lpf r=$r c1=$c1 c2=$c2 rscale=$rscale cscale=$cscale vdd=$vdd vhigh=$vdd rforce=$rforce

* Loop
nvco vctrl b0 b1 b2 b3 b4 vcoen band freq phase trk dvdd dtemp vco
ndiv freq m0 m1 m2 m3 m4 frac error held fbclk div
ncp error vctrl c0 c1 c2 en cp
nlpf vctrl plate fen fs0 fs1 lpf

* Tracking code at the middle, and no drift
* The deck has no window comparators, so the logic's tracker sees vctrl inside
* its dead band and keeps the middle code.
vtrk trk 0 0
vdvdd dvdd 0 0
vdtemp dtemp 0 0

* Output phase against N times the reference, in cycles, counted while the pump runs
* It starts at zero when the loop closes, so it stays small and its time-step error with it.
bphase 0 ophase i=v(en)/$vdd*v(freq)*1e-6
cphase ophase 0 1p

* Reference for the logic, rising through mid-supply at each whole period
* A sine has no corners, so it sets no breakpoints and the time step stays long between the logic's edges.
vref refclk 0 sin($vmid $vmid $fref 0 0 0)

$logic

* Start state
.ic v(vctrl)=$vstart v(plate)=$vstart v(error)=$error_start v(held)=$held_start v(band)=$bank_start v(phase)=0
+ v(ophase)=0

.options method=$method reltol=$reltol abstol=1e-15 vntol=1e-7 chgtol=1e-20

.control
set filetype=binary
save $saved
tran $step $stop 0 $step uic
write $raw $saved
rusage totiter traniter tranpoints accept rejected time
.endc

.end
