canary bank supply current in active mode and at the lock
.include ../cells/drips_string.spice
.include ../cells/drips_canary_bank.spice

* SUPPLIES
* The bank's VDD and VRAIL each have their own source, so each current is read on its own.
VDDS VDDI 0 {vdd}
RDD VDDI VDD 1
VBD VDD VDDB 0
VREFS VREFI 0 {vref}
RREF VREFI VREF 100
VR VRAIL 0 {vdd}

* STRING AT CODE 0
* The string only gives VCTRL and NBIAS here; the bank does not see CODE.
XSTR VDD 0 VREF 0 0 0 0 0 VTGT FBDIV VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS drips_string
XWN NBIAS 0 cparasitic c=20f
XWV3 VCTRL3 0 cparasitic c=10f
XWV2 VCTRL2 0 cparasitic c=10f
XWV1 VCTRL1 0 cparasitic c=10f
XWV0 VCTRL0 0 cparasitic c=10f

* BANK
.param trim1=0 trim0=0
VT1 TI1 0 {trim1*vdd}
VT0 TI0 0 {trim0*vdd}
VLO LOI 0 0
XBT1 TRIM1 TI1 VDD 0 sg13g2_buf_1
XBT0 TRIM0 TI0 VDD 0 sg13g2_buf_1
XBC CRST LOI VDD 0 sg13g2_buf_1
XK VDDB VRAIL 0 CRST TRIM1 TRIM0 VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL drips_canary_bank
XWF FAIL 0 cparasitic c=10f
XBF FAILO FAIL VDD 0 sg13g2_buf_1

* WRITTEN CANARIES
* A 1 kohm keeper on each canary's low node carries no current at the written levels. With 100 kohm keepers
* the canaries settled flipped at 1.2 V, and the keepers drew 137 uA from the rail.
BKH0 xk.qbh0 0 I=1e-3*v(xk.qbh0)
BKL0 xk.ql0 0 I=1e-3*v(xk.ql0)
BKH1 xk.qbh1 0 I=1e-3*v(xk.qbh1)
BKL1 xk.ql1 0 I=1e-3*v(xk.ql1)
BKH2 xk.qbh2 0 I=1e-3*v(xk.qbh2)
BKL2 xk.ql2 0 I=1e-3*v(xk.ql2)
BKH3 xk.qbh3 0 I=1e-3*v(xk.qbh3)
BKL3 xk.ql3 0 I=1e-3*v(xk.ql3)

.control

* Active mode puts the rail at VDD; the lock is taken at the floor lock, CODE 2 (0.34 V).
foreach index 0 1 2 3
  let high = floor($index/2)
  let low = $index - 2*high
  alterparam trim1 = $&high
  alterparam trim0 = $&low
  reset
  op
  let active_vdd = 1e6*i(vbd)
  let active_rail = -1e6*i(vr)
  let split = (v(xk.qh$index) - v(xk.qbh$index) + v(xk.qbl$index) - v(xk.ql$index))/(2*v(vrail))
  echo "active_split_trim$index = $&split"
  echo "active_vdd_ua_trim$index = $&active_vdd"
  echo "active_rail_ua_trim$index = $&active_rail"
  alter vr dc=0.34
  op
  let lock_vdd = 1e6*i(vbd)
  let lock_rail = -1e6*i(vr)
  let split = (v(xk.qh$index) - v(xk.qbh$index) + v(xk.qbl$index) - v(xk.ql$index))/(2*v(vrail))
  echo "lock_split_trim$index = $&split"
  echo "lock_vdd_ua_trim$index = $&lock_vdd"
  echo "lock_rail_ua_trim$index = $&lock_rail"
end
rusage all
.endc
.end
