canary bank stepped trip at the calibration timing
.include ../cells/drips_canary_bank.spice

.param trim=0 vtop=0.62 per=1u

* SUPPLIES
VDDS VDDI 0 {vdd}
RDD VDDI VDD 1
VREFS VREFI 0 {vref}
RREF VREFI VREF 100

* NBIAS BRANCH
XRB1 VREF NB1 0 rhigh w=0.5u l=115u b=0
XRB2 NB1 NB2 0 rhigh w=0.5u l=115u b=0
XRB3 NB2 NB3 0 rhigh w=0.5u l=115u b=0
XRB4 NB3 NBIAS 0 rhigh w=0.5u l=115u b=0
XMB NBIAS NBIAS 0 0 sg13_lv_nmos w=2u l=2u ng=1

* VCTRL TAPS
V3 C3I 0 0.25
V2 C2I 0 0.20
V1 C1I 0 0.15
V0 C0I 0 0.10
R3 C3I VCTRL3 100k
R2 C2I VCTRL2 100k
R1 C1I VCTRL1 100k
R0 C0I VCTRL0 100k

* RAIL
* The rail is a 20 mV staircase, one step every period at 250 ns into it.
VRS RAILI 0 pwl(0 {vtop}
+ {250n+0*per} {vtop-0.00} {252n+0*per} {vtop-0.02} {250n+1*per} {vtop-0.02} {252n+1*per} {vtop-0.04}
+ {250n+2*per} {vtop-0.04} {252n+2*per} {vtop-0.06} {250n+3*per} {vtop-0.06} {252n+3*per} {vtop-0.08}
+ {250n+4*per} {vtop-0.08} {252n+4*per} {vtop-0.10} {250n+5*per} {vtop-0.10} {252n+5*per} {vtop-0.12}
+ {250n+6*per} {vtop-0.12} {252n+6*per} {vtop-0.14} {250n+7*per} {vtop-0.14} {252n+7*per} {vtop-0.16}
+ {250n+8*per} {vtop-0.16} {252n+8*per} {vtop-0.18} {250n+9*per} {vtop-0.18} {252n+9*per} {vtop-0.20}
+ {250n+10*per} {vtop-0.20} {252n+10*per} {vtop-0.22} {250n+11*per} {vtop-0.22} {252n+11*per} {vtop-0.24}
+ {250n+12*per} {vtop-0.24} {252n+12*per} {vtop-0.26} {250n+13*per} {vtop-0.26} {252n+13*per} {vtop-0.28}
+ {250n+14*per} {vtop-0.28} {252n+14*per} {vtop-0.30} {250n+15*per} {vtop-0.30} {252n+15*per} {vtop-0.32})
RRS RAILI VRAIL 1k
CRS VRAIL 0 5p

* DIGITAL INPUTS
VCR CRI 0 pulse(0 {vdd} 0 2n 2n 246n {per})
XBC CRST CRI VDD 0 sg13g2_buf_1
VT1 T1I 0 {vdd*floor(trim/2)}
VT0 T0I 0 {vdd*(trim-2*floor(trim/2))}
XBT1 TRIM1 T1I VDD 0 sg13g2_buf_1
XBT0 TRIM0 T0I VDD 0 sg13g2_buf_1

XDUT VDD VRAIL 0 CRST TRIM1 TRIM0 VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL drips_canary_bank
XBF FAILO FAIL VDD 0 sg13g2_buf_1

.control
save v(fail) v(vrail) v(vdd) v(xdut.vvh0) i(vdds) i(vrs)
let dt = 5n

* SEARCH, EACH SET
* Set 0 starts at the top of the range. The others start 60 mV above their
* expected trip, 50 mV a set higher, which saves most of the staircase.
foreach set 0 1 2 3
  if $set = 0
    let vtop = 0.62
    let nsteps = 16
  else
    let vtop = $trip0 + 0.05*$set + 0.06
    let nsteps = 5
  end
  alterparam trim = $set
  alterparam vtop = $&vtop
  alterparam per = 1u
  reset
  let tstop = (nsteps + 1)*1u
  tran $&dt $&tstop
  linearize v(fail) v(vrail) v(vdd) v(xdut.vvh0)
  let found = -1
  let k = 0
  while k < nsteps
    let is = floor(((k + 1)*1u - 5n)/dt)
    if found < 0
      if v(fail)[is] > 0.5*v(vdd)[is]
        let found = k
      end
    end
    let k = k + 1
  end
  if found < 0
    echo "set $set: no trip within its staircase"
    if $set = 0
      quit 1
    end
  else
    let is = floor(((found + 1)*1u - 5n)/dt)
    let trip = v(vrail)[is]
    if $set = 0
      set trip0 = "$&trip"
    end
    if $set = 1
      set trip1 = "$&trip"
    end
    if $set = 2
      set trip2 = "$&trip"
    end
    if $set = 3
      set trip3 = "$&trip"
    end
    if $set = 0
      let i0 = floor((found*1u + 250n)/dt)
      let i = i0
      let half = 0.5*v(vdd)[is]
      while v(fail)[i] < half and i < is
        let i = i + 1
      end
      let frac = (half - v(fail)[i - 1])/(v(fail)[i] - v(fail)[i - 1])
      let delay = ((i - 1 + frac) - i0)*dt*1e9
      set delay = "$&delay"
    end
  end
end

* HOLD ONE CODE ABOVE THE TRIP
* One step to 20 mV above the trip, then a long hold gives the settled virtual supply.
* FAIL must stay low from the sample to the end of the hold.
let vtop = $trip0 + 0.04
alterparam trim = 0
alterparam vtop = $&vtop
alterparam per = 4u
reset
tran $&dt 4u
linearize v(fail) v(vrail) v(vdd) v(xdut.vvh0) i(vdds) i(vrs)
let is = floor((1u - 5n)/dt)
let ie = floor((4u - 5n)/dt)
let ib = floor(3u/dt)
let settle = 1000*abs(v(xdut.vvh0)[is] - v(xdut.vvh0)[ie])
let held = vecmax(v(fail)[is,ie])
let ibank = -1e9*mean(i(vdds)[ib,ie] + i(vrs)[ib,ie])

echo "trip_v = $trip0"
echo "fail_delay_ns = $delay"
echo "vv_settle_mv = $&settle"
echo "hold_fail_v = $&held"
echo "bank_standby_na = $&ibank"
if $?trip1
  echo "trip_v_set1 = $trip1"
end
if $?trip2
  echo "trip_v_set2 = $trip2"
end
if $?trip3
  echo "trip_v_set3 = $trip3"
end
.endc
.end
