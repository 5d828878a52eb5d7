.subckt drips_detector VDD VSS Q QB EN NBIAS FAIL

* ENABLE
XIP ENB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XIN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* BIAS
XMR PB NBIAS RS VSS sg13_lv_nmos w=0.15u l=10u ng=1  ; about 22 nA
XMS RS EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMD PB PB VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XME PB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  ; parks the mirror off

* INPUT PAIR
* The QB device has half the width of the Q device, so equal inputs read as a fail.
XMT TAIL PB VDD VDD sg13_lv_pmos w=0.45u l=2u ng=1  ; tail 1.5x reference
XP1 MIR Q TAIL TAIL sg13_lv_pmos w=0.3u l=0.26u ng=1  ; small gates to keep the canary nodes light
XP2 OUT1 QB TAIL TAIL sg13_lv_pmos w=0.15u l=0.26u ng=1  ; about 25 mV built-in offset
XN1 MIR MIR VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XN2 OUT1 MIR VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XNO OUT1 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* OUTPUT STAGE
XML FAIL PB VDD VDD sg13_lv_pmos w=0.6u l=2u ng=1  ; load 2x reference
XNC FAIL OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1
XNF FAIL ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  ; holds FAIL low when off
.ends drips_detector
