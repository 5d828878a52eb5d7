DRIPS standby bench: search and lock, stop the clock, then average the macro's VDD and VREF current

.include ../cells/drips_macro.spice
.include host.inc
.include macro_start.inc

* SIMULATOR
.include macro_options.inc

* SUPPLIES
* the host's buffers and loads sit on their own supply, so only the macro's current is measured
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1m  ; power grid at the macro pins
vreference vref_src 0 {vref}
rreference vref_src vref 100
vbench vddb 0 {vdd}
vlow lo 0 0

* HOST
* RST_N low for six clock cycles, to 3.1 us, so CODE has walked to the top code. SLEEP from 1.6 us, 100 ns after
* falling clock edges; the clock stops once LOCKED is high
.include clock_macro.inc
vreset rst_src 0 pwl(0 0 3.1u 0 3.101u {vdd})
vsleep sleep_src 0 pwl(0 0 1.6u 0 1.601u {vdd})
xhost vddb 0 clk_src rst_src sleep_src lo lo lo lo lo lo lo lo lo lo locked
+ clk rst_n sleep cs we a3 a2 a1 a0 trim1 trim0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drips_host

* MACRO
x1 vdd 0 vref clk rst_n sleep trim1 trim0 cs we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ locked ready cal_err vrail drips_macro
xloads vddb 0 ready cal_err q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 drips_loads

.control
save v(locked) v(vrail) i(vsupply) i(vreference)
tran 20n 52u
rusage all
meas tran lock_time when v(locked)=0.6 rise=1
meas tran supply_a avg i(vsupply) from=42u to=52u
meas tran reference_a avg i(vreference) from=42u to=52u
meas tran rail_v avg v(vrail) from=42u to=52u
let idd = -(supply_a + reference_a) * 1e6
echo "idd_ua = $&idd"
.endc
.end
