canary bank stepped and DC trip at the calibration timing
.include ../cells/drips_string.spice
.include ../cells/drips_regulator.spice
.include ../cells/drips_canary_bank.spice

* SUPPLIES
VDDS VDDI 0 {vdd}
RDD VDDI VDD 1
VREFS VREFI 0 {vref}
RREF VREFI VREF 100

* CODE SEQUENCE
* The search starts from CODE 10 after a 3 us settle. CODE moves one code at each falling edge
* at 3 us + k x 1 us in Gray code, CRST rises 250 ns before each move, and FAIL is read 750 ns
* after it. Past CODE 0 the regulator target comes from VEXT, so the staircase runs on below the
* floor while the string still gives VCTRL and NBIAS.
VC0 C0I 0 pwl(
+ 0u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 8u {vdd}
+ 8.001u 0 10u 0 10.001u {vdd} 12u {vdd} 12.001u 0)
VC1 C1I 0 pwl(
+ 0u {vdd} 3u {vdd} 3.001u 0 7u 0 7.001u {vdd} 11u {vdd}
+ 11.001u 0)
VC2 C2I 0 pwl(
+ 0u {vdd} 9u {vdd} 9.001u 0)
VC3 C3I 0 pwl(
+ 0u {vdd} 5u {vdd} 5.001u 0)
VC4 C4I 0 pwl(
+ 0u 0)
VCR CRI 0 pwl(
+ 0u 0 2.75u 0 2.751u {vdd} 3u {vdd} 3.001u 0 3.75u 0
+ 3.751u {vdd} 4u {vdd} 4.001u 0 4.75u 0 4.751u {vdd} 5u {vdd}
+ 5.001u 0 5.75u 0 5.751u {vdd} 6u {vdd} 6.001u 0 6.75u 0
+ 6.751u {vdd} 7u {vdd} 7.001u 0 7.75u 0 7.751u {vdd} 8u {vdd}
+ 8.001u 0 8.75u 0 8.751u {vdd} 9u {vdd} 9.001u 0 9.75u 0
+ 9.751u {vdd} 10u {vdd} 10.001u 0 10.75u 0 10.751u {vdd} 11u {vdd}
+ 11.001u 0 11.75u 0 11.751u {vdd} 12u {vdd} 12.001u 0 12.75u 0
+ 12.751u {vdd} 13u {vdd} 13.001u 0 13.75u 0 13.751u {vdd} 14u {vdd}
+ 14.001u 0 14.75u 0 14.751u {vdd} 15u {vdd} 15.001u 0 15.75u 0
+ 15.751u {vdd} 16u {vdd} 16.001u 0 16.75u 0 16.751u {vdd} 17u {vdd}
+ 17.001u 0 17.75u 0 17.751u {vdd} 18u {vdd} 18.001u 0 18.75u 0
+ 18.751u {vdd} 19u {vdd} 19.001u 0)
VST STI 0 {vdd}
VSW SWI 0 pwl(
+ 0u 0 13u 0 13.001u 1)
VSWB SWBI 0 pwl(
+ 0u 1 13u 1 13.001u 0)
* The external target moves with a 20 ns edge, about the string tree's own.
VEX VEXT 0 pwl(
+ 0u 0.3 13u 0.3 13.02u 0.28 14u 0.28 14.02u 0.26 15u 0.26
+ 15.02u 0.24 16u 0.24 16.02u 0.22 17u 0.22 17.02u 0.2 18u 0.2
+ 18.02u 0.18 19u 0.18 19.02u 0.16)
XB4 CODE4 C4I VDD 0 sg13g2_buf_1
XB3 CODE3 C3I VDD 0 sg13g2_buf_1
XB2 CODE2 C2I VDD 0 sg13g2_buf_1
XB1 CODE1 C1I VDD 0 sg13g2_buf_1
XB0 CODE0 C0I VDD 0 sg13g2_buf_1
XBS STBY STI VDD 0 sg13g2_buf_1

* STRING AND REGULATOR
XSTR VDD 0 VREF CODE4 CODE3 CODE2 CODE1 CODE0 VTS FBDIV VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS drips_string
S1 VTS VTGT SWBI 0 swt
S2 VEXT VTGT SWI 0 swt
.model swt sw vt=0.5 vh=0.1 ron=100 roff=1e12
XREG VDD 0 VTGT FBDIV VRAIL VRAIL NBIAS STBY STBY drips_regulator

* ARRAY STAND-IN AND WIRE LOADS
XML VRAIL 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XCL VRAIL 0 cparasitic c=2p
XWR VRAIL 0 cparasitic c=40f
XWN NBIAS 0 cparasitic c=20f
XWT VTGT 0 cparasitic c=6f
XWV3 VCTRL3 0 cparasitic c=10f
XWV2 VCTRL2 0 cparasitic c=10f
XWV1 VCTRL1 0 cparasitic c=10f
XWV0 VCTRL0 0 cparasitic c=10f

