DRIPS leakage bench: array rail current at the lock and at 1.2 V, through a 0 V probe in the bench's own top level

.include ../cells/drips_string.spice
.include ../cells/drips_regulator.spice
.include ../cells/drips_array.spice
.include ../cells/drips_canary_bank.spice
.include ../cells/drips_switch_driver.spice
.include ../cells/drips_cal.spice
.include host.inc
.include macro_start.inc

* PROBED MACRO
* drips_core and drips_macro with a 0 V probe between the rail and the array; instance names match the macro's,
* so the checkerboard nodesets reach the cells
.subckt probed_core vdd vss vref clk cs we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 
+ trim1 trim0 code4 code3 code2 code1 code0 stby isolate crst fail vrail
xstring vdd vss vref code4 code3 code2 code1 code0 vtgt fbdiv vctrl3 vctrl2 vctrl1 vctrl0 nbias drips_string
xregulator vdd vss vtgt fbdiv vrail vrail nbias stby swgate drips_regulator
vprobe vrail vrail_array 0
xarray vdd vrail_array vss clk cs we swgate a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0  drips_array
xbank vdd vrail vss crst trim1 trim0 vctrl3 vctrl2 vctrl1 vctrl0 nbias fail drips_canary_bank
xdriver vdd vss isolate swgate drips_switch_driver
xw_vrail vrail vss cparasitic c=40f
xw_nbias nbias vss cparasitic c=20f
.ends probed_core

.subckt probed_macro vdd vss vref clk rst_n sleep trim1 trim0 cs we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 
+ locked ready cal_err vrail
xcore vdd vss vref clk cs we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 
+ trim1 trim0 code4 code3 code2 code1 code0 stby isolate crst fail vrail probed_core
xcal vdd vss clk rst_n sleep fail code4 code3 code2 code1 code0 stby crst locked ready cal_err isolate drips_cal
.ends probed_macro

* SIMULATOR
.include macro_options.inc

* SUPPLIES
* VDD steps to 1.2 V once the macro is awake again, for the reference leakage
vsupply vdd_src 0 pwl(0 {vdd} 50u {vdd} 51u 1.2)
rsupply vdd_src vdd 1m  ; power grid at the macro pins
vreference vref_src 0 {vref}
rreference vref_src vref 100
vbench vddb 0 {vdd}
vlow lo 0 0

* HOST
* RST_N low for six clock cycles, to 3.1 us, so CODE has walked to the top code. SLEEP from 1.6 us to 46.1 us,
* 100 ns after falling clock edges; the clock stops while LOCKED is high
.include clock_leakage.inc
vreset rst_src 0 pwl(0 0 3.1u 0 3.101u {vdd})
vsleep sleep_src 0 pwl(0 0 1.6u 0 1.601u {vdd} 46.1u {vdd} 46.101u 0)
xhost vddb 0 clk_src rst_src sleep_src lo lo lo lo lo lo lo lo lo lo locked
+ clk rst_n sleep cs we a3 a2 a1 a0 trim1 trim0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drips_host

x1 vdd 0 vref clk rst_n sleep trim1 trim0 cs we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ locked ready cal_err vrail probed_macro
xloads vddb 0 ready cal_err q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 drips_loads

.control
save v(locked) v(vrail) i(v.x1.xcore.vprobe)
tran 20n 60u
rusage all
meas tran lock_time when v(locked)=0.6 rise=1
meas tran rail_lock_v avg v(vrail) from=41u to=45u
meas tran leak_lock_a avg i(v.x1.xcore.vprobe) from=41u to=45u
meas tran rail_ref_v avg v(vrail) from=55u to=60u
meas tran leak_ref_a avg i(v.x1.xcore.vprobe) from=55u to=60u
let ratio = leak_lock_a / leak_ref_a
echo "ratio = $&ratio"
.endc
.end
