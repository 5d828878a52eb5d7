DRIPS retention bench: write, search, hold at the lock, raise and read

.include ../cells/drips_macro.spice
.include host.inc
.include macro_start_inverse.inc

* SIMULATOR
.include macro_options.inc

* SUPPLIES
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1m  ; power grid at the macro pins
vreference vref_src 0 {vref}
rreference vref_src vref 100
vlow lo 0 0

* HOST
* 2 MHz clock rising at 250 ns + k x 500 ns, inputs changing 100 ns after a falling edge. Write rows 0 to 15
* from 1.1 us, SLEEP from 9.5 us to 68 us, read rows 0 to 15 from 73.1 us. The address count repeats every 8 us,
* so both passes start at row 0.
.include clock_macro.inc
vreset rst_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vsleep sleep_src 0 pwl(0 0 9.5u 0 9.501u {vdd} 68u {vdd} 68.001u 0)
vchip_select cs_src 0 pwl(0 0 1.1u 0 1.101u {vdd} 9.1u {vdd} 9.101u 0 73.1u 0 73.101u {vdd} 81.1u {vdd} 81.101u 0)
vwrite_enable we_src 0 pwl(0 0 1.1u 0 1.101u {vdd} 9.1u {vdd} 9.101u 0)
va0 a0_src 0 pulse(0 {vdd} 1.6u 1n 1n 0.499u 1u)
va1 a1_src 0 pulse(0 {vdd} 2.1u 1n 1n 0.999u 2u)
va2 a2_src 0 pulse(0 {vdd} 3.1u 1n 1n 1.999u 4u)
va3 a3_src 0 pulse(0 {vdd} 5.1u 1n 1n 3.999u 8u)
vdata_even d_even 0 pulse(0 {vdd} 1.6u 1n 1n 0.499u 1u)
vdata_odd d_odd 0 pulse({vdd} 0 1.6u 1n 1n 0.499u 1u)
xhost vdd 0 clk_src rst_src sleep_src cs_src we_src a3_src a2_src a1_src a0_src d_even d_odd lo lo locked
+ clk rst_n sleep cs we a3 a2 a1 a0 trim1 trim0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drips_host

* MACRO
x1 vdd 0 vref clk rst_n sleep trim1 trim0 cs we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ locked ready cal_err vrail drips_macro
xloads vdd 0 ready cal_err q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 drips_loads

* MARKERS
* hold marks the end of the hold, where the calibrated rail is read; strobe samples each read cycle
vhold hold 0 pwl(0 0 67.9u 0 67.901u 1)
vstrobe strobe 0 pulse(0 {vdd} 73.6u 1n 1n 99n 500n)

.control
set wr_singlescale
set wr_vecnames

* WRITE, SEARCH, HOLD, READ
save v(clk) v(x1.stby) v(x1.fail) v(locked) v(cal_err) v(vrail) v(hold) v(strobe)
+ v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
tran 20n 81.5u
wrdata search.txt v(clk) v(x1.stby) v(x1.fail) v(locked) v(cal_err) v(vrail) v(hold)
wrdata read.txt v(strobe) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.endc
.end
