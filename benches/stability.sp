DRIPS regulator loop gain by Tian's two-probe method, with the array in the written checkerboard as the load
.include ../cells/drips_string.spice
.include ../cells/drips_regulator.spice
.include ../cells/drips_array.spice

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
VLO LOIN 0 0
XB4 CODE4 C4IN VDD 0 sg13g2_buf_1
XB3 CODE3 C3IN VDD 0 sg13g2_buf_1
XB2 CODE2 C2IN VDD 0 sg13g2_buf_1
XB1 CODE1 C1IN VDD 0 sg13g2_buf_1
XB0 CODE0 C0IN VDD 0 sg13g2_buf_1
XBS STBY STIN VDD 0 sg13g2_buf_1
XBL LO LOIN VDD 0 sg13g2_buf_1

* STRING, REGULATOR AND ARRAY
* STBY also stands for ISOLATE and the array's standby gating, as in standby once the rail has settled.
XSTR VDD 0 VREF CODE4 CODE3 CODE2 CODE1 CODE0 VTGT FBDIV VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS drips_string
XREG VDD 0 VTGT FBDIV VRAIL VSENSE NBIAS STBY STBY drips_regulator
XARRAY VDD VRAIL 0 LO LO LO STBY LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 drips_array
XWRAIL VRAIL 0 cparasitic c=40f  ; rail wire, as in drips_core

* LOOP PROBES
* Voltage probe from the rail (driven side) to the sense input, current probe into the rail
VPROBE VRAIL VSENSE dc 0 ac 0
IPROBE 0 VRAIL dc 0 ac 0

* WRITTEN CHECKERBOARD
* Symmetric cells without mismatch stay at their metastable point in the operating point, and direct Newton ends in
* NaN in the array's logic, so every cell is held in its written state by a pull that is off at the written levels
* (benches/stability_hold.inc). The control block checks the split of every cell.
.include stability_hold.inc

.control

* CELLS IN THE OPERATING POINT
op
print v(vrail) v(xarray.xr0c0.q) v(xarray.xr0c0.qb) v(xarray.xr7c8.q) v(xarray.xr7c8.qb) v(xarray.xr15c15.q) v(xarray.xr15c15.qb)
let split = 1
let row = 0
while row < 16
  let col = 0
  while col < 16
    let sign = 2*(row + col - 2*floor((row + col)/2)) - 1
    let cell = sign*(v(xarray.xr{$&row}c{$&col}.q) - v(xarray.xr{$&row}c{$&col}.qb))/v(vrail)
    if cell < split
      let split = cell
    end
    let col = col + 1
  end
  let row = row + 1
end

* LOOP GAIN
save vrail i(vprobe) xarray.xr0c1.q xarray.xr0c1.qb xarray.xr7c8.q xarray.xr7c8.qb xarray.xr15c0.q xarray.xr15c0.qb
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

* CELLS IN THE AC OPERATING POINTS
* A written cell's high node follows the rail and its low node stays at VSS; a metastable cell's nodes move alike.
let acsplit = 1
foreach analysis ac1 ac2
  foreach instance xr0c1 xr7c8 xr15c0
    let swing = mag({$analysis}.xarray.{$instance}.q[0]) - mag({$analysis}.xarray.{$instance}.qb[0])
    let swing = swing/mag({$analysis}.vrail[0])
    if swing < acsplit
      let acsplit = swing
    end
  end
end
let split = op1.split
echo "cell_split = $&split"
echo "cell_split_ac = $&acsplit"
if split < 0.8 or acsplit < 0.8
  echo "Cells are not at their written levels in the operating point, so the loop gain is not measured."
  echo "phase_margin_deg = 0"
  rusage all
  quit
end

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
rusage all
.endc
.end
