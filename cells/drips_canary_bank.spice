.include drips_detector.spice
.include drips_bias_monitor.spice

.subckt drips_canary_cell VV VSS Q QB BL BLB WL RST
XPD1 Q QB VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1  ; core cell at 4x width, faster flip against the detector load
XPD2 QB Q VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1
XPU1 Q QB VV VV sg13_lv_pmos w=0.60u l=0.13u ng=1
XPU2 QB Q VV VV sg13_lv_pmos w=0.60u l=0.13u ng=1
XAX1 BL WL Q VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XAX2 BLB WL QB VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
* Reset ties Q to the virtual supply through an NMOS, which cannot raise Q above it,
* so the virtual supply is never lifted. A reset that pulled QB alone kicked Q below
* ground through the cell's gate overlaps, and the weak pull-up could not restore it.
XRS QB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRP VV RST Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, its channel charge kicks Q at release
.ends drips_canary_cell

* The '1' cell holds Q with its pull-up against an NMOS whose gate sits on the string tap, so the
* disturb follows the NMOS leakage and the trip lies near the tap plus the PMOS threshold.
.subckt drips_canary_one VV VVR VSS Q QB DN RST
XC VV VSS Q QB VSS VVR VSS RST drips_canary_cell  ; hold vector, BL low and BLB on the rail, word line low
XDN Q DN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1  ; half the pull-down, trip set by the tap
.ends drips_canary_one

* The '0' cell holds QB with its pull-down against a PMOS from the tap, the mirror image of the
* '1' cell. The PMOS has its gate on QB, so it conducts only from the tap into QB. With its gate
* low, a flipped QB drove microamps back into the string and lifted every tap, VTGT included.
* Its well sits on the virtual supply with the pull-ups.
.subckt drips_canary_zero VV VVR VSS Q QB DC RST
XC VV VSS Q QB VSS VVR VSS RST drips_canary_cell  ; same hold vector as the '1' cell
XDP QB QB DC VV sg13_lv_pmos w=3.2u l=0.13u ng=1  ; twice the pull-down, balances sf against fs
.ends drips_canary_zero

.subckt drips_canary_bank VDD VRAIL VSS CRST TRIM1 TRIM0 VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL

* TRIM DECODE
XT1P TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XT1N TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XT0P TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XT0N TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD0PA D0M TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD0PB EN0 TRIM0 D0M VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD0NA EN0 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD0NB EN0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XE0P ENB0 EN0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XE0N ENB0 EN0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD1PA D1M TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD1PB EN1 TB0 D1M VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD1NA EN1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD1NB EN1 TB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XE1P ENB1 EN1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XE1N ENB1 EN1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD2PA D2M TB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD2PB EN2 TRIM0 D2M VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD2NA EN2 TB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD2NB EN2 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XE2P ENB2 EN2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XE2N ENB2 EN2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD3PA D3M TB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD3PB EN3 TB0 D3M VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD3NA EN3 TB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD3NB EN3 TB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XE3P ENB3 EN3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XE3N ENB3 EN3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* SET 0
XW0P DN0 EN0 VCTRL0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW0N DN0 ENB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XZ0P DC0 EN0 VCTRL0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; '0' disturb source, off in unselected sets so only one set loads its tap
XZ0N DC0 ENB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XS0P SG0 EN0 NBIAS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0N SG0 ENB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHH0 VVH0 VSS VRAIL VRAIL sg13_lv_pmos w=1.2u l=0.5u ng=1  ; header, gate low so the tap sets only the disturb
XKH0 KDH0 VSS VVH0 VVH0 sg13_lv_pmos w=0.3u l=0.5u ng=1  ; sink of the header's type and length
XLH0 KDH0 SG0 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1  ; long and weak, at most 0.15 of a reference unit at any code (R36)
XCH0 VVH0 VRAIL VSS QH0 QBH0 DN0 CRST drips_canary_one
XFH0 VDD VSS QH0 QBH0 EN0 NBIAS FH0 drips_detector
XWH0 VVH0 VSS cparasitic c=2f
XVH0 VVH0 VSS cap_cmim w=1.8u l=1.8u  ; absorbs part of a rewrite's charge
XHL0 VVL0 VSS VRAIL VRAIL sg13_lv_pmos w=1.2u l=0.5u ng=1  ; header
XKL0 KDL0 VSS VVL0 VVL0 sg13_lv_pmos w=0.3u l=0.5u ng=1
XLL0 KDL0 SG0 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1  ; same sink as the '1' cell
XCL0 VVL0 VRAIL VSS QBL0 QL0 DC0 CRST drips_canary_zero  ; Q and QB named as stored
XFL0 VDD VSS QBL0 QL0 EN0 NBIAS FL0 drips_detector
XWL0 VVL0 VSS cparasitic c=2f
XVL0 VVL0 VSS cap_cmim w=1.8u l=1.8u

