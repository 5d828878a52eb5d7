canary bank stepped trip at the calibration timing, TRIM 00
.include ../cells/drips_string.spice
.include ../cells/drips_regulator.spice
.include ../cells/drips_canary_bank.spice

* SUPPLIES
VDDS VDDI 0 {vdd}
RDD VDDI VDD 1
VREFS VREFI 0 {vref}
RREF VREFI VREF 100

* CODE SEQUENCE
* The search starts from CODE 10 after a 3 us settle, with CRST high from the start so the
* operating point holds every canary written. CODE moves one code at each falling edge
* at 3 us + k x 1 us in Gray code, CRST rises 250 ns before each move, and FAIL is read 750 ns
* after it. Past CODE 0 the regulator target comes from VEXT, so the staircase runs on below the
* floor while the string still gives VCTRL and NBIAS.
VC0 C0I 0 pwl(
+ 0u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 8u {vdd}
+ 8.001u 0 10u 0 10.001u {vdd} 12u {vdd} 12.001u 0)
VC1 C1I 0 pwl(
+ 0u {vdd} 3u {vdd} 3.001u 0 7u 0 7.001u {vdd} 11u {vdd}
+ 11.001u 0)
VC2 C2I 0 pwl(
+ 0u {vdd} 9u {vdd} 9.001u 0)
VC3 C3I 0 pwl(
+ 0u {vdd} 5u {vdd} 5.001u 0)
VC4 C4I 0 pwl(
+ 0u 0)
VCR CRI 0 pwl(
+ 0u {vdd} 3u {vdd} 3.001u 0 3.75u 0
+ 3.751u {vdd} 4u {vdd} 4.001u 0 4.75u 0 4.751u {vdd} 5u {vdd}
+ 5.001u 0 5.75u 0 5.751u {vdd} 6u {vdd} 6.001u 0 6.75u 0
+ 6.751u {vdd} 7u {vdd} 7.001u 0 7.75u 0 7.751u {vdd} 8u {vdd}
+ 8.001u 0 8.75u 0 8.751u {vdd} 9u {vdd} 9.001u 0 9.75u 0
+ 9.751u {vdd} 10u {vdd} 10.001u 0 10.75u 0 10.751u {vdd} 11u {vdd}
+ 11.001u 0 11.75u 0 11.751u {vdd} 12u {vdd} 12.001u 0 12.75u 0
+ 12.751u {vdd} 13u {vdd} 13.001u 0 13.75u 0 13.751u {vdd} 14u {vdd}
+ 14.001u 0 14.75u 0 14.751u {vdd} 15u {vdd} 15.001u 0 15.75u 0
+ 15.751u {vdd} 16u {vdd} 16.001u 0 16.75u 0 16.751u {vdd} 17u {vdd}
+ 17.001u 0 17.75u 0 17.751u {vdd} 18u {vdd} 18.001u 0 18.75u 0
+ 18.751u {vdd} 19u {vdd} 19.001u 0)
VST STI 0 {vdd}
VSW SWI 0 pwl(
+ 0u 0 13u 0 13.001u 1)
VSWB SWBI 0 pwl(
+ 0u 1 13u 1 13.001u 0)
* The external target moves with a 20 ns edge, about the string tree's own.
VEX VEXT 0 pwl(
+ 0u 0.3 13u 0.3 13.02u 0.28 14u 0.28 14.02u 0.26 15u 0.26
+ 15.02u 0.24 16u 0.24 16.02u 0.22 17u 0.22 17.02u 0.2 18u 0.2
+ 18.02u 0.18 19u 0.18 19.02u 0.16)
XB4 CODE4 C4I VDD 0 sg13g2_buf_1
XB3 CODE3 C3I VDD 0 sg13g2_buf_1
XB2 CODE2 C2I VDD 0 sg13g2_buf_1
XB1 CODE1 C1I VDD 0 sg13g2_buf_1
XB0 CODE0 C0I VDD 0 sg13g2_buf_1
XBS STBY STI VDD 0 sg13g2_buf_1

* STRING AND REGULATOR
XSTR VDD 0 VREF CODE4 CODE3 CODE2 CODE1 CODE0 VTS FBDIV VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS drips_string
S1 VTS VTGT SWBI 0 swt
S2 VEXT VTGT SWI 0 swt
.model swt sw vt=0.5 vh=0.1 ron=100 roff=1e12
XREG VDD 0 VTGT FBDIV VRAIL VRAIL NBIAS STBY STBY drips_regulator

* ARRAY STAND-IN AND WIRE LOADS
XML VRAIL 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XCL VRAIL 0 cparasitic c=2p
XWR VRAIL 0 cparasitic c=40f
XWN NBIAS 0 cparasitic c=20f
XWT VTGT 0 cparasitic c=6f
XWV3 VCTRL3 0 cparasitic c=10f
XWV2 VCTRL2 0 cparasitic c=10f
XWV1 VCTRL1 0 cparasitic c=10f
XWV0 VCTRL0 0 cparasitic c=10f

* BANK
* One bank on the string and rail, as in the macro, with set 0 selected, the set that the rows read.
.param trim1=0 trim0=0
VT1 TI1 0 {trim1*vdd}
VT0 TI0 0 {trim0*vdd}
XBT1 TRIM1 TI1 VDD 0 sg13g2_buf_1
XBT0 TRIM0 TI0 VDD 0 sg13g2_buf_1
XBC CRST CRI VDD 0 sg13g2_buf_1
XWC CRST 0 cparasitic c=10f
XK VDD VRAIL 0 CRST TRIM1 TRIM0 VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL drips_canary_bank
XWF FAIL 0 cparasitic c=10f
XBF FAILO FAIL VDD 0 sg13g2_buf_1

* START STATE
* The rail and every canary as CRST holds them at CODE 10. Without these the operating point at
* ss_cold failed for one TRIM value after gmin and source stepping.
.nodeset v(vrail)=0.5 v(vtgt)=0.5 v(vts)=0.5
+ v(xk.vvh0)=0.5 v(xk.qh0)=0.5 v(xk.qbh0)=0 v(xk.vvl0)=0.5 v(xk.qbl0)=0.5 v(xk.ql0)=0
+ v(xk.vvh1)=0.5 v(xk.qh1)=0.5 v(xk.qbh1)=0 v(xk.vvl1)=0.5 v(xk.qbl1)=0.5 v(xk.ql1)=0
+ v(xk.vvh2)=0.5 v(xk.qh2)=0.5 v(xk.qbh2)=0 v(xk.vvl2)=0.5 v(xk.qbl2)=0.5 v(xk.ql2)=0
+ v(xk.vvh3)=0.5 v(xk.qh3)=0.5 v(xk.qbh3)=0 v(xk.vvl3)=0.5 v(xk.qbl3)=0.5 v(xk.ql3)=0

.control
set wr_singlescale
set wr_vecnames
save v(vrail) v(vdd) v(fail) v(crst) v(code4) v(code3) v(code2) v(code1) v(code0) v(swi) v(vctrl0) v(xk.vvh0) v(xk.vvl0)
tran 1n 20u 0 5n
wrdata step_set0.txt v(vrail) v(vdd) v(fail) v(crst) v(code4) v(code3) v(code2) v(code1) v(code0) v(swi) v(vctrl0) v(xk.vvh0) v(xk.vvl0)
rusage all
.endc
.end
