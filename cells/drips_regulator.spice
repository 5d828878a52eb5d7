.include drips_bias_monitor.spice

.subckt drips_regulator VDD VSS VTGT FBDIV VRAIL VSENSE NBIAS STBY ISOLATE

* CONTROL COMPLEMENTS
XMSN STBYB STBY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum inverter
XMSP STBYB STBY VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMFN FBDIVB FBDIV VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFP FBDIVB FBDIV VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* FEEDBACK DIVIDER
* The bottom switch opens the divider below CODE 16, so it draws current only on the upper codes.
XRT1 VSENSE DT1 VSS rhigh w=0.5u l=100u b=0  ; 0.97 Mohm a side, 0.47 uA at 0.92 V
XRT2 DT1 DT2 VSS rhigh w=0.5u l=100u b=0
XRT3 DT2 VHALF VSS rhigh w=0.5u l=100u b=0
XRD1 VHALF DB1 VSS rhigh w=0.5u l=100u b=0
XRD2 DB1 DB2 VSS rhigh w=0.5u l=100u b=0
XRD3 DB2 DBOT VSS rhigh w=0.5u l=100u b=0
XMDIV DBOT FBDIV VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  ; wide, its drop adds to the bottom leg
XCDIV VSENSE VHALF cap_cmim w=8u l=8u  ; cancels the divider pole on the pair's gate

* FEEDBACK SELECT
XMSDN VSENSE FBDIVB VFB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; carries no DC current
XMSDP VSENSE FBDIV VFB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSHN VHALF FBDIV VFB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSHP VHALF FBDIVB VFB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* OTA
XM1 VMIR VFB VTAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2  ; wide for weak inversion, leaves the tail some headroom at 0.30 V
XM2 VOUT VTGT VTAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2
XM3 VMIR VMIR VDD VDD sg13_lv_pmos w=2u l=1u ng=1  ; long L for output resistance
XM4 VOUT VMIR VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM5A VTAIL NTAIL VSS VSS sg13_lv_nmos w=2u l=2u ng=1  ; two reference units, 1.0 uA
XM5B VTAIL NTAIL VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* TAIL ENABLE
* The tail gate is switched, not its source, because the tail has under 100 mV of headroom at CODE 0.
XMTN NBIAS STBY NTAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTP NBIAS STBYB NTAIL VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMTOFF NTAIL STBYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ACTIVE MODE ISOLATION
* In active mode the OTA output is cut from the pass gate and the mirror is pulled up. Otherwise
* the unbiased pair and the mirror carry tens of microamps from VDD into the pass-gate pull-down.
XMMU VMIR STBY VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMGN VOUT STBY VGATE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMGP VOUT STBYB VGATE VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* PASS DEVICE
XMP VRAIL VGATE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  ; small gate for a fast OTA output pole
XMPD VGATE STBYB VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1  ; pass fully on in active mode, weak so the rail climbs under 0.2 V/ns

* MISSING BIAS
* Without NBIAS the OTA's output floats up and turns the pass device off while the FSM still waits for its first
* sample, and at ff_hot leakage then drained the rail by 160 mV, so a bias monitor holds the pass device fully on.
XMON VDD VSS NBIAS NOBIAS drips_bias_monitor
XMPB VGATE NOBIAS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; overpowers the unbiased OTA output

* ACTIVE-MODE RAIL SWITCH
* The small pass device and the rail capacitor behind its zero resistor cannot supply the bitline precharge, so
* in active mode a wide switch ties VRAIL to VDD. It is off in standby, where its leakage adds to the pass current.
* ISOLATE falls a clock cycle after STBY, once the pass device has lifted the rail, because closing the switch on a
* standby rail draws about 10 mA from VDD in under a nanosecond.
XMA VRAIL ISOLATE VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8  ; rail within 70 mV of VDD during access

* BLEED AND RAIL CAPACITORS
* Behind its zero resistor the main capacitor cannot act within a 1 ns supply edge, which VDD couples onto the
* rail through the rail switch, the pass device and the array, so a fifth of the area sits directly on the rail.
XMBL VRAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1  ; one reference unit, 0.5 uA
XCR VRAIL VCZ cap_cmim w=51.6u l=51.6u  ; 4 pF
XRZ VCZ VSS VSS rhigh w=0.5u l=1.5u b=0  ; 5 kohm, zero near 8 MHz for phase margin
XCD VRAIL VSS cap_cmim w=25.8u l=25.8u  ; 1 pF with no series resistor, for the supply-edge spikes
.ends drips_regulator
