DRIPS rail switch closing on a rail at the lock: a reset in standby, then a SLEEP wake-up

.include ../cells/drips_string.spice
.include ../cells/drips_regulator.spice
.include ../cells/drips_array.spice
.include ../cells/drips_switch_driver.spice

* ISOLATE falls with STBY (reset) or one clock cycle after it (SLEEP wake-up, second transient)
.param isolate_delay=0

* SUPPLIES
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1m
vreference vref_src 0 {vref}
rreference vref_src vref 100
vbench vddb 0 {vdd}
vlow lo 0 0

* STANDBY CONTROLS
* Both are high from the start, so the operating point is standby with the rail regulated at CODE 2.
vstandby stby_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
visolate isolate_src 0 pwl(0 {vdd} {100n + isolate_delay} {vdd} {100.1n + isolate_delay} 0)
xbuf_stby stby stby_src vddb 0 sg13g2_buf_1
xbuf_isolate isolate isolate_src vddb 0 sg13g2_buf_1
xbuf_lo lo_buf lo vddb 0 sg13g2_buf_1

* CODE 2 (Gray 00011)
xbuf_code4 code4 lo vddb 0 sg13g2_buf_1
xbuf_code3 code3 lo vddb 0 sg13g2_buf_1
xbuf_code2 code2 lo vddb 0 sg13g2_buf_1
xbuf_code1 code1 vddb vddb 0 sg13g2_buf_1
xbuf_code0 code0 vddb vddb 0 sg13g2_buf_1

* STRING, REGULATOR, ARRAY AND SWITCH DRIVER
* Wired as in drips_core, with the array idle and its cells held in the written checkerboard.
xstring vdd 0 vref code4 code3 code2 code1 code0 vtgt fbdiv vctrl3 vctrl2 vctrl1 vctrl0 nbias drips_string
xregulator vdd 0 vtgt fbdiv vrail vrail nbias stby gate drips_regulator
xarray vdd vrail 0 lo_buf lo_buf lo_buf gate lo_buf lo_buf lo_buf lo_buf
+ lo_buf lo_buf lo_buf lo_buf lo_buf lo_buf lo_buf lo_buf lo_buf lo_buf lo_buf lo_buf lo_buf lo_buf lo_buf lo_buf
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 drips_array
xdriver vdd 0 isolate gate drips_switch_driver
xw_vrail vrail 0 cparasitic c=40f
xw_nbias nbias 0 cparasitic c=20f
xw_vtgt vtgt 0 cparasitic c=6f
xw_stby stby 0 cparasitic c=10f
xw_gate gate 0 cparasitic c=20f
.include stability_hold.inc

.control
set num_threads=1
save v(vdd) v(vrail) v(gate) v(xregulator.vgate) i(vsupply)

* RESET: STBY AND ISOLATE FALL TOGETHER
tran 2n 1.1u
let start_v = vrail[0]
meas tran end_v find v(vrail) at=1.1u
let slew = deriv(v(vrail))/1e9
let supply = -1e3*i(vsupply)
meas tran reset_slew max slew from=100n to=1.1u
meas tran reset_current max supply from=100n to=1.1u
let reset_ok = start_v gt 0.30 and start_v lt 0.40 and end_v gt vdd[0] - 0.03
if reset_ok
  echo "switch_close_current_ma = $&reset_current"
  echo "switch_close_slew_v_ns = $&reset_slew"
else
  echo "The rail did not start at the lock or did not reach VDD: start $&start_v V, end $&end_v V."
end

* The counts restart with each analysis, so the first transient's are printed here.
rusage totiter traniter tranpoints accept rejected

* SLEEP WAKE-UP: ISOLATE FALLS ONE CYCLE AFTER STBY
alterparam isolate_delay=500n
reset
save v(vdd) v(vrail) v(gate) v(xregulator.vgate) i(vsupply)
tran 2n 1.1u
let wake_start_v = vrail[0]
meas tran wake_end_v find v(vrail) at=1.1u
meas tran pass_v find v(vrail) at=595n
let slew = deriv(v(vrail))/1e9
let supply = -1e3*i(vsupply)
meas tran wake_slew max slew from=100n to=1.1u
meas tran wake_current max supply from=100n to=1.1u
let wake_ok = wake_start_v gt 0.30 and wake_start_v lt 0.40 and wake_end_v gt vdd[0] - 0.03
if wake_ok
  echo "wake_current_ma = $&wake_current"
  echo "wake_slew_v_ns = $&wake_slew"
  echo "wake_rail_before_switch_v = $&pass_v"
else
  echo "The rail did not start at the lock or did not reach VDD: start $&wake_start_v V, end $&wake_end_v V."
end
rusage all
.endc
.end
