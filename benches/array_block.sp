DRIPS array block bench

.include ../cells/drips_array.spice

* SUPPLY AND RAIL
vsupply vddsource 0 pwl(0 0 20n {vdd})
rsupply vddsource vdd 1

* The RC stands in for the regulator. The rail is at VDD for write and read and
* at 0.50 V for the hold.
vrail railsource 0 pwl(0 0 20n {vdd} 9.4u {vdd} 9.6u 0.5 29.6u 0.5 29.8u {vdd})
rrail railsource rail 1k
crail rail 0 5p
vprobe rail vrail 0

* DUT
xarray vdd vrail 0 clk cs we stby a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 drips_array
XLQ15 qn15 q15 vdd 0 sg13g2_inv_1
XLQ14 qn14 q14 vdd 0 sg13g2_inv_1
XLQ13 qn13 q13 vdd 0 sg13g2_inv_1
XLQ12 qn12 q12 vdd 0 sg13g2_inv_1
XLQ11 qn11 q11 vdd 0 sg13g2_inv_1
XLQ10 qn10 q10 vdd 0 sg13g2_inv_1
XLQ9 qn9 q9 vdd 0 sg13g2_inv_1
XLQ8 qn8 q8 vdd 0 sg13g2_inv_1
XLQ7 qn7 q7 vdd 0 sg13g2_inv_1
XLQ6 qn6 q6 vdd 0 sg13g2_inv_1
XLQ5 qn5 q5 vdd 0 sg13g2_inv_1
XLQ4 qn4 q4 vdd 0 sg13g2_inv_1
XLQ3 qn3 q3 vdd 0 sg13g2_inv_1
XLQ2 qn2 q2 vdd 0 sg13g2_inv_1
XLQ1 qn1 q1 vdd 0 sg13g2_inv_1
XLQ0 qn0 q0 vdd 0 sg13g2_inv_1

* STIMULUS
* Rows 0 to 15 are written in cycles 2 to 17 and read in cycles 66 to 81. CLK is
* high in the second half of each cycle and stopped in between, and the inputs
* change at its falling edge.
vclkw clkw 0 pulse(0 {vdd} 1.25u 1n 1n 249n 500n 16)
vclkr clkin clkw pulse(0 {vdd} 33.25u 1n 1n 249n 500n 16)
vcs csin 0 pwl(0 0 1u 0 1.001u {vdd} 9u {vdd} 9.001u 0 33u 0 33.001u {vdd})
vwe wein 0 pwl(0 0 1u 0 1.001u {vdd} 9u {vdd} 9.001u 0)
vstby stbyin 0 pwl(0 0 9.2u 0 9.201u {vdd} 30.5u {vdd} 30.501u 0)

* address counts 0 to 15 in both passes
va0w a0w 0 pulse(0 {vdd} 1.5u 1n 1n 499n 1u 8)
va0r a0in a0w pulse(0 {vdd} 33.5u 1n 1n 499n 1u 8)
va1w a1w 0 pulse(0 {vdd} 2u 1n 1n 999n 2u 4)
va1r a1in a1w pulse(0 {vdd} 34u 1n 1n 999n 2u 4)
va2w a2w 0 pulse(0 {vdd} 3u 1n 1n 1999n 4u 2)
va2r a2in a2w pulse(0 {vdd} 35u 1n 1n 1999n 4u 2)
va3w a3w 0 pulse(0 {vdd} 5u 1n 1n 3999n 8u 1)
va3r a3in a3w pulse(0 {vdd} 37u 1n 1n 3999n 8u 1)

* checkerboard data, bit b of row r is (r + b) mod 2
vdeven devenin 0 pulse(0 {vdd} 1.5u 1n 1n 499n 1u 8)
vdodd doddin 0 pulse(0 {vdd} 1u 1n 1n 499n 1u 8)

