.subckt drips_cal VDD VSS CLK RST_N SLEEP FAIL CODE4 CODE3 CODE2 CODE1 CODE0 STBY CRST LOCKED READY CAL_ERR ISOLATE

* INPUT BUFFERS AND BRIDGES
xbclk clk_b CLK VDD VSS sg13g2_buf_1
xbrst rst_b RST_N VDD VSS sg13g2_buf_1
xbsleep sleep_b SLEEP VDD VSS sg13g2_buf_1
xbfail fail_b FAIL VDD VSS sg13g2_buf_1
* One threshold, so an edge never passes X to the FSM, where 0 to X to 1 would count as two rising edges.
abridge_in [clk_b rst_b sleep_b fail_b] [clk_d rst_d sleep_d fail_d] cal_in
.model cal_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* FSM
* d_cosim holds every output at zero in DC and until its first step, which is the safe state.
acal [clk_d rst_d sleep_d fail_d]
+ [code4_d code3_d code2_d code1_d code0_d stby_d crst_d locked_d ready_d cal_err_d isolate_d] null cal
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/drips_cal.vvp"]

* BRIDGES AND OUTPUT BUFFERS
* Edges short against the buffers that follow, so the buffers and not the bridges set the slopes that the blocks see.
* CODE has no reset and is unknown until it has walked to the top code (Gray 10000). An unknown CODE bit is driven
* at its top-code value, so the bus reads the top code from the first step and resolving it moves no select line.
* Every other unknown output is driven low, the safe state.
abridge_top [code4_d] [code4_a] cal_top
.model cal_top dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p
abridge_out [code3_d code2_d code1_d code0_d stby_d crst_d locked_d ready_d cal_err_d isolate_d]
+ [code3_a code2_a code1_a code0_a stby_a crst_a locked_a ready_a cal_err_a isolate_a] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
xbcode4 CODE4 code4_a VDD VSS sg13g2_buf_1
xbcode3 CODE3 code3_a VDD VSS sg13g2_buf_1
xbcode2 CODE2 code2_a VDD VSS sg13g2_buf_1
xbcode1 CODE1 code1_a VDD VSS sg13g2_buf_1
xbcode0 CODE0 code0_a VDD VSS sg13g2_buf_1
xbstby STBY stby_a VDD VSS sg13g2_buf_1
xbcrst CRST crst_a VDD VSS sg13g2_buf_1
xblocked LOCKED locked_a VDD VSS sg13g2_buf_1
xbready READY ready_a VDD VSS sg13g2_buf_1
xbcalerr CAL_ERR cal_err_a VDD VSS sg13g2_buf_1
xbisolate ISOLATE isolate_a VDD VSS sg13g2_buf_1
.ends drips_cal
