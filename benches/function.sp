DRIPS function bench: checkerboard held at CODE 10 set by the bench, then read back

.include ../cells/drips_core.spice
.include core_start.inc

* SUPPLIES
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vreference vref_src 0 {vref}
rreference vref_src vref 100
vhigh hi 0 {vdd}
vlow lo 0 0

* CLOCK
* 2 MHz, rising at 250 ns + k x 500 ns; stopped low from 9.5 us to 40 us for the hold
vclock clk_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
vclock_enable clk_en 0 pwl(0 {vdd} 9.5u {vdd} 9.501u 0 40u 0 40.001u {vdd})
xclock_gate clk_gated clk_src clk_en vdd 0 sg13g2_and2_1
xbuf_clk clk clk_gated vdd 0 sg13g2_buf_1

* CONTROLS
* inputs change 100 ns after a falling edge; write rows 0 to 15 from 1.1 us, hold in standby from 9.5 us to
* 39.5 us, read rows 0 to 15 from 41.1 us
vchip_select cs_src 0 pwl(0 0 1.1u 0 1.101u {vdd} 9.1u {vdd} 9.101u 0 41.1u 0 41.101u {vdd} 49.1u {vdd} 49.101u 0)
vwrite_enable we_src 0 pwl(0 0 1.1u 0 1.101u {vdd} 9.1u {vdd} 9.101u 0)
vstandby stby_src 0 pwl(0 0 9.5u 0 9.501u {vdd} 39.5u {vdd} 39.501u 0)
xbuf_cs cs cs_src vdd 0 sg13g2_buf_1
xbuf_we we we_src vdd 0 sg13g2_buf_1
xbuf_stby stby stby_src vdd 0 sg13g2_buf_1
xbuf_crst crst lo vdd 0 sg13g2_buf_1

* CODE 10 AND TRIM
xbuf_code4 code4 lo vdd 0 sg13g2_buf_1
xbuf_code3 code3 hi vdd 0 sg13g2_buf_1
xbuf_code2 code2 lo vdd 0 sg13g2_buf_1
xbuf_code1 code1 hi vdd 0 sg13g2_buf_1
xbuf_code0 code0 lo vdd 0 sg13g2_buf_1
xbuf_trim1 trim1 lo vdd 0 sg13g2_buf_1
xbuf_trim0 trim0 hi vdd 0 sg13g2_buf_1

* ADDRESS
* one row a cycle from 1.1 us; the count repeats every 8 us, so the read from 41.1 us starts at row 0 too
va0 a0_src 0 pulse(0 {vdd} 1.6u 1n 1n 0.499u 1u)
va1 a1_src 0 pulse(0 {vdd} 2.1u 1n 1n 0.999u 2u)
va2 a2_src 0 pulse(0 {vdd} 3.1u 1n 1n 1.999u 4u)
va3 a3_src 0 pulse(0 {vdd} 5.1u 1n 1n 3.999u 8u)
xbuf_a3 a3 a3_src vdd 0 sg13g2_buf_1
xbuf_a2 a2 a2_src vdd 0 sg13g2_buf_1
xbuf_a1 a1 a1_src vdd 0 sg13g2_buf_1
xbuf_a0 a0 a0_src vdd 0 sg13g2_buf_1

* DATA
* checkerboard: bit b of row r is (r + b) mod 2, so even bits follow r mod 2 and odd bits the inverse
vdata_even d_even 0 pulse(0 {vdd} 1.6u 1n 1n 0.499u 1u)
vdata_odd d_odd 0 pulse({vdd} 0 1.6u 1n 1n 0.499u 1u)
xbuf_d15 d15 d_odd vdd 0 sg13g2_buf_1
xbuf_d14 d14 d_even vdd 0 sg13g2_buf_1
xbuf_d13 d13 d_odd vdd 0 sg13g2_buf_1
xbuf_d12 d12 d_even vdd 0 sg13g2_buf_1
xbuf_d11 d11 d_odd vdd 0 sg13g2_buf_1
xbuf_d10 d10 d_even vdd 0 sg13g2_buf_1
xbuf_d9 d9 d_odd vdd 0 sg13g2_buf_1
xbuf_d8 d8 d_even vdd 0 sg13g2_buf_1
xbuf_d7 d7 d_odd vdd 0 sg13g2_buf_1
xbuf_d6 d6 d_even vdd 0 sg13g2_buf_1
xbuf_d5 d5 d_odd vdd 0 sg13g2_buf_1
xbuf_d4 d4 d_even vdd 0 sg13g2_buf_1
xbuf_d3 d3 d_odd vdd 0 sg13g2_buf_1
xbuf_d2 d2 d_even vdd 0 sg13g2_buf_1
xbuf_d1 d1 d_odd vdd 0 sg13g2_buf_1
xbuf_d0 d0 d_even vdd 0 sg13g2_buf_1

* MACRO
x1 vdd 0 vref clk cs we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ trim1 trim0 code4 code3 code2 code1 code0 stby crst fail vrail drips_core

* LOADS
xload_fail fail_n fail vdd 0 sg13g2_inv_1
xload_q15 q15_n q15 vdd 0 sg13g2_inv_1
xload_q14 q14_n q14 vdd 0 sg13g2_inv_1
xload_q13 q13_n q13 vdd 0 sg13g2_inv_1
xload_q12 q12_n q12 vdd 0 sg13g2_inv_1
xload_q11 q11_n q11 vdd 0 sg13g2_inv_1
xload_q10 q10_n q10 vdd 0 sg13g2_inv_1
xload_q9 q9_n q9 vdd 0 sg13g2_inv_1
xload_q8 q8_n q8 vdd 0 sg13g2_inv_1
xload_q7 q7_n q7 vdd 0 sg13g2_inv_1
xload_q6 q6_n q6 vdd 0 sg13g2_inv_1
xload_q5 q5_n q5 vdd 0 sg13g2_inv_1
xload_q4 q4_n q4 vdd 0 sg13g2_inv_1
xload_q3 q3_n q3 vdd 0 sg13g2_inv_1
xload_q2 q2_n q2 vdd 0 sg13g2_inv_1
xload_q1 q1_n q1 vdd 0 sg13g2_inv_1
xload_q0 q0_n q0 vdd 0 sg13g2_inv_1

* READ STROBE
* 100 ns inside each read cycle, 350 ns after its rising edge
vstrobe strobe 0 pulse(0 {vdd} 41.6u 1n 1n 99n 500n)

.control
save v(strobe) v(vrail) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
tran 20n 49.5u
set wr_singlescale
set wr_vecnames
wrdata read.txt v(strobe) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
meas tran hold_rail_v avg v(vrail) from=30u to=39u
.endc
.end
