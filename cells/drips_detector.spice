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
XNO OUT1 OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  ; holds OUT1 low when off or unbiased

* OUTPUT STAGE
XML FAIL PB VDD VDD sg13_lv_pmos w=0.6u l=2u ng=1  ; load 2x reference
XNC FAIL OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1
XNF FAIL ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  ; holds FAIL low when off

* BIAS CHECK
* NOBIAS is held low by an NBIAS mirror against a strong-inversion pull-up, and rises when NBIAS is absent.
* Without bias the pair runs on leakage and can still hold OUT1 high for a healthy canary, so OUT1 is pulled low
* as well as FAIL high. OUT1 keeps the one pull-down that it had, now driven by OFF, because a second one
* (0.15/2 um) moved the offset by 3.6 mV at ff_hot through its leakage.
XKS KS ENB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  ; enable switch
XKT KT KT KS VDD sg13_lv_pmos w=0.15u l=1u ng=1  ; diode drop cuts the stack's overdrive, about 5 nA at tt
XK1 NOBIAS VSS K1 VDD sg13_lv_pmos w=0.15u l=100u ng=1  ; 400 um in all, 1.4 to 14 nA over the corners
XK2 K1 VSS K2 VDD sg13_lv_pmos w=0.15u l=100u ng=1  ; second quarter of the stack
XK3 K2 VSS K3 VDD sg13_lv_pmos w=0.15u l=100u ng=1  ; third quarter
XK4 K3 VSS KT VDD sg13_lv_pmos w=0.15u l=100u ng=1  ; fourth quarter
XKN NOBIAS NBIAS VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1  ; about 20 times the pull-up at every corner
XKD NOBIAS ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  ; holds NOBIAS low when off
XKIP NOBIASB NOBIAS VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1  ; low threshold, NOBIAS creeps above 0.5 V
XKIN NOBIASB NOBIAS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* OUT1 HOLD
XOP1 OFF EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XOP2 OFF NOBIASB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XON1 OFF EN ON1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XON2 ON1 NOBIASB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPK FAIL NOBIASB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  ; parks FAIL high
.ends drips_detector
