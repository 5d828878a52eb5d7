DRIPS regulator loop gain by Tian's two-probe method, with the array in the written checkerboard and the canary bank as the load
.include ../cells/drips_string.spice
.include ../cells/drips_regulator.spice
.include ../cells/drips_array.spice
.include ../cells/drips_canary_bank.spice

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

* CANARY BANK
* The control block sets every TRIM value in turn on these sources.
VT1 TI1 0 0
VT0 TI0 0 0
XBT1 TRIM1 TI1 VDD 0 sg13g2_buf_1
XBT0 TRIM0 TI0 VDD 0 sg13g2_buf_1
XBC CRST LOIN VDD 0 sg13g2_buf_1
XBANK VDD VRAIL 0 CRST TRIM1 TRIM0 VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL drips_canary_bank
XBF FAILO FAIL VDD 0 sg13g2_buf_1
XWFAIL FAIL 0 cparasitic c=10f
XWNBIAS NBIAS 0 cparasitic c=20f
XWCRST CRST 0 cparasitic c=10f
XWV3 VCTRL3 0 cparasitic c=10f
XWV2 VCTRL2 0 cparasitic c=10f
XWV1 VCTRL1 0 cparasitic c=10f
XWV0 VCTRL0 0 cparasitic c=10f

* LOOP PROBES
* Voltage probe from the rail (driven side) to the sense input, current probe into the rail
VPROBE VRAIL VSENSE dc 0 ac 0
IPROBE 0 VRAIL dc 0 ac 0

* WRITTEN STATE
* Symmetric cells without mismatch stay at their metastable point in the operating point, and direct Newton ends in
* NaN in the array's logic, so every core cell is held in its written state by a pull that is off at the written
* levels, and every canary by a keeper on its low node (benches/stability_hold.inc). The control block checks the
* split of every core cell.
.include stability_hold.inc

.options keepopinfo
.control

* Each ac analysis solves its own operating point from the start, so the cells' split is read from the operating point
* that keepopinfo keeps with the first ac of each TRIM value (plot opN beside acN), not from an op of its own. Loop
* state is kept in shell variables, because a vector belongs to the plot that was current when it was made.
* The TRIM sources are altered rather than reset, because a reset also clears the iteration count of rusage.
let supply = @vdds[dc]
set supply = "$&supply"
set worstpm = 1000
set worstfc = 0
set worstsplit = 1
set worstacsplit = 1
set worstcanary = 1
foreach index 0 1 2 3

  * TRIM VALUE
  let high = $supply*floor($index/2)
  let low = $supply*($index - 2*floor($index/2))
  alter vt1 dc = $&high
  alter vt0 dc = $&low

  * LOOP GAIN
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 10k 1g
  let number = 2*$index + 1
  set first = "ac$&number"
  set oponly = "op$&number"
  let vx1 = v(vrail)
  let ix1 = i(vprobe)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 10k 1g
  set second = $curplot
  let vx2 = v(vrail)
  let ix2 = i(vprobe)

  * CELLS IN THE OPERATING POINT
  setplot $oponly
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
  if split < $worstsplit
    set worstsplit = "$&split"
  end

  * SELECTED CANARIES
  * Below its own trip a canary cannot hold its data, and its keeper then holds a partial split that draws the most
  * disturb current from the rail. The split is printed and does not void the loop gain.
  let canary = (v(xbank.qh$index) - v(xbank.qbh$index))/v(vrail)
  let zero = (v(xbank.qbl$index) - v(xbank.ql$index))/v(vrail)
  if zero < canary
    let canary = zero
  end
  echo "canary_split_trim$index = $&canary"
  if canary < $worstcanary
    set worstcanary = "$&canary"
  end

  * CELLS IN THE AC OPERATING POINTS
  * A written cell's high node follows the rail and its low node stays at VSS; a metastable cell's nodes move alike.
  foreach analysis $first $second
    setplot $analysis
    foreach instance xr0c1 xr7c8 xr15c0
      let swing = (mag(xarray.{$instance}.q[0]) - mag(xarray.{$instance}.qb[0]))/mag(vrail[0])
      if swing < $worstacsplit
        set worstacsplit = "$&swing"
      end
    end
  end

  * PHASE MARGIN
  let loop = -1/(1 - 1/(2*({$first}.ix1*vx2 - {$first}.vx1*ix2) + {$first}.vx1 + ix2))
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
  echo "phase_margin_deg_trim$index = $&pm"
  echo "crossover_mhz_trim$index = $&fc_mhz"
  if fc = 0
    set worstfc = -1
  end
  if pm < $worstpm
    set worstpm = "$&pm"
    if $worstfc >= 0
      set worstfc = "$&fc_mhz"
    end
  end
end

* WORST OVER TRIM
* A cell off its written level or a loop gain with no unity crossing leaves phase_margin_deg unprinted, so the rows fail.
echo "cell_split = $worstsplit"
echo "cell_split_ac = $worstacsplit"
echo "canary_split = $worstcanary"
if $worstsplit < 0.8 or $worstacsplit < 0.8
  echo "Cells are not at their written levels in the operating point, so the loop gain is not measured."
else
  if $worstfc < 0
    echo "The loop gain has no unity-gain crossing, so the phase margin is not measured."
  else
    echo "phase_margin_deg = $worstpm"
    echo "crossover_mhz = $worstfc"
  end
end
rusage all
.endc
.end
