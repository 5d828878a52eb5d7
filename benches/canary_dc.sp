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

* BANKS
* One bank for each TRIM setting. The sweep starts with every canary written.
XK0 VDD VRAIL 0 0 0 0 VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL0 drips_canary_bank
XK1 VDD VRAIL 0 0 0 VDD VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL1 drips_canary_bank
XK2 VDD VRAIL 0 0 VDD 0 VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL2 drips_canary_bank
XK3 VDD VRAIL 0 0 VDD VDD VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL3 drips_canary_bank
.nodeset
+ v(xk0.qh0)=0.55 v(xk0.qbh0)=0 v(xk0.qbl0)=0.55 v(xk0.ql0)=0
+ v(xk1.qh1)=0.55 v(xk1.qbh1)=0 v(xk1.qbl1)=0.55 v(xk1.ql1)=0
+ v(xk2.qh2)=0.55 v(xk2.qbh2)=0 v(xk2.qbl2)=0.55 v(xk2.ql2)=0
+ v(xk3.qh3)=0.55 v(xk3.qbh3)=0 v(xk3.qbl3)=0.55 v(xk3.ql3)=0

.control
dc VR 0.55 0.14 -0.002
let n = length(v(vrail))
let d1 = v(xk0.qh0) - v(xk0.qbh0)
let d0 = v(xk0.qbl0) - v(xk0.ql0)
let t1 = 0
let t0 = 0
let i = 0
while i < n
  if d1[i] < 0 and t1 = 0
    let t1 = v(vrail)[i]
  end
  if d0[i] < 0 and t0 = 0
    let t0 = v(vrail)[i]
  end
  let i = i + 1
end
if t1 = 0 or t0 = 0
  echo "set 0: a canary holds down to the end of the sweep"
  quit 1
end
let trip = t1
if t0 > t1
  let trip = t0
end
let vc = v(vctrl0)[0]
echo "vctrl_v_set0 = $&vc"
echo "dc_trip_one_v_set0 = $&t1"
echo "dc_trip_zero_v_set0 = $&t0"
echo "dc_trip_v_set0 = $&trip"

let d1 = v(xk1.qh1) - v(xk1.qbh1)
let d0 = v(xk1.qbl1) - v(xk1.ql1)
let t1 = 0
let t0 = 0
let i = 0
while i < n
  if d1[i] < 0 and t1 = 0
    let t1 = v(vrail)[i]
  end
  if d0[i] < 0 and t0 = 0
    let t0 = v(vrail)[i]
  end
  let i = i + 1
end
if t1 = 0 or t0 = 0
  echo "set 1: a canary holds down to the end of the sweep"
  quit 1
end
let trip = t1
if t0 > t1
  let trip = t0
end
let vc = v(vctrl1)[0]
echo "vctrl_v_set1 = $&vc"
echo "dc_trip_one_v_set1 = $&t1"
echo "dc_trip_zero_v_set1 = $&t0"
echo "dc_trip_v_set1 = $&trip"

let d1 = v(xk2.qh2) - v(xk2.qbh2)
let d0 = v(xk2.qbl2) - v(xk2.ql2)
let t1 = 0
let t0 = 0
let i = 0
while i < n
  if d1[i] < 0 and t1 = 0
    let t1 = v(vrail)[i]
  end
  if d0[i] < 0 and t0 = 0
    let t0 = v(vrail)[i]
  end
  let i = i + 1
end
if t1 = 0 or t0 = 0
  echo "set 2: a canary holds down to the end of the sweep"
  quit 1
end
let trip = t1
if t0 > t1
  let trip = t0
end
let vc = v(vctrl2)[0]
echo "vctrl_v_set2 = $&vc"
echo "dc_trip_one_v_set2 = $&t1"
echo "dc_trip_zero_v_set2 = $&t0"
echo "dc_trip_v_set2 = $&trip"

let d1 = v(xk3.qh3) - v(xk3.qbh3)
let d0 = v(xk3.qbl3) - v(xk3.ql3)
let t1 = 0
let t0 = 0
let i = 0
while i < n
  if d1[i] < 0 and t1 = 0
    let t1 = v(vrail)[i]
  end
  if d0[i] < 0 and t0 = 0
    let t0 = v(vrail)[i]
  end
  let i = i + 1
end
if t1 = 0 or t0 = 0
  echo "set 3: a canary holds down to the end of the sweep"
  quit 1
end
let trip = t1
if t0 > t1
  let trip = t0
end
let vc = v(vctrl3)[0]
echo "vctrl_v_set3 = $&vc"
echo "dc_trip_one_v_set3 = $&t1"
echo "dc_trip_zero_v_set3 = $&t0"
echo "dc_trip_v_set3 = $&trip"

rusage all
.endc
.end