* BANKS
* One bank for each TRIM setting on the same rail and string, so every set is stepped in one run.
* Each bank loads only its selected VCTRL tap, as the macro's single bank does.
VT01 TI01 0 0
VT00 TI00 0 0
XBT01 TRIM01 TI01 VDD 0 sg13g2_buf_1
XBT00 TRIM00 TI00 VDD 0 sg13g2_buf_1
XBC0 CRST0 CRI VDD 0 sg13g2_buf_1
XWC0 CRST0 0 cparasitic c=10f
XK0 VDD VRAIL 0 CRST0 TRIM01 TRIM00 VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL0 drips_canary_bank
XWF0 FAIL0 0 cparasitic c=10f
XBF0 FAILO0 FAIL0 VDD 0 sg13g2_buf_1
VT11 TI11 0 0
VT10 TI10 0 {vdd}
XBT11 TRIM11 TI11 VDD 0 sg13g2_buf_1
XBT10 TRIM10 TI10 VDD 0 sg13g2_buf_1
XBC1 CRST1 CRI VDD 0 sg13g2_buf_1
XWC1 CRST1 0 cparasitic c=10f
XK1 VDD VRAIL 0 CRST1 TRIM11 TRIM10 VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL1 drips_canary_bank
XWF1 FAIL1 0 cparasitic c=10f
XBF1 FAILO1 FAIL1 VDD 0 sg13g2_buf_1
VT21 TI21 0 {vdd}
VT20 TI20 0 0
XBT21 TRIM21 TI21 VDD 0 sg13g2_buf_1
XBT20 TRIM20 TI20 VDD 0 sg13g2_buf_1
XBC2 CRST2 CRI VDD 0 sg13g2_buf_1
XWC2 CRST2 0 cparasitic c=10f
XK2 VDD VRAIL 0 CRST2 TRIM21 TRIM20 VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL2 drips_canary_bank
XWF2 FAIL2 0 cparasitic c=10f
XBF2 FAILO2 FAIL2 VDD 0 sg13g2_buf_1
VT31 TI31 0 {vdd}
VT30 TI30 0 {vdd}
XBT31 TRIM31 TI31 VDD 0 sg13g2_buf_1
XBT30 TRIM30 TI30 VDD 0 sg13g2_buf_1
XBC3 CRST3 CRI VDD 0 sg13g2_buf_1
XWC3 CRST3 0 cparasitic c=10f
XK3 VDD VRAIL 0 CRST3 TRIM31 TRIM30 VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL3 drips_canary_bank
XWF3 FAIL3 0 cparasitic c=10f
XBF3 FAILO3 FAIL3 VDD 0 sg13g2_buf_1

.control
save v(vrail) v(vdd) v(fail0) v(fail1) v(fail2) v(fail3) v(xk0.vvh0) v(xk0.vvl0) v(xk1.vvh1) v(xk1.vvl1) v(xk2.vvh2) v(xk2.vvl2) v(xk3.vvh3) v(xk3.vvl3)
tran 1n 20u 0 5n
linearize v(vrail) v(vdd) v(fail0) v(fail1) v(fail2) v(fail3) v(xk0.vvh0) v(xk0.vvl0) v(xk1.vvh1) v(xk1.vvl1) v(xk2.vvh2) v(xk2.vvl2) v(xk3.vvh3) v(xk3.vvl3)
let dt = 1n
let nsteps = 17
let t0 = 3.0u

* STEPPED TRIP
* SET 0
* Settling is read on the last passing step, from its sample to 5 ns before the next move,
* because the failing step's canary is itself moving.
let found = -1
let k = 1
while k <= nsteps
  let is = floor((t0 + (k - 1)*1u + 750n)/dt + 0.5)
  if found < 0
    if v(fail0)[is] > 0.5*v(vdd)[is]
      let found = k
    end
  end
  let k = k + 1
end
if found < 0
  echo "set 0: no fail down to the end of the staircase"
  quit 1
end
let ic = floor((t0 + (found - 1)*1u)/dt + 0.5)
let is = floor((t0 + (found - 1)*1u + 750n)/dt + 0.5)
let trip = v(vrail)[is]
let half = 0.5*v(vdd)[is]
let i = ic
while v(fail0)[i] < half
  let i = i + 1
end
let frac = (half - v(fail0)[i - 1])/(v(fail0)[i] - v(fail0)[i - 1])
let flip = (i - 1 + frac - ic)*dt*1e9
if found > 1
  let ip = is - floor(1u/dt + 0.5)
  let ie = ip + floor(245n/dt + 0.5)
else
  let ip = is
  let ie = is + floor(245n/dt + 0.5)
end
let sh = abs(v(xk0.vvh0)[ip] - v(xk0.vvh0)[ie])
let sl = abs(v(xk0.vvl0)[ip] - v(xk0.vvl0)[ie])
let settle = 1000*sh
if sl > sh
  let settle = 1000*sl
end
echo "stepped_trip_v_set0 = $&trip"
echo "flip_ns_set0 = $&flip"
echo "vv_settle_mv_set0 = $&settle"

