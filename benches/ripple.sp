DRIPS ripple bench: search and lock, then 100 mV 1 MHz square ripple on VDD for 10 periods

.include ../cells/drips_macro.spice
.include host.inc
.include macro_start.inc

* SIMULATOR
.include macro_options.inc

* SUPPLIES
vsupply vdd_dc 0 {vdd}
.include ripple_supply.inc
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

* MARKERS
vwindow window 0 pwl(0 0 42u 0 42.001u 1)

.control
set wr_singlescale
set wr_vecnames
save v(vrail) v(x1.fail) v(window) v(locked)
tran 20n 52u
rusage all
wrdata ripple.txt v(vrail) v(x1.fail) v(window) v(locked)
.endc
.end
