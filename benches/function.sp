DRIPS function bench: checkerboard held at CODE 10 set by the bench, then read back

.include ../cells/drips_core.spice
.include core_start.inc

* SIMULATOR
.include macro_options.inc

* SUPPLIES
* The macro's VDD comes from the chip's power grid, 1 mOhm at its pins. The host's buffers and loads sit on their
* own supply.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1m
vreference vref_src 0 {vref}
rreference vref_src vref 100
vbench vddb 0 {vdd}
vlow lo 0 0

* TIMING
* Rows 0 to 15 are written on the clock's rising edges from 1.25 us and read from 31.25 us, one row a 500 ns
* cycle. The clock is stopped from 9 us to 31 us, and the macro holds in standby from 9.5 us to 29.5 us. The host
* changes its inputs 100 ns after a falling edge and holds them still outside the two passes.
.include clock_function.inc
vchip_select cs_src 0 pwl(0 0 1.1u 0 1.101u {vdd} 9.1u {vdd} 9.101u 0 31.1u 0 31.101u {vdd} 39.1u {vdd} 39.101u 0)
vwrite_enable we_src 0 pwl(0 0 1.1u 0 1.101u {vdd} 9.1u {vdd} 9.101u 0)
vstandby stby_src 0 pwl(0 0 9.5u 0 9.501u {vdd} 29.5u {vdd} 29.501u 0)
* soft wake-up: the rail switch and the array's gating follow STBY a cycle later
visolate isolate_src 0 pwl(0 0 9.5u 0 9.501u {vdd} 30.0u {vdd} 30.001u 0)

* ADDRESS, DATA AND READ STROBE
* Addresses count 0 to 15 in each pass. The checkerboard puts (row + bit) mod 2 on bit b of row r, so even
* bits follow the row's parity and odd bits the inverse.
.include host_function.inc

* HOST BUFFERS
xbuf_clk clk clk_src vddb 0 sg13g2_buf_1
xbuf_cs cs cs_src vddb 0 sg13g2_buf_1
xbuf_we we we_src vddb 0 sg13g2_buf_1
xbuf_stby stby stby_src vddb 0 sg13g2_buf_1
xbuf_isolate isolate isolate_src vddb 0 sg13g2_buf_1
xbuf_crst crst lo vddb 0 sg13g2_buf_1
xbuf_a3 a3 a3_src vddb 0 sg13g2_buf_1
xbuf_a2 a2 a2_src vddb 0 sg13g2_buf_1
xbuf_a1 a1 a1_src vddb 0 sg13g2_buf_1
xbuf_a0 a0 a0_src vddb 0 sg13g2_buf_1
xbuf_d15 d15 d_odd vddb 0 sg13g2_buf_1
xbuf_d14 d14 d_even vddb 0 sg13g2_buf_1
xbuf_d13 d13 d_odd vddb 0 sg13g2_buf_1
xbuf_d12 d12 d_even vddb 0 sg13g2_buf_1
xbuf_d11 d11 d_odd vddb 0 sg13g2_buf_1
xbuf_d10 d10 d_even vddb 0 sg13g2_buf_1
xbuf_d9 d9 d_odd vddb 0 sg13g2_buf_1
xbuf_d8 d8 d_even vddb 0 sg13g2_buf_1
xbuf_d7 d7 d_odd vddb 0 sg13g2_buf_1
xbuf_d6 d6 d_even vddb 0 sg13g2_buf_1
xbuf_d5 d5 d_odd vddb 0 sg13g2_buf_1
xbuf_d4 d4 d_even vddb 0 sg13g2_buf_1
xbuf_d3 d3 d_odd vddb 0 sg13g2_buf_1
xbuf_d2 d2 d_even vddb 0 sg13g2_buf_1
xbuf_d1 d1 d_odd vddb 0 sg13g2_buf_1
xbuf_d0 d0 d_even vddb 0 sg13g2_buf_1

* CODE 10 (Gray 01111) AND TRIM
xbuf_code4 code4 lo vddb 0 sg13g2_buf_1
xbuf_code3 code3 vddb vddb 0 sg13g2_buf_1
xbuf_code2 code2 vddb vddb 0 sg13g2_buf_1
xbuf_code1 code1 vddb vddb 0 sg13g2_buf_1
xbuf_code0 code0 vddb vddb 0 sg13g2_buf_1
xbuf_trim1 trim1 lo vddb 0 sg13g2_buf_1
xbuf_trim0 trim0 vddb vddb 0 sg13g2_buf_1

* MACRO
x1 vdd 0 vref clk cs we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ trim1 trim0 code4 code3 code2 code1 code0 stby isolate crst fail vrail drips_core

* LOADS
xload_fail fail_n fail vddb 0 sg13g2_inv_1
xload_q15 q15_n q15 vddb 0 sg13g2_inv_1
xload_q14 q14_n q14 vddb 0 sg13g2_inv_1
xload_q13 q13_n q13 vddb 0 sg13g2_inv_1
xload_q12 q12_n q12 vddb 0 sg13g2_inv_1
xload_q11 q11_n q11 vddb 0 sg13g2_inv_1
xload_q10 q10_n q10 vddb 0 sg13g2_inv_1
xload_q9 q9_n q9 vddb 0 sg13g2_inv_1
xload_q8 q8_n q8 vddb 0 sg13g2_inv_1
xload_q7 q7_n q7 vddb 0 sg13g2_inv_1
xload_q6 q6_n q6 vddb 0 sg13g2_inv_1
xload_q5 q5_n q5 vddb 0 sg13g2_inv_1
xload_q4 q4_n q4 vddb 0 sg13g2_inv_1
xload_q3 q3_n q3 vddb 0 sg13g2_inv_1
xload_q2 q2_n q2 vddb 0 sg13g2_inv_1
xload_q1 q1_n q1 vddb 0 sg13g2_inv_1
xload_q0 q0_n q0 vddb 0 sg13g2_inv_1

.control
save v(strobe) v(vrail) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
tran 20n 39.5u 0 100n
rusage all
set wr_singlescale
set wr_vecnames
wrdata read.txt v(strobe) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
meas tran hold_rail_v avg v(vrail) from=25u to=29u
.endc
.end
