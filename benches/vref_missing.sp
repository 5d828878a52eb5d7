DRIPS missing-reference bench: VREF removed after a normal start, the search must end in CAL_ERR with the rail at VDD

.include ../cells/drips_macro.spice
.include host.inc
.include macro_start.inc

* SIMULATOR
.include macro_options.inc

* SUPPLIES
* VREF is at its value in the operating point and is stepped to 0 V at 1.1 us, 100 ns after a falling clock edge
* and before SLEEP rises, through the bench's source resistance.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1m  ; power grid at the macro pins
vreference vref_src 0 pwl(0 {vref} 1.1u {vref} 1.101u 0)
rreference vref_src vref 100
vbench vddb 0 {vdd}  ; host buffers and loads, off the macro's supply node
vlow lo 0 0

* HOST
* SLEEP from 1.6 us to 8.1 us, a few cycles past CAL_ERR, and rows 0 to 15 read from 11.6 us once READY has risen
.include clock_vref_missing.inc
* RST_N is low for six clock cycles, so CODE has walked to the top code; the FSM sees SLEEP once it is released.
vreset rst_src 0 pwl(0 0 3.1u 0 3.101u {vdd})
vsleep sleep_src 0 pwl(0 0 1.6u 0 1.601u {vdd} 8.1u {vdd} 8.101u 0)
vchip_select cs_src 0 pwl(0 0 11.6u 0 11.601u {vdd} 19.6u {vdd} 19.601u 0)
.include host_vref_missing.inc
xhost vddb 0 clk_src rst_src sleep_src cs_src lo a3_src a2_src a1_src a0_src lo lo lo lo locked
+ clk rst_n sleep cs we a3 a2 a1 a0 trim1 trim0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drips_host

* MACRO
x1 vdd 0 vref clk rst_n sleep trim1 trim0 cs we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ locked ready cal_err vrail drips_macro
xloads vddb 0 ready cal_err q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 drips_loads

.control
set wr_singlescale
set wr_vecnames

* SEARCH, ERROR, WAKE AND READ
save v(x1.stby) v(cal_err) v(locked) v(ready) v(vrail) v(vdd) v(strobe)
+ v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
tran 20n 20u
wrdata read.txt v(strobe) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)

* FIGURES
* The rail is judged from the search start to the wake-up, where the host lowers SLEEP; in the read pass that
* follows the array's own accesses move it.
let half = 0.5*v(vdd)[0]
meas tran search_start when v(x1.stby)=$&half rise=1
meas tran error_time when v(cal_err)=$&half rise=1
meas tran ready_time when v(ready)=$&half rise=1 td=8.1u
let error_cycles = (error_time - search_start)/500n
let ready_us = 1e6*ready_time
echo "error_cycles = $&error_cycles"
echo "ready_us = $&ready_us"
let rail_ratio = v(vrail)/v(vdd)
meas tran rail_ratio_min min rail_ratio from=$&search_start to=8.1u
meas tran locked_max max v(locked) from=0 to=20u
rusage all
.endc
.end
