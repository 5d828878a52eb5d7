canary bank DC trip against the rail at each VCTRL tap
.include ../cells/drips_string.spice
.include ../cells/drips_canary_bank.spice

* SUPPLIES
VDDS VDDI 0 {vdd}
RDD VDDI VDD 1
VREFS VREFI 0 {vref}
RREF VREFI VREF 100
VR VRAIL 0 0.55

* STRING AT CODE 0
* The string gives VCTRL and NBIAS, and the rail is swept directly, so each set's DC trip is
* read against the same taps the macro uses.
XSTR VDD 0 VREF 0 0 0 0 0 VTGT FBDIV VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS drips_string

* BANK
* One bank, swept once for each TRIM value, with the same draw in every sweep.
.param trim1=0 trim0=0
VT1 TRIM1 0 {trim1*vdd}
VT0 TRIM0 0 {trim0*vdd}
XK VDD VRAIL 0 0 TRIM1 TRIM0 VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL drips_canary_bank

* WRITE PULLS
* A DC sweep has no .ic, and .nodeset let the first point settle with canaries at their
* metastable point. These pulls write every canary at the start of the sweep and are exactly
* zero once the rail is below pullstop, well above any trip.
.param pullstop=0.45 pullg=10m
.func pull() {pullg*max(v(vrail) - pullstop, 0)}
BH0 0 xk.qh0 I = pull()*(v(vrail) - v(xk.qh0))
BHB0 xk.qbh0 0 I = pull()*v(xk.qbh0)
BL0 0 xk.qbl0 I = pull()*(v(vrail) - v(xk.qbl0))
BLB0 xk.ql0 0 I = pull()*v(xk.ql0)
BH1 0 xk.qh1 I = pull()*(v(vrail) - v(xk.qh1))
BHB1 xk.qbh1 0 I = pull()*v(xk.qbh1)
BL1 0 xk.qbl1 I = pull()*(v(vrail) - v(xk.qbl1))
BLB1 xk.ql1 0 I = pull()*v(xk.ql1)
BH2 0 xk.qh2 I = pull()*(v(vrail) - v(xk.qh2))
BHB2 xk.qbh2 0 I = pull()*v(xk.qbh2)
BL2 0 xk.qbl2 I = pull()*(v(vrail) - v(xk.qbl2))
BLB2 xk.ql2 0 I = pull()*v(xk.ql2)
BH3 0 xk.qh3 I = pull()*(v(vrail) - v(xk.qh3))
BHB3 xk.qbh3 0 I = pull()*v(xk.qbh3)
BL3 0 xk.qbl3 I = pull()*(v(vrail) - v(xk.qbl3))
BLB3 xk.ql3 0 I = pull()*v(xk.ql3)

.control
set wr_singlescale
set wr_vecnames
let index = 0
while index < 4
  let high = floor(index/2)
  let low = index - 2*high
  alterparam trim1 = $&high
  alterparam trim0 = $&low
  reset
  save v(vrail) v(vctrl$&index) v(xk.qh$&index) v(xk.qbh$&index) v(xk.qbl$&index) v(xk.ql$&index)
  dc VR 0.55 0.14 -0.002
  wrdata dc_set{$&index}.txt v(vrail) v(vctrl$&index) v(xk.qh$&index) v(xk.qbh$&index) v(xk.qbl$&index) v(xk.ql$&index)
  rusage all
  let index = index + 1
end
.endc
.end
