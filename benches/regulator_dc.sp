DRIPS regulator DC accuracy over all 32 codes
.include ../cells/drips_string.spice
.include ../cells/drips_regulator.spice

* CODE SEQUENCE
* The code counts up from 0 to 31, one code every 1.5 us, and each code is read at the end of its
* dwell. A DC sweep needs gmin stepping at every code step, and source stepping at ss_cold,
* so the transient is both cheaper and steadier.
.param dwell=1.5u
.param edge=1n

* SUPPLIES
VDDS VDDX 0 {vdd}
RDD VDDX VDD 1
VREFS VREFX 0 {vref}
RREF VREFX VREF 100

* CODE AND STBY THROUGH KIT BUFFERS
* Gray code, as the FSM drives it: bit i is high from code 2^i for 2^(i+1) codes in every 2^(i+2)
VC0 C0IN 0 pulse(0 {vdd} {dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
VC1 C1IN 0 pulse(0 {vdd} {2*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
VC2 C2IN 0 pulse(0 {vdd} {4*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})
VC3 C3IN 0 pulse(0 {vdd} {8*dwell} {edge} {edge} {16*dwell-edge} {32*dwell})
VC4 C4IN 0 pulse(0 {vdd} {16*dwell} {edge} {edge} {32*dwell-edge} {64*dwell})
VST STIN 0 {vdd}
XB4 CODE4 C4IN VDD 0 sg13g2_buf_1
XB3 CODE3 C3IN VDD 0 sg13g2_buf_1
XB2 CODE2 C2IN VDD 0 sg13g2_buf_1
XB1 CODE1 C1IN VDD 0 sg13g2_buf_1
XB0 CODE0 C0IN VDD 0 sg13g2_buf_1
XBS STBY STIN VDD 0 sg13g2_buf_1

* DUT
XSTR VDD 0 VREF CODE4 CODE3 CODE2 CODE1 CODE0 VTGT FBDIV VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS drips_string
XREG VDD 0 VTGT FBDIV VRAIL VRAIL NBIAS STBY STBY drips_regulator

* ARRAY LEAKAGE STAND-IN
XML VRAIL 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XCL VRAIL 0 cparasitic c=2p

.control
save vrail xreg.vmir xreg.vout xreg.vtail
tran 10n 48u
linearize vrail xreg.vmir xreg.vout xreg.vtail
let vds1 = v(xreg.vmir) - v(xreg.vtail)
let vds2 = v(xreg.vout) - v(xreg.vtail)

* READ EACH CODE AT THE END OF ITS DWELL
let worst = 0
let worstcode = -1
let minvds = 10
let c = 0
while c < 32
  let k = floor(((c + 1)*1.5e-6 - 20e-9)/10e-9 + 0.5)
  let err = v(vrail)[k] - (0.30 + 0.02*c)
  if abs(err) > abs(worst)
    let worst = err
    let worstcode = c
  end
  if vds1[k] < minvds
    let minvds = vds1[k]
  end
  if vds2[k] < minvds
    let minvds = vds2[k]
  end
  let c = c + 1
end
let worst_mv = 1000*abs(worst)
let minvds_mv = 1000*minvds
echo "worst_error_mv = $&worst_mv"
echo "worst_code = $&worstcode"
echo "min_pair_vds_mv = $&minvds_mv"
.endc
.end