* input buffers
XBCLK clk clkin vdd 0 sg13g2_buf_1
XBCS cs csin vdd 0 sg13g2_buf_1
XBWE we wein vdd 0 sg13g2_buf_1
XBSTBY stby stbyin vdd 0 sg13g2_buf_1
XBA3 a3 a3in vdd 0 sg13g2_buf_1
XBA2 a2 a2in vdd 0 sg13g2_buf_1
XBA1 a1 a1in vdd 0 sg13g2_buf_1
XBA0 a0 a0in vdd 0 sg13g2_buf_1
XBDEVEN deven devenin vdd 0 sg13g2_buf_1
XBDODD dodd doddin vdd 0 sg13g2_buf_1
XBD15 d15 dodd vdd 0 sg13g2_buf_1
XBD14 d14 deven vdd 0 sg13g2_buf_1
XBD13 d13 dodd vdd 0 sg13g2_buf_1
XBD12 d12 deven vdd 0 sg13g2_buf_1
XBD11 d11 dodd vdd 0 sg13g2_buf_1
XBD10 d10 deven vdd 0 sg13g2_buf_1
XBD9 d9 dodd vdd 0 sg13g2_buf_1
XBD8 d8 deven vdd 0 sg13g2_buf_1
XBD7 d7 dodd vdd 0 sg13g2_buf_1
XBD6 d6 deven vdd 0 sg13g2_buf_1
XBD5 d5 dodd vdd 0 sg13g2_buf_1
XBD4 d4 deven vdd 0 sg13g2_buf_1
XBD3 d3 dodd vdd 0 sg13g2_buf_1
XBD2 d2 deven vdd 0 sg13g2_buf_1
XBD1 d1 dodd vdd 0 sg13g2_buf_1
XBD0 d0 deven vdd 0 sg13g2_buf_1

* read strobe, 200 ns after each read edge
vstrobe strobe 0 pwl(0 0
+ 33.45u 0 33.451u 1 33.55u 1 33.551u 0
+ 33.95u 0 33.951u 1 34.05u 1 34.051u 0
+ 34.45u 0 34.451u 1 34.55u 1 34.551u 0
+ 34.95u 0 34.951u 1 35.05u 1 35.051u 0
+ 35.45u 0 35.451u 1 35.55u 1 35.551u 0
+ 35.95u 0 35.951u 1 36.05u 1 36.051u 0
+ 36.45u 0 36.451u 1 36.55u 1 36.551u 0
+ 36.95u 0 36.951u 1 37.05u 1 37.051u 0
+ 37.45u 0 37.451u 1 37.55u 1 37.551u 0
+ 37.95u 0 37.951u 1 38.05u 1 38.051u 0
+ 38.45u 0 38.451u 1 38.55u 1 38.551u 0
+ 38.95u 0 38.951u 1 39.05u 1 39.051u 0
+ 39.45u 0 39.451u 1 39.55u 1 39.551u 0
+ 39.95u 0 39.951u 1 40.05u 1 40.051u 0
+ 40.45u 0 40.451u 1 40.55u 1 40.551u 0
+ 40.95u 0 40.951u 1 41.05u 1 41.051u 0)

* HOLD CELLS
* One cell holds a 1 and one a 0 for the DC hold sweep. Above 1.1 V the word
* line rises and one bit line falls, so the top of the sweep writes each state;
* from 1.1 V down the word line is low and both bit lines sit on the swept rail.
vhold hold 0 1.2
bwrite write 0 v = 12*max(0, v(hold) - 1.1)
bzero zero 0 v = v(hold) - v(write)
xhold1 hold zero write hold 0 drips_bitcell
xhold0 zero hold write hold 0 drips_bitcell

