Wake-up of drips_core from a rail regulated at CODE 2, with the FSM's outputs from bench sources

* Run with the header that signoff writes for the retention bench at ss_cold with mismatch, seed 2 (the corner's
* .lib sections with _mismatch, `.option seed=2`, `.temp 0`, vdd and vref), from this folder. Without vwake_steps it
* stopped with "timestep too small" at 9.0027 us, 2.7 ns after STBY fell; with it, it runs through.
.include ../../cells/drips_core.spice
.include ../../benches/core_start.inc
.include ../../benches/macro_options.inc

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1m
vreference vref_src 0 {vref}
rreference vref_src vref 100
vbench vddb 0 {vdd}
vlow lo 0 0

* BREAKPOINTS THROUGH THE CLIMB
vwake_steps wake_steps 0 pwl(0 0 9.000000e-06 0 9.001000e-06 1 9.002000e-06 0 9.003000e-06 1 9.004000e-06 0 9.005000e-06 1 9.006000e-06 0 9.007000e-06 1 9.008000e-06 0 9.009000e-06 1 9.010000e-06 0 9.011000e-06 1 9.012000e-06 0 9.013000e-06 1 9.014000e-06 0 9.015000e-06 1 9.016000e-06 0 9.017000e-06 1 9.018000e-06 0 9.019000e-06 1 9.020000e-06 0 9.021000e-06 1 9.022000e-06 0 9.023000e-06 1 9.024000e-06 0 9.025000e-06 1 9.026000e-06 0 9.027000e-06 1 9.028000e-06 0 9.029000e-06 1 9.030000e-06 0 9.031000e-06 1 9.032000e-06 0 9.033000e-06 1 9.034000e-06 0 9.035000e-06 1 9.036000e-06 0 9.037000e-06 1 9.038000e-06 0 9.039000e-06 1 9.040000e-06 0 9.041000e-06 1 9.042000e-06 0 9.043000e-06 1 9.044000e-06 0 9.045000e-06 1 9.046000e-06 0 9.047000e-06 1 9.048000e-06 0 9.049000e-06 1 9.050000e-06 0 9.051000e-06 1 9.052000e-06 0 9.053000e-06 1 9.054000e-06 0 9.055000e-06 1 9.056000e-06 0 9.057000e-06 1 9.058000e-06 0 9.059000e-06 1 9.060000e-06 0 9.061000e-06 1 9.062000e-06 0 9.063000e-06 1 9.064000e-06 0 9.065000e-06 1 9.066000e-06 0 9.067000e-06 1 9.068000e-06 0 9.069000e-06 1 9.070000e-06 0 9.071000e-06 1 9.072000e-06 0 9.073000e-06 1 9.074000e-06 0 9.075000e-06 1 9.076000e-06 0 9.077000e-06 1 9.078000e-06 0 9.079000e-06 1 9.080000e-06 0 9.081000e-06 1 9.082000e-06 0 9.083000e-06 1 9.084000e-06 0 9.085000e-06 1 9.086000e-06 0 9.087000e-06 1 9.088000e-06 0 9.089000e-06 1 9.090000e-06 0 9.091000e-06 1 9.092000e-06 0 9.093000e-06 1 9.094000e-06 0 9.095000e-06 1 9.096000e-06 0 9.097000e-06 1 9.098000e-06 0 9.099000e-06 1 9.100000e-06 0)

vstandby stby_src 0 pwl(0 {vdd} 9u {vdd} 9.001u 0)
visolate isolate_src 0 pwl(0 {vdd} 9.5u {vdd} 9.501u 0)
vcrst crst_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.75u {vdd} 0.751u 0)

xbuf_clk clk lo vddb 0 sg13g2_buf_1
xbuf_cs cs lo vddb 0 sg13g2_buf_1
xbuf_we we lo vddb 0 sg13g2_buf_1
xbuf_stby stby stby_src vddb 0 sg13g2_buf_1
xbuf_isolate isolate isolate_src vddb 0 sg13g2_buf_1
xbuf_crst crst crst_src vddb 0 sg13g2_buf_1
xbuf_a3 a3 lo vddb 0 sg13g2_buf_1
xbuf_a2 a2 lo vddb 0 sg13g2_buf_1
xbuf_a1 a1 lo vddb 0 sg13g2_buf_1
xbuf_a0 a0 lo vddb 0 sg13g2_buf_1
* CODE 2 (Gray 00011), TRIM 0
xbuf_code4 code4 lo vddb 0 sg13g2_buf_1
xbuf_code3 code3 lo vddb 0 sg13g2_buf_1
xbuf_code2 code2 lo vddb 0 sg13g2_buf_1
xbuf_code1 code1 vddb vddb 0 sg13g2_buf_1
xbuf_code0 code0 vddb vddb 0 sg13g2_buf_1
xbuf_trim1 trim1 lo vddb 0 sg13g2_buf_1
xbuf_trim0 trim0 lo vddb 0 sg13g2_buf_1

x1 vdd 0 vref clk cs we a3 a2 a1 a0
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ trim1 trim0 code4 code3 code2 code1 code0 stby isolate crst fail vrail drips_core
xload_fail fail_n fail vddb 0 sg13g2_inv_1

.control
save v(vrail) v(fail) v(stby) v(isolate) v(x1.xbank.vvh0) v(x1.xbank.vvl0) v(x1.xbank.qh0) v(x1.xbank.qbh0) v(x1.xbank.ql0) v(x1.xbank.qbl0) v(x1.xarray.xr0c0.q) v(x1.xarray.xr0c0.qb) i(vsupply) v(x1.xregulator.vgate)
tran 20n 10u
rusage all
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vrail) v(fail) v(stby) v(isolate) v(x1.xbank.vvh0) v(x1.xbank.vvl0) v(x1.xbank.qh0) v(x1.xbank.qbh0) v(x1.xbank.ql0) v(x1.xbank.qbl0) v(x1.xarray.xr0c0.q) v(x1.xarray.xr0c0.qb) i(vsupply) v(x1.xregulator.vgate)
.endc
.end
