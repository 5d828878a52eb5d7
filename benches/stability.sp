DRIPS regulator loop gain by Tian's two-probe method
.include ../cells/drips_string.spice
.include ../cells/drips_regulator.spice

.param bin4={floor(code/16)}
.param bin3={floor(code/8)-2*floor(code/16)}
.param bin2={floor(code/4)-2*floor(code/8)}
.param bin1={floor(code/2)-2*floor(code/4)}
.param bin0={code-2*floor(code/2)}

* GRAY CODE, AS THE FSM DRIVES IT
.param bit4={bin4}
.param bit3={abs(bin4-bin3)}
.param bit2={abs(bin3-bin2)}
.param bit1={abs(bin2-bin1)}
.param bit0={abs(bin1-bin0)}

* SUPPLIES
VDDS VDDX 0 {vdd}
RDD VDDX VDD 1
VREFS VREFX 0 {vref}
RREF VREFX VREF 100

* CONTROL THROUGH KIT BUFFERS
VC4 C4IN 0 {bit4*vdd}
VC3 C3IN 0 {bit3*vdd}
VC2 C2IN 0 {bit2*vdd}
VC1 C1IN 0 {bit1*vdd}
VC0 C0IN 0 {bit0*vdd}
VST STIN 0 {vdd}
XB4 CODE4 C4IN VDD 0 sg13g2_buf_1
XB3 CODE3 C3IN VDD 0 sg13g2_buf_1
XB2 CODE2 C2IN VDD 0 sg13g2_buf_1
XB1 CODE1 C1IN VDD 0 sg13g2_buf_1
XB0 CODE0 C0IN VDD 0 sg13g2_buf_1
XBS STBY STIN VDD 0 sg13g2_buf_1

* STRING AND REGULATOR
XSTR VDD 0 VREF CODE4 CODE3 CODE2 CODE1 CODE0 VTGT FBDIV VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS drips_string
XREG VDD 0 VTGT FBDIV VRAIL VSENSE NBIAS STBY STBY drips_regulator

* LOOP PROBES
* Voltage probe from the rail (driven side) to the sense input, current probe into the rail
VPROBE VRAIL VSENSE dc 0 ac 0
IPROBE 0 VRAIL dc 0 ac 0

* ARRAY STAND-IN
* A leakage device and the bit-line capacitance stand in for the array. The array's own cells sit at
* their metastable point in an AC operating point and would load the rail with about 130 uA.
XLEAK VRAIL 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1  ; array leakage
XCARR VRAIL 0 cparasitic c=2p  ; bit lines and cells

.control
save vrail i(vprobe)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 10k 1g
let vx1 = v(vrail)
let ix1 = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10k 1g
let vx2 = v(vrail)
let ix2 = i(vprobe)
let loop = -1/(1 - 1/(2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
* First unity-gain crossing, interpolated on a log frequency axis
let freq = real(frequency)
let fc = 0
let pm = 0
let k = 1
while k < length(loopdb)
  if fc = 0
    if loopdb[k] < 0
      if loopdb[k-1] >= 0
        let frac = loopdb[k-1]/(loopdb[k-1] - loopdb[k])
        let fc = exp(ln(freq[k-1]) + frac*(ln(freq[k]) - ln(freq[k-1])))
        let pm = 180 + loopph[k-1] + frac*(loopph[k] - loopph[k-1])
      end
    end
  end
  let k = k + 1
end
let fc_mhz = fc/1e6
echo "phase_margin_deg = $&pm"
echo "crossover_mhz = $&fc_mhz"
.endc
.end