* INITIAL STATE
* The transient starts from these values (uic) with the supplies ramping from
* zero. Every cell gets a small lead towards the inverse checkerboard because a
* symmetric cell would otherwise power up metastable.
.ic
+ v(xarray.xr0c0.q)=0.1 v(xarray.xr0c1.qb)=0.1 v(xarray.xr0c2.q)=0.1 v(xarray.xr0c3.qb)=0.1 v(xarray.xr0c4.q)=0.1 v(xarray.xr0c5.qb)=0.1 v(xarray.xr0c6.q)=0.1 v(xarray.xr0c7.qb)=0.1 v(xarray.xr0c8.q)=0.1 v(xarray.xr0c9.qb)=0.1 v(xarray.xr0c10.q)=0.1 v(xarray.xr0c11.qb)=0.1 v(xarray.xr0c12.q)=0.1 v(xarray.xr0c13.qb)=0.1 v(xarray.xr0c14.q)=0.1 v(xarray.xr0c15.qb)=0.1
+ v(xarray.xr1c0.qb)=0.1 v(xarray.xr1c1.q)=0.1 v(xarray.xr1c2.qb)=0.1 v(xarray.xr1c3.q)=0.1 v(xarray.xr1c4.qb)=0.1 v(xarray.xr1c5.q)=0.1 v(xarray.xr1c6.qb)=0.1 v(xarray.xr1c7.q)=0.1 v(xarray.xr1c8.qb)=0.1 v(xarray.xr1c9.q)=0.1 v(xarray.xr1c10.qb)=0.1 v(xarray.xr1c11.q)=0.1 v(xarray.xr1c12.qb)=0.1 v(xarray.xr1c13.q)=0.1 v(xarray.xr1c14.qb)=0.1 v(xarray.xr1c15.q)=0.1
+ v(xarray.xr2c0.q)=0.1 v(xarray.xr2c1.qb)=0.1 v(xarray.xr2c2.q)=0.1 v(xarray.xr2c3.qb)=0.1 v(xarray.xr2c4.q)=0.1 v(xarray.xr2c5.qb)=0.1 v(xarray.xr2c6.q)=0.1 v(xarray.xr2c7.qb)=0.1 v(xarray.xr2c8.q)=0.1 v(xarray.xr2c9.qb)=0.1 v(xarray.xr2c10.q)=0.1 v(xarray.xr2c11.qb)=0.1 v(xarray.xr2c12.q)=0.1 v(xarray.xr2c13.qb)=0.1 v(xarray.xr2c14.q)=0.1 v(xarray.xr2c15.qb)=0.1
+ v(xarray.xr3c0.qb)=0.1 v(xarray.xr3c1.q)=0.1 v(xarray.xr3c2.qb)=0.1 v(xarray.xr3c3.q)=0.1 v(xarray.xr3c4.qb)=0.1 v(xarray.xr3c5.q)=0.1 v(xarray.xr3c6.qb)=0.1 v(xarray.xr3c7.q)=0.1 v(xarray.xr3c8.qb)=0.1 v(xarray.xr3c9.q)=0.1 v(xarray.xr3c10.qb)=0.1 v(xarray.xr3c11.q)=0.1 v(xarray.xr3c12.qb)=0.1 v(xarray.xr3c13.q)=0.1 v(xarray.xr3c14.qb)=0.1 v(xarray.xr3c15.q)=0.1
+ v(xarray.xr4c0.q)=0.1 v(xarray.xr4c1.qb)=0.1 v(xarray.xr4c2.q)=0.1 v(xarray.xr4c3.qb)=0.1 v(xarray.xr4c4.q)=0.1 v(xarray.xr4c5.qb)=0.1 v(xarray.xr4c6.q)=0.1 v(xarray.xr4c7.qb)=0.1 v(xarray.xr4c8.q)=0.1 v(xarray.xr4c9.qb)=0.1 v(xarray.xr4c10.q)=0.1 v(xarray.xr4c11.qb)=0.1 v(xarray.xr4c12.q)=0.1 v(xarray.xr4c13.qb)=0.1 v(xarray.xr4c14.q)=0.1 v(xarray.xr4c15.qb)=0.1
+ v(xarray.xr5c0.qb)=0.1 v(xarray.xr5c1.q)=0.1 v(xarray.xr5c2.qb)=0.1 v(xarray.xr5c3.q)=0.1 v(xarray.xr5c4.qb)=0.1 v(xarray.xr5c5.q)=0.1 v(xarray.xr5c6.qb)=0.1 v(xarray.xr5c7.q)=0.1 v(xarray.xr5c8.qb)=0.1 v(xarray.xr5c9.q)=0.1 v(xarray.xr5c10.qb)=0.1 v(xarray.xr5c11.q)=0.1 v(xarray.xr5c12.qb)=0.1 v(xarray.xr5c13.q)=0.1 v(xarray.xr5c14.qb)=0.1 v(xarray.xr5c15.q)=0.1
+ v(xarray.xr6c0.q)=0.1 v(xarray.xr6c1.qb)=0.1 v(xarray.xr6c2.q)=0.1 v(xarray.xr6c3.qb)=0.1 v(xarray.xr6c4.q)=0.1 v(xarray.xr6c5.qb)=0.1 v(xarray.xr6c6.q)=0.1 v(xarray.xr6c7.qb)=0.1 v(xarray.xr6c8.q)=0.1 v(xarray.xr6c9.qb)=0.1 v(xarray.xr6c10.q)=0.1 v(xarray.xr6c11.qb)=0.1 v(xarray.xr6c12.q)=0.1 v(xarray.xr6c13.qb)=0.1 v(xarray.xr6c14.q)=0.1 v(xarray.xr6c15.qb)=0.1
+ v(xarray.xr7c0.qb)=0.1 v(xarray.xr7c1.q)=0.1 v(xarray.xr7c2.qb)=0.1 v(xarray.xr7c3.q)=0.1 v(xarray.xr7c4.qb)=0.1 v(xarray.xr7c5.q)=0.1 v(xarray.xr7c6.qb)=0.1 v(xarray.xr7c7.q)=0.1 v(xarray.xr7c8.qb)=0.1 v(xarray.xr7c9.q)=0.1 v(xarray.xr7c10.qb)=0.1 v(xarray.xr7c11.q)=0.1 v(xarray.xr7c12.qb)=0.1 v(xarray.xr7c13.q)=0.1 v(xarray.xr7c14.qb)=0.1 v(xarray.xr7c15.q)=0.1
+ v(xarray.xr8c0.q)=0.1 v(xarray.xr8c1.qb)=0.1 v(xarray.xr8c2.q)=0.1 v(xarray.xr8c3.qb)=0.1 v(xarray.xr8c4.q)=0.1 v(xarray.xr8c5.qb)=0.1 v(xarray.xr8c6.q)=0.1 v(xarray.xr8c7.qb)=0.1 v(xarray.xr8c8.q)=0.1 v(xarray.xr8c9.qb)=0.1 v(xarray.xr8c10.q)=0.1 v(xarray.xr8c11.qb)=0.1 v(xarray.xr8c12.q)=0.1 v(xarray.xr8c13.qb)=0.1 v(xarray.xr8c14.q)=0.1 v(xarray.xr8c15.qb)=0.1
+ v(xarray.xr9c0.qb)=0.1 v(xarray.xr9c1.q)=0.1 v(xarray.xr9c2.qb)=0.1 v(xarray.xr9c3.q)=0.1 v(xarray.xr9c4.qb)=0.1 v(xarray.xr9c5.q)=0.1 v(xarray.xr9c6.qb)=0.1 v(xarray.xr9c7.q)=0.1 v(xarray.xr9c8.qb)=0.1 v(xarray.xr9c9.q)=0.1 v(xarray.xr9c10.qb)=0.1 v(xarray.xr9c11.q)=0.1 v(xarray.xr9c12.qb)=0.1 v(xarray.xr9c13.q)=0.1 v(xarray.xr9c14.qb)=0.1 v(xarray.xr9c15.q)=0.1
+ v(xarray.xr10c0.q)=0.1 v(xarray.xr10c1.qb)=0.1 v(xarray.xr10c2.q)=0.1 v(xarray.xr10c3.qb)=0.1 v(xarray.xr10c4.q)=0.1 v(xarray.xr10c5.qb)=0.1 v(xarray.xr10c6.q)=0.1 v(xarray.xr10c7.qb)=0.1 v(xarray.xr10c8.q)=0.1 v(xarray.xr10c9.qb)=0.1 v(xarray.xr10c10.q)=0.1 v(xarray.xr10c11.qb)=0.1 v(xarray.xr10c12.q)=0.1 v(xarray.xr10c13.qb)=0.1 v(xarray.xr10c14.q)=0.1 v(xarray.xr10c15.qb)=0.1
+ v(xarray.xr11c0.qb)=0.1 v(xarray.xr11c1.q)=0.1 v(xarray.xr11c2.qb)=0.1 v(xarray.xr11c3.q)=0.1 v(xarray.xr11c4.qb)=0.1 v(xarray.xr11c5.q)=0.1 v(xarray.xr11c6.qb)=0.1 v(xarray.xr11c7.q)=0.1 v(xarray.xr11c8.qb)=0.1 v(xarray.xr11c9.q)=0.1 v(xarray.xr11c10.qb)=0.1 v(xarray.xr11c11.q)=0.1 v(xarray.xr11c12.qb)=0.1 v(xarray.xr11c13.q)=0.1 v(xarray.xr11c14.qb)=0.1 v(xarray.xr11c15.q)=0.1
+ v(xarray.xr12c0.q)=0.1 v(xarray.xr12c1.qb)=0.1 v(xarray.xr12c2.q)=0.1 v(xarray.xr12c3.qb)=0.1 v(xarray.xr12c4.q)=0.1 v(xarray.xr12c5.qb)=0.1 v(xarray.xr12c6.q)=0.1 v(xarray.xr12c7.qb)=0.1 v(xarray.xr12c8.q)=0.1 v(xarray.xr12c9.qb)=0.1 v(xarray.xr12c10.q)=0.1 v(xarray.xr12c11.qb)=0.1 v(xarray.xr12c12.q)=0.1 v(xarray.xr12c13.qb)=0.1 v(xarray.xr12c14.q)=0.1 v(xarray.xr12c15.qb)=0.1
+ v(xarray.xr13c0.qb)=0.1 v(xarray.xr13c1.q)=0.1 v(xarray.xr13c2.qb)=0.1 v(xarray.xr13c3.q)=0.1 v(xarray.xr13c4.qb)=0.1 v(xarray.xr13c5.q)=0.1 v(xarray.xr13c6.qb)=0.1 v(xarray.xr13c7.q)=0.1 v(xarray.xr13c8.qb)=0.1 v(xarray.xr13c9.q)=0.1 v(xarray.xr13c10.qb)=0.1 v(xarray.xr13c11.q)=0.1 v(xarray.xr13c12.qb)=0.1 v(xarray.xr13c13.q)=0.1 v(xarray.xr13c14.qb)=0.1 v(xarray.xr13c15.q)=0.1
+ v(xarray.xr14c0.q)=0.1 v(xarray.xr14c1.qb)=0.1 v(xarray.xr14c2.q)=0.1 v(xarray.xr14c3.qb)=0.1 v(xarray.xr14c4.q)=0.1 v(xarray.xr14c5.qb)=0.1 v(xarray.xr14c6.q)=0.1 v(xarray.xr14c7.qb)=0.1 v(xarray.xr14c8.q)=0.1 v(xarray.xr14c9.qb)=0.1 v(xarray.xr14c10.q)=0.1 v(xarray.xr14c11.qb)=0.1 v(xarray.xr14c12.q)=0.1 v(xarray.xr14c13.qb)=0.1 v(xarray.xr14c14.q)=0.1 v(xarray.xr14c15.qb)=0.1
+ v(xarray.xr15c0.qb)=0.1 v(xarray.xr15c1.q)=0.1 v(xarray.xr15c2.qb)=0.1 v(xarray.xr15c3.q)=0.1 v(xarray.xr15c4.qb)=0.1 v(xarray.xr15c5.q)=0.1 v(xarray.xr15c6.qb)=0.1 v(xarray.xr15c7.q)=0.1 v(xarray.xr15c8.qb)=0.1 v(xarray.xr15c9.q)=0.1 v(xarray.xr15c10.qb)=0.1 v(xarray.xr15c11.q)=0.1 v(xarray.xr15c12.qb)=0.1 v(xarray.xr15c13.q)=0.1 v(xarray.xr15c14.qb)=0.1 v(xarray.xr15c15.q)=0.1

