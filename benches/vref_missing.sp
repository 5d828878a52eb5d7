DRIPS missing-reference bench: VREF at 0 V, the search must end in CAL_ERR with the rail kept at VDD

.include ../cells/drips_macro.spice
.include host.inc
.include macro_start.inc

* SIMULATOR
.include macro_options.inc

* SUPPLIES
* the reference pin is held at 0 V through the bench's source resistance
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1m  ; power grid at the macro pins
vreference vref_src 0 0
rreference vref_src vref 100
vbench vddb 0 {vdd}
vlow lo 0 0

* HOST
* RST_N at 0.6 us and SLEEP from 1.6 us, 100 ns after falling clock edges; the clock stops once LOCKED is high
.include clock_macro.inc
vreset rst_src 0 pwl(0 0 0.6u 0 0.601u {vdd})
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
save v(x1.stby) v(cal_err) v(locked) v(vrail) v(vdd)
tran 20n 8u
rusage all
meas tran search_start when v(x1.stby)=0.6 rise=1
meas tran error_time when v(cal_err)=0.6 rise=1
let error_cycles = (error_time - search_start) / 5e-7
echo "error_cycles = $&error_cycles"
let rail_ratio = v(vrail) / v(vdd)
meas tran rail_ratio_min min rail_ratio from=0 to=8u
meas tran locked_max max v(locked) from=0 to=8u
.endc
.end