* SET 1
* Settling is read on the last passing step, from its sample to 5 ns before the next move,
* because the failing step's canary is itself moving.
let found = -1
let k = 1
while k <= nsteps
  let is = floor((t0 + (k - 1)*1u + 750n)/dt + 0.5)
  if found < 0
    if v(fail1)[is] > 0.5*v(vdd)[is]
      let found = k
    end
  end
  let k = k + 1
end
if found < 0
  echo "set 1: no fail down to the end of the staircase"
  quit 1
end
let ic = floor((t0 + (found - 1)*1u)/dt + 0.5)
let is = floor((t0 + (found - 1)*1u + 750n)/dt + 0.5)
let trip = v(vrail)[is]
let half = 0.5*v(vdd)[is]
let i = ic
while v(fail1)[i] < half
  let i = i + 1
end
let frac = (half - v(fail1)[i - 1])/(v(fail1)[i] - v(fail1)[i - 1])
let flip = (i - 1 + frac - ic)*dt*1e9
if found > 1
  let ip = is - floor(1u/dt + 0.5)
  let ie = ip + floor(245n/dt + 0.5)
else
  let ip = is
  let ie = is + floor(245n/dt + 0.5)
end
let sh = abs(v(xk1.vvh1)[ip] - v(xk1.vvh1)[ie])
let sl = abs(v(xk1.vvl1)[ip] - v(xk1.vvl1)[ie])
let settle = 1000*sh
if sl > sh
  let settle = 1000*sl
end
echo "stepped_trip_v_set1 = $&trip"
echo "flip_ns_set1 = $&flip"
echo "vv_settle_mv_set1 = $&settle"

* SET 2
* Settling is read on the last passing step, from its sample to 5 ns before the next move,
* because the failing step's canary is itself moving.
let found = -1
let k = 1
while k <= nsteps
  let is = floor((t0 + (k - 1)*1u + 750n)/dt + 0.5)
  if found < 0
    if v(fail2)[is] > 0.5*v(vdd)[is]
      let found = k
    end
  end
  let k = k + 1
end
if found < 0
  echo "set 2: no fail down to the end of the staircase"
  quit 1
end
let ic = floor((t0 + (found - 1)*1u)/dt + 0.5)
let is = floor((t0 + (found - 1)*1u + 750n)/dt + 0.5)
let trip = v(vrail)[is]
let half = 0.5*v(vdd)[is]
let i = ic
while v(fail2)[i] < half
  let i = i + 1
end
let frac = (half - v(fail2)[i - 1])/(v(fail2)[i] - v(fail2)[i - 1])
let flip = (i - 1 + frac - ic)*dt*1e9
if found > 1
  let ip = is - floor(1u/dt + 0.5)
  let ie = ip + floor(245n/dt + 0.5)
else
  let ip = is
  let ie = is + floor(245n/dt + 0.5)
end
let sh = abs(v(xk2.vvh2)[ip] - v(xk2.vvh2)[ie])
let sl = abs(v(xk2.vvl2)[ip] - v(xk2.vvl2)[ie])
let settle = 1000*sh
if sl > sh
  let settle = 1000*sl
end
echo "stepped_trip_v_set2 = $&trip"
echo "flip_ns_set2 = $&flip"
echo "vv_settle_mv_set2 = $&settle"

* SET 3
* Settling is read on the last passing step, from its sample to 5 ns before the next move,
* because the failing step's canary is itself moving.
let found = -1
let k = 1
while k <= nsteps
  let is = floor((t0 + (k - 1)*1u + 750n)/dt + 0.5)
  if found < 0
    if v(fail3)[is] > 0.5*v(vdd)[is]
      let found = k
    end
  end
  let k = k + 1
end
if found < 0
  echo "set 3: no fail down to the end of the staircase"
  quit 1
end
let ic = floor((t0 + (found - 1)*1u)/dt + 0.5)
let is = floor((t0 + (found - 1)*1u + 750n)/dt + 0.5)
let trip = v(vrail)[is]
let half = 0.5*v(vdd)[is]
let i = ic
while v(fail3)[i] < half
  let i = i + 1
end
let frac = (half - v(fail3)[i - 1])/(v(fail3)[i] - v(fail3)[i - 1])
let flip = (i - 1 + frac - ic)*dt*1e9
if found > 1
  let ip = is - floor(1u/dt + 0.5)
  let ie = ip + floor(245n/dt + 0.5)
else
  let ip = is
  let ie = is + floor(245n/dt + 0.5)
end
let sh = abs(v(xk3.vvh3)[ip] - v(xk3.vvh3)[ie])
let sl = abs(v(xk3.vvl3)[ip] - v(xk3.vvl3)[ie])
let settle = 1000*sh
if sl > sh
  let settle = 1000*sl
end
echo "stepped_trip_v_set3 = $&trip"
echo "flip_ns_set3 = $&flip"
echo "vv_settle_mv_set3 = $&settle"

rusage all
.endc
.end
