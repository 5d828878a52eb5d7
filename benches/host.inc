* Host side of a macro bench: kit buffers on every digital input, and a clock that the host stops while LOCKED and
* SLEEP are both high. Each input comes from a bench source named *_src.
.subckt drips_host vdd vss clk_src rst_src sleep_src cs_src we_src a3_src a2_src a1_src a0_src d_even d_odd
+ trim1_src trim0_src locked
+ clk rst_n sleep cs we a3 a2 a1 a0 trim1 trim0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0

* CLOCK
xclock_hold clk_en locked sleep vdd vss sg13g2_nand2_1
xclock_gate clk_gated clk_src clk_en vdd vss sg13g2_and2_1
xbuf_clk clk clk_gated vdd vss sg13g2_buf_1

* CONTROLS
xbuf_rst rst_n rst_src vdd vss sg13g2_buf_1
xbuf_sleep sleep sleep_src vdd vss sg13g2_buf_1
xbuf_cs cs cs_src vdd vss sg13g2_buf_1
xbuf_we we we_src vdd vss sg13g2_buf_1
xbuf_trim1 trim1 trim1_src vdd vss sg13g2_buf_1
xbuf_trim0 trim0 trim0_src vdd vss sg13g2_buf_1
xbuf_a3 a3 a3_src vdd vss sg13g2_buf_1
xbuf_a2 a2 a2_src vdd vss sg13g2_buf_1
xbuf_a1 a1 a1_src vdd vss sg13g2_buf_1
xbuf_a0 a0 a0_src vdd vss sg13g2_buf_1

* DATA
* checkerboard: bit b of row r is (r + b) mod 2, so even bits follow d_even and odd bits d_odd
xbuf_d15 d15 d_odd vdd vss sg13g2_buf_1
xbuf_d14 d14 d_even vdd vss sg13g2_buf_1
xbuf_d13 d13 d_odd vdd vss sg13g2_buf_1
xbuf_d12 d12 d_even vdd vss sg13g2_buf_1
xbuf_d11 d11 d_odd vdd vss sg13g2_buf_1
xbuf_d10 d10 d_even vdd vss sg13g2_buf_1
xbuf_d9 d9 d_odd vdd vss sg13g2_buf_1
xbuf_d8 d8 d_even vdd vss sg13g2_buf_1
xbuf_d7 d7 d_odd vdd vss sg13g2_buf_1
xbuf_d6 d6 d_even vdd vss sg13g2_buf_1
xbuf_d5 d5 d_odd vdd vss sg13g2_buf_1
xbuf_d4 d4 d_even vdd vss sg13g2_buf_1
xbuf_d3 d3 d_odd vdd vss sg13g2_buf_1
xbuf_d2 d2 d_even vdd vss sg13g2_buf_1
xbuf_d1 d1 d_odd vdd vss sg13g2_buf_1
xbuf_d0 d0 d_even vdd vss sg13g2_buf_1
.ends drips_host

* Next stages on the macro's outputs.
.subckt drips_loads vdd vss ready cal_err q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
xload_ready ready_n ready vdd vss sg13g2_inv_1
xload_cal_err cal_err_n cal_err vdd vss sg13g2_inv_1
xload_q15 q15_n q15 vdd vss sg13g2_inv_1
xload_q14 q14_n q14 vdd vss sg13g2_inv_1
xload_q13 q13_n q13 vdd vss sg13g2_inv_1
xload_q12 q12_n q12 vdd vss sg13g2_inv_1
xload_q11 q11_n q11 vdd vss sg13g2_inv_1
xload_q10 q10_n q10 vdd vss sg13g2_inv_1
xload_q9 q9_n q9 vdd vss sg13g2_inv_1
xload_q8 q8_n q8 vdd vss sg13g2_inv_1
xload_q7 q7_n q7 vdd vss sg13g2_inv_1
xload_q6 q6_n q6 vdd vss sg13g2_inv_1
xload_q5 q5_n q5 vdd vss sg13g2_inv_1
xload_q4 q4_n q4 vdd vss sg13g2_inv_1
xload_q3 q3_n q3 vdd vss sg13g2_inv_1
xload_q2 q2_n q2 vdd vss sg13g2_inv_1
xload_q1 q1_n q1 vdd vss sg13g2_inv_1
xload_q0 q0_n q0 vdd vss sg13g2_inv_1
.ends drips_loads