* SET 1
XW1P DN1 EN1 VCTRL1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW1N DN1 ENB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XZ1P DC1 EN1 VCTRL1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XZ1N DC1 ENB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XS1P SG1 EN1 NBIAS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS1N SG1 ENB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHH1 VVH1 VSS VRAIL VRAIL sg13_lv_pmos w=1.2u l=0.5u ng=1  ; header, gate low so the tap sets only the disturb
XKH1 KDH1 VSS VVH1 VVH1 sg13_lv_pmos w=0.3u l=0.5u ng=1  ; sink of the header's type and length
XLH1 KDH1 SG1 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1  ; long and weak, at most 0.15 of a reference unit at any code (R36)
XCH1 VVH1 VRAIL VSS QH1 QBH1 DN1 CRST drips_canary_one
XFH1 VDD VSS QH1 QBH1 EN1 NBIAS FH1 drips_detector
XWH1 VVH1 VSS cparasitic c=2f
XVH1 VVH1 VSS cap_cmim w=1.8u l=1.8u  ; absorbs part of a rewrite's charge
XHL1 VVL1 VSS VRAIL VRAIL sg13_lv_pmos w=1.2u l=0.5u ng=1  ; header
XKL1 KDL1 VSS VVL1 VVL1 sg13_lv_pmos w=0.3u l=0.5u ng=1
XLL1 KDL1 SG1 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1  ; same sink as the '1' cell
XCL1 VVL1 VRAIL VSS QBL1 QL1 DC1 CRST drips_canary_zero  ; Q and QB named as stored
XFL1 VDD VSS QBL1 QL1 EN1 NBIAS FL1 drips_detector
XWL1 VVL1 VSS cparasitic c=2f
XVL1 VVL1 VSS cap_cmim w=1.8u l=1.8u

* SET 2
XW2P DN2 EN2 VCTRL2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW2N DN2 ENB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XZ2P DC2 EN2 VCTRL2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XZ2N DC2 ENB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XS2P SG2 EN2 NBIAS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS2N SG2 ENB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHH2 VVH2 VSS VRAIL VRAIL sg13_lv_pmos w=1.2u l=0.5u ng=1  ; header, gate low so the tap sets only the disturb
XKH2 KDH2 VSS VVH2 VVH2 sg13_lv_pmos w=0.3u l=0.5u ng=1  ; sink of the header's type and length
XLH2 KDH2 SG2 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1  ; long and weak, at most 0.15 of a reference unit at any code (R36)
XCH2 VVH2 VRAIL VSS QH2 QBH2 DN2 CRST drips_canary_one
XFH2 VDD VSS QH2 QBH2 EN2 NBIAS FH2 drips_detector
XWH2 VVH2 VSS cparasitic c=2f
XVH2 VVH2 VSS cap_cmim w=1.8u l=1.8u  ; absorbs part of a rewrite's charge
XHL2 VVL2 VSS VRAIL VRAIL sg13_lv_pmos w=1.2u l=0.5u ng=1  ; header
XKL2 KDL2 VSS VVL2 VVL2 sg13_lv_pmos w=0.3u l=0.5u ng=1
XLL2 KDL2 SG2 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1  ; same sink as the '1' cell
XCL2 VVL2 VRAIL VSS QBL2 QL2 DC2 CRST drips_canary_zero  ; Q and QB named as stored
XFL2 VDD VSS QBL2 QL2 EN2 NBIAS FL2 drips_detector
XWL2 VVL2 VSS cparasitic c=2f
XVL2 VVL2 VSS cap_cmim w=1.8u l=1.8u

* SET 3
XW3P DN3 EN3 VCTRL3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW3N DN3 ENB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XZ3P DC3 EN3 VCTRL3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XZ3N DC3 ENB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XS3P SG3 EN3 NBIAS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS3N SG3 ENB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHH3 VVH3 VSS VRAIL VRAIL sg13_lv_pmos w=1.2u l=0.5u ng=1  ; header, gate low so the tap sets only the disturb
XKH3 KDH3 VSS VVH3 VVH3 sg13_lv_pmos w=0.3u l=0.5u ng=1  ; sink of the header's type and length
XLH3 KDH3 SG3 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1  ; long and weak, at most 0.15 of a reference unit at any code (R36)
XCH3 VVH3 VRAIL VSS QH3 QBH3 DN3 CRST drips_canary_one
XFH3 VDD VSS QH3 QBH3 EN3 NBIAS FH3 drips_detector
XWH3 VVH3 VSS cparasitic c=2f
XVH3 VVH3 VSS cap_cmim w=1.8u l=1.8u  ; absorbs part of a rewrite's charge
XHL3 VVL3 VSS VRAIL VRAIL sg13_lv_pmos w=1.2u l=0.5u ng=1  ; header
XKL3 KDL3 VSS VVL3 VVL3 sg13_lv_pmos w=0.3u l=0.5u ng=1
XLL3 KDL3 SG3 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1  ; same sink as the '1' cell
XCL3 VVL3 VRAIL VSS QBL3 QL3 DC3 CRST drips_canary_zero  ; Q and QB named as stored
XFL3 VDD VSS QBL3 QL3 EN3 NBIAS FL3 drips_detector
XWL3 VVL3 VSS cparasitic c=2f
XVL3 VVL3 VSS cap_cmim w=1.8u l=1.8u

* BIAS MONITOR
XMON VDD VSS NBIAS MON drips_bias_monitor

* FAIL OR
XO0P1 O0A FH0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XO0P2 O0B FL0 O0A VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XO0P3 N0 FH1 O0B VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XO0N0 N0 FH0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XO0N1 N0 FL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XO0N2 N0 FH1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XO1P1 O1A FL1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XO1P2 O1B FH2 O1A VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XO1P3 N1 FL2 O1B VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XO1N0 N1 FL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XO1N1 N1 FH2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XO1N2 N1 FL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XO2P1 O2A FH3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XO2P2 O2B FL3 O2A VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XO2P3 N2 MON O2B VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XO2N0 N2 FH3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XO2N1 N2 FL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XO2N2 N2 MON VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XAP0 FAIL N0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XAP1 FAIL N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XAP2 FAIL N2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XAN0 FAIL N0 A1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XAN1 A1 N1 A2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XAN2 A2 N2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
.ends drips_canary_bank
