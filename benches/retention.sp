DRIPS retention bench: search from the written checkerboard, hold at the lock, raise and read

.include ../cells/drips_macro.spice
.include host.inc
.include macro_start.inc
* The DC hold sweeps that drips.post runs on this deck turn these pulls on. Here they are exactly zero.
.include retention_hold.inc

* SIMULATOR
.include macro_options.inc

* SUPPLIES
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1m  ; power grid at the macro pins
vreference vref_src 0 {vref}
rreference vref_src vref 100
vbench vddb 0 {vdd}  ; host buffers and loads, off the macro's supply node
vlow lo 0 0

* HOST
* 2 MHz clock rising at 250 ns + k x 500 ns, inputs changing 100 ns after a falling edge. The cells start from
* the checkerboard that the function bench writes at every corner. SLEEP from 1.6 us to 60.1 us, then, once READY
* has risen at 63.25 us, read rows 0 to 15 from 63.6 us; addresses move only in the read pass.
.include clock_retention.inc
* RST_N is low for six clock cycles, so CODE has walked to the top code; the FSM sees SLEEP once it is released.
vreset rst_src 0 pwl(0 0 3.1u 0 3.101u {vdd})
vsleep sleep_src 0 pwl(0 0 1.6u 0 1.601u {vdd} 60.1u {vdd} 60.101u 0)
vchip_select cs_src 0 pwl(0 0 63.6u 0 63.601u {vdd} 71.6u {vdd} 71.601u 0)
.include host_retention.inc
xhost vddb 0 clk_src rst_src sleep_src cs_src lo a3_src a2_src a1_src a0_src lo lo lo lo locked
+ clk rst_n sleep cs we a3 a2 a1 a0 trim1 trim0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drips_host

* MACRO
x1 vdd 0 vref clk rst_n sleep trim1 trim0 cs we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ locked ready cal_err vrail drips_macro
xloads vddb 0 ready cal_err q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 drips_loads

* MARKERS
* hold marks the end of the hold, where the calibrated rail is read
vhold hold 0 pwl(0 0 59.9u 0 59.901u 1)

.control
set wr_singlescale
set wr_vecnames

* SEARCH, HOLD, READ
save v(clk) v(x1.stby) v(x1.fail) v(locked) v(cal_err) v(vrail) v(hold) v(strobe) i(vsupply)
+ v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.include retention_climb_save.ctl
tran 20n 72u
rusage all
wrdata search.txt v(clk) v(x1.stby) v(x1.fail) v(locked) v(cal_err) v(vrail) v(hold)
wrdata read.txt v(strobe) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)

* WAKE-UP CURRENT
* STBY falls two to three cycles after SLEEP (61.25 us) and ISOLATE a cycle later
meas tran supply_min_a min i(vsupply) from=60.6u to=62.6u
let rush = -1e3*supply_min_a
echo "rush_ma = $&rush"

* MISMATCH DRAWS AND WAKE-UP CLIMB
* The hold sweeps' runs print the same two draws, which drips.post compares with these.
.include retention_climb.ctl
.endc
.end
