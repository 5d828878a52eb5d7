.include drips_detector.spice
.include drips_bias_monitor.spice

.subckt drips_canary_cell VV VSS Q QB BL BLB WL RST
XPD1 Q QB VSS VSS sg13_lv_nmos w=0.80u l=0.26u ng=1  ; core sizes doubled
XPD2 QB Q VSS VSS sg13_lv_nmos w=0.80u l=0.26u ng=1
XPU1 Q QB VV VV sg13_lv_pmos w=0.30u l=0.26u ng=1
XPU2 QB Q VV VV sg13_lv_pmos w=0.30u l=0.26u ng=1
XAX1 BL WL Q VSS sg13_lv_nmos w=0.40u l=0.26u ng=1
XAX2 BLB WL QB VSS sg13_lv_nmos w=0.40u l=0.26u ng=1
* Reset ties Q to the virtual supply through an NMOS, which cannot raise Q above it,
* so the virtual supply is never lifted. A reset that pulled QB alone kicked Q below
* ground through the cell's gate overlaps, and the weak pull-up could not restore it.
XRS QB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRP VV RST Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, its channel charge kicks Q at release
.ends drips_canary_cell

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

* HOLD WORD LINE
* The hold word line sits at the gate voltage of an access-sized diode carrying a current
* mirrored from NBIAS, so each hold-vector access device passes a defined disturb current.
* A leakage-driven canary takes microseconds to flip near its trip.
XG1 PG NBIAS VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1  ; about 15 nA
XG2 PG PG VDD VDD sg13_lv_pmos w=0.6u l=2u ng=1  ; 2:1 down
XG3 WLH PG VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XG4 WLH WLH VSS VSS sg13_lv_nmos w=0.40u l=0.26u ng=1  ; matches the access device
XC1 WLH VSS cap_cmim w=5u l=5u  ; holds WLH against VDD ripple

* SET 0
XW0P WL0 EN0 WLH VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW0N WL0 ENB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XS0P SG0 EN0 NBIAS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0N SG0 ENB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHH0 VVH0 VCTRL0 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.5u ng=1  ; header
XKH0 KDH0 VSS VVH0 VVH0 sg13_lv_pmos w=0.3u l=0.5u ng=1  ; sink matched to header
XLH0 KDH0 SG0 VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1  ; switch, limits active-mode sink
XCH0 VVH0 VSS QH0 QBH0 VSS VRAIL WL0 CRST drips_canary_cell
XFH0 VDD VSS QH0 QBH0 EN0 NBIAS FH0 drips_detector
XWH0 VVH0 VSS cparasitic c=2f
XVH0 VVH0 VSS cap_cmim w=1.8u l=1.8u  ; absorbs part of a rewrite's charge
XHL0 VVL0 VCTRL0 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.5u ng=1  ; header
XKL0 KDL0 VSS VVL0 VVL0 sg13_lv_pmos w=0.3u l=0.5u ng=1  ; sink matched to header
XLL0 KDL0 SG0 VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1  ; switch, limits active-mode sink
XCL0 VVL0 VSS QBL0 QL0 VSS VRAIL WL0 CRST drips_canary_cell  ; mirrored '0' cell
XFL0 VDD VSS QBL0 QL0 EN0 NBIAS FL0 drips_detector
XWL0 VVL0 VSS cparasitic c=2f
XVL0 VVL0 VSS cap_cmim w=1.8u l=1.8u  ; absorbs part of a rewrite's charge

