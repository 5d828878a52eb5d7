canary failure detector, DC sweep and canary-driven transient
.include ../cells/drips_canary_bank.spice

* SUPPLIES
VDDS VDDI 0 {vdd}
RDD VDDI VDD 1
VDHS VDHI 0 {vdd}
RDH VDHI VDDH 1
VREFS VREFI 0 {vref}
RREF VREFI VREF 100

* NBIAS BRANCH
XRB1 VREF NB1 0 rhigh w=0.5u l=115u b=0
XRB2 NB1 NB2 0 rhigh w=0.5u l=115u b=0
XRB3 NB2 NB3 0 rhigh w=0.5u l=115u b=0
XRB4 NB3 NBIAS 0 rhigh w=0.5u l=115u b=0
XMB NBIAS NBIAS 0 0 sg13_lv_nmos w=2u l=2u ng=1

* NBIAS BRANCH WITHOUT REFERENCE
* The same branch with its reference pin at 0 V, as the bank sees it with VREF missing
VREFXS VREFXI 0 0
RREFX VREFXI VREFX 100
XRX1 VREFX NX1 0 rhigh w=0.5u l=115u b=0
XRX2 NX1 NX2 0 rhigh w=0.5u l=115u b=0
XRX3 NX2 NX3 0 rhigh w=0.5u l=115u b=0
XRX4 NX3 NBIASX 0 rhigh w=0.5u l=115u b=0
XMX NBIASX NBIASX 0 0 sg13_lv_nmos w=2u l=2u ng=1

* DIGITAL INPUTS
VCR CRI 0 pwl(0 0 300n 0 302n {vdd} 500n {vdd} 502n 0)
XBC CRST CRI VDD 0 sg13g2_buf_1
VEN ENI 0 {vdd}
XBE EN ENI VDD 0 sg13g2_buf_1

* CANARIES
* Both cells hold at 0.30 V. The second is wired so that its reset leaves the
* detector reading a flipped canary.
VVS VVI 0 0.3
RVV VVI VV 10k
VRS RAILI 0 0.4
RRS RAILI VRAIL 1k
XCH VV 0 QH QBH 0 VRAIL 0 CRST drips_canary_cell
XCF VV 0 QBF QF 0 VRAIL 0 CRST drips_canary_cell

* DETECTORS
XDH VDDH 0 QH QBH EN NBIAS FH drips_detector
XDF VDD 0 QF QBF EN NBIAS FF drips_detector
XDO VDD 0 QF QBF 0 NBIAS FO drips_detector
XLH LH FH VDD 0 sg13g2_buf_1
XLF LF FF VDD 0 sg13g2_buf_1
XLO LO FO VDD 0 sg13g2_buf_1

* DETECTORS WITHOUT BIAS
* Both read the healthy canary, which an unbiased pair can still report as healthy.
XDU VDD 0 QH QBH EN NBIASX FU drips_detector
XDV VDD 0 QH QBH 0 NBIASX FV drips_detector
XLU LU FU VDD 0 sg13g2_buf_1
XLV LV FV VDD 0 sg13g2_buf_1

* BIAS MONITORS
VDMS VDMI 0 {vdd}
RDM VDMI VDDM 1
XMONB VDDM 0 NBIAS MONB drips_bias_monitor
XMONU VDD 0 NBIASX MONU drips_bias_monitor
XLMB LMB MONB VDD 0 sg13g2_buf_1
XLMU LMU MONU VDD 0 sg13g2_buf_1

* DC SWEEP DETECTOR
VQS QSI 0 0.3
RQS QSI QS 10k
VQBS QBSI 0 0
RQBS QBSI QBS 10k
XDS VDD 0 QS QBS EN NBIAS FS drips_detector
XLS LS FS VDD 0 sg13g2_buf_1

.ic v(qf)=0.3 v(qbf)=0 v(qh)=0 v(qbh)=0.3

.control
save v(fs) v(vdd) v(fh) v(ff) v(fo) v(qf) v(qbf) i(vdhs) v(fu) v(fv) v(monb) v(monu) i(vdms)
let dt = 1n

* OFFSET
dc VQBS 0 0.45 2m
let half = 0.5*v(vdd)[0]
let n = length(v(fs))
let i = 0
while v(fs)[i] < half and i < n - 1
  let i = i + 1
end
let frac = (half - v(fs)[i - 1])/(v(fs)[i] - v(fs)[i - 1])
let qbx = 2m*(i - 1 + frac)
let offset = 1000*(0.3 - qbx)
set offset = "$&offset"

* TRANSIENT
tran $&dt 1u
linearize v(fh) v(ff) v(fo) v(qf) v(qbf) v(vdd) i(vdhs) v(fu) v(fv) v(monb) v(monu) i(vdms)
let ie = floor(995n/dt)
let ib = floor(800n/dt)
let low = v(fh)[ie]
let high = v(ff)[ie]
let off = v(fo)[ie]
let idd = -1e9*mean(i(vdhs)[ib,ie])
let nobias = v(fu)[ie]
let nobias_off = v(fv)[ie]
let mon_bias = v(monb)[ie]
let mon_nobias = v(monu)[ie]
let mon_idd = -1e9*mean(i(vdms)[ib,ie])
let half = 0.5*v(vdd)[ie]
let n = length(v(ff))
let i = floor(300n/dt)
while v(qf)[i] > v(qbf)[i] and i < n - 1
  let i = i + 1
end
let tx = i
while v(ff)[i] < half and i < n - 1
  let i = i + 1
end
let resolve = (i - tx)*dt*1e9

echo "offset_mv = $offset"
echo "fail_low_v = $&low"
echo "fail_high_v = $&high"
echo "fail_off_v = $&off"
echo "resolve_ns = $&resolve"
echo "idd_na = $&idd"
echo "fail_nobias_v = $&nobias"
echo "fail_nobias_off_v = $&nobias_off"
echo "mon_bias_v = $&mon_bias"
echo "mon_nobias_v = $&mon_nobias"
echo "mon_idd_na = $&mon_idd"
.endc
.end