.save v(strobe) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(clk) v(a0) v(vdd) i(vprobe)
.save v(xhold1.q) v(xhold1.qb) v(xhold0.q) v(xhold0.qb) v(hold)

.control
* HOLD SWEEP
dc vhold 1.2 0 -0.004
let flipone = v(xhold1.q) - v(xhold1.qb)
let flipzero = v(xhold0.qb) - v(xhold0.q)
let halfrail = 0.5*v(hold)
meas dc drvone when flipone=halfrail fall=1 > /dev/null
meas dc drvzero when flipzero=halfrail fall=1 > /dev/null
let drvone_mv = 1000*drvone
let drvzero_mv = 1000*drvzero
echo "drv1_mv = $&drvone_mv"
echo "drv0_mv = $&drvzero_mv"

* WRITE, HOLD, READ
tran 10n 41.1u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata read.txt v(strobe) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)

* rail current late in the hold
meas tran irail avg i(vprobe) from=25u to=29u > /dev/null
let irail_na = 1e9*irail
echo "irail_na = $&irail_na"

* read time, rising CLK to Q, over every bit of rows 1 and 2
meas tran supply avg v(vdd) from=40u to=41u > /dev/null
let midpoint = 0.5*supply
let slowest = 0
foreach bit 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  meas tran delay trig v(clk) val=$&midpoint rise=18 targ v(q$bit) val=$&midpoint td=33.75u cross=1 > /dev/null
  let slowest = max(slowest, delay)
  meas tran delay trig v(clk) val=$&midpoint rise=19 targ v(q$bit) val=$&midpoint td=34.25u cross=1 > /dev/null
  let slowest = max(slowest, delay)
end
let read_ns = 1e9*slowest
echo "read_ns = $&read_ns"

* rough error count, every strobe sample against the checkerboard
linearize v(strobe) v(vdd) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
let window = v(strobe) gt 0.5
let row = floor((time - 33.25e-6)/0.5e-6)
let parity = row - 2*floor(row/2)
let wrong = 0*window
foreach bit 14 12 10 8 6 4 2 0
  let wrong = wrong + window*((v(q$bit) gt 0.5*v(vdd)) ne parity)
end
foreach bit 15 13 11 9 7 5 3 1
  let wrong = wrong + window*((v(q$bit) gt 0.5*v(vdd)) eq parity)
end
let errors = floor(16*mean(wrong)/mean(window) + 0.5)
echo "errors = $&errors"
.endc

.end