* SET 1
XW1P WL1 EN1 WLH VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW1N WL1 ENB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XS1P SG1 EN1 NBIAS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS1N SG1 ENB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHH1 VVH1 VCTRL1 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.5u ng=1  ; header
XKH1 KDH1 VSS VVH1 VVH1 sg13_lv_pmos w=0.3u l=0.5u ng=1  ; sink matched to header
XLH1 KDH1 SG1 VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1  ; switch, limits active-mode sink
XCH1 VVH1 VSS QH1 QBH1 VSS VRAIL WL1 CRST drips_canary_cell
XFH1 VDD VSS QH1 QBH1 EN1 NBIAS FH1 drips_detector
XWH1 VVH1 VSS cparasitic c=2f
XVH1 VVH1 VSS cap_cmim w=1.8u l=1.8u  ; absorbs part of a rewrite's charge
XHL1 VVL1 VCTRL1 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.5u ng=1  ; header
XKL1 KDL1 VSS VVL1 VVL1 sg13_lv_pmos w=0.3u l=0.5u ng=1  ; sink matched to header
XLL1 KDL1 SG1 VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1  ; switch, limits active-mode sink
XCL1 VVL1 VSS QBL1 QL1 VSS VRAIL WL1 CRST drips_canary_cell  ; mirrored '0' cell
XFL1 VDD VSS QBL1 QL1 EN1 NBIAS FL1 drips_detector
XWL1 VVL1 VSS cparasitic c=2f
XVL1 VVL1 VSS cap_cmim w=1.8u l=1.8u  ; absorbs part of a rewrite's charge

* SET 2
XW2P WL2 EN2 WLH VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW2N WL2 ENB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XS2P SG2 EN2 NBIAS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS2N SG2 ENB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHH2 VVH2 VCTRL2 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.5u ng=1  ; header
XKH2 KDH2 VSS VVH2 VVH2 sg13_lv_pmos w=0.3u l=0.5u ng=1  ; sink matched to header
XLH2 KDH2 SG2 VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1  ; switch, limits active-mode sink
XCH2 VVH2 VSS QH2 QBH2 VSS VRAIL WL2 CRST drips_canary_cell
XFH2 VDD VSS QH2 QBH2 EN2 NBIAS FH2 drips_detector
XWH2 VVH2 VSS cparasitic c=2f
XVH2 VVH2 VSS cap_cmim w=1.8u l=1.8u  ; absorbs part of a rewrite's charge
XHL2 VVL2 VCTRL2 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.5u ng=1  ; header
XKL2 KDL2 VSS VVL2 VVL2 sg13_lv_pmos w=0.3u l=0.5u ng=1  ; sink matched to header
XLL2 KDL2 SG2 VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1  ; switch, limits active-mode sink
XCL2 VVL2 VSS QBL2 QL2 VSS VRAIL WL2 CRST drips_canary_cell  ; mirrored '0' cell
XFL2 VDD VSS QBL2 QL2 EN2 NBIAS FL2 drips_detector
XWL2 VVL2 VSS cparasitic c=2f
XVL2 VVL2 VSS cap_cmim w=1.8u l=1.8u  ; absorbs part of a rewrite's charge

* SET 3
XW3P WL3 EN3 WLH VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW3N WL3 ENB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XS3P SG3 EN3 NBIAS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS3N SG3 ENB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHH3 VVH3 VCTRL3 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.5u ng=1  ; header
XKH3 KDH3 VSS VVH3 VVH3 sg13_lv_pmos w=0.3u l=0.5u ng=1  ; sink matched to header
XLH3 KDH3 SG3 VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1  ; switch, limits active-mode sink
XCH3 VVH3 VSS QH3 QBH3 VSS VRAIL WL3 CRST drips_canary_cell
XFH3 VDD VSS QH3 QBH3 EN3 NBIAS FH3 drips_detector
XWH3 VVH3 VSS cparasitic c=2f
XVH3 VVH3 VSS cap_cmim w=1.8u l=1.8u  ; absorbs part of a rewrite's charge
XHL3 VVL3 VCTRL3 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.5u ng=1  ; header
XKL3 KDL3 VSS VVL3 VVL3 sg13_lv_pmos w=0.3u l=0.5u ng=1  ; sink matched to header
XLL3 KDL3 SG3 VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1  ; switch, limits active-mode sink
XCL3 VVL3 VSS QBL3 QL3 VSS VRAIL WL3 CRST drips_canary_cell  ; mirrored '0' cell
XFL3 VDD VSS QBL3 QL3 EN3 NBIAS FL3 drips_detector
XWL3 VVL3 VSS cparasitic c=2f
XVL3 VVL3 VSS cap_cmim w=1.8u l=1.8u  ; absorbs part of a rewrite's charge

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
