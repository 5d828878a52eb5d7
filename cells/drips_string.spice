.subckt drips_string VDD VSS VREF CODE4 CODE3 CODE2 CODE1 CODE0 VTGT FBDIV VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS

* REFERENCE STRING
* Node T<k> sits at k x 10 mV. Every unit is 10 kohm so the string draws 1.0 uA from VREF.
XRS100 VREF T99 VSS rhigh w=0.5u l=3u b=0  ; 10 kohm unit, 10 mV a tap
XRS99 T99 T98 VSS rhigh w=0.5u l=3u b=0
XRS98 T98 T97 VSS rhigh w=0.5u l=3u b=0
XRS97 T97 T96 VSS rhigh w=0.5u l=3u b=0
XRS96 T96 T95 VSS rhigh w=0.5u l=3u b=0
XRS95 T95 T94 VSS rhigh w=0.5u l=3u b=0
XRS94 T94 T93 VSS rhigh w=0.5u l=3u b=0
XRS93 T93 T92 VSS rhigh w=0.5u l=3u b=0
XRS92 T92 T91 VSS rhigh w=0.5u l=3u b=0
XRS91 T91 T90 VSS rhigh w=0.5u l=3u b=0
XRS90 T90 T89 VSS rhigh w=0.5u l=3u b=0
XRS89 T89 T88 VSS rhigh w=0.5u l=3u b=0
XRS88 T88 T87 VSS rhigh w=0.5u l=3u b=0
XRS87 T87 T86 VSS rhigh w=0.5u l=3u b=0
XRS86 T86 T85 VSS rhigh w=0.5u l=3u b=0
XRS85 T85 T84 VSS rhigh w=0.5u l=3u b=0
XRS84 T84 T83 VSS rhigh w=0.5u l=3u b=0
XRS83 T83 T82 VSS rhigh w=0.5u l=3u b=0
XRS82 T82 T81 VSS rhigh w=0.5u l=3u b=0
XRS81 T81 T80 VSS rhigh w=0.5u l=3u b=0
XRS80 T80 T79 VSS rhigh w=0.5u l=3u b=0
XRS79 T79 T78 VSS rhigh w=0.5u l=3u b=0
XRS78 T78 T77 VSS rhigh w=0.5u l=3u b=0
XRS77 T77 T76 VSS rhigh w=0.5u l=3u b=0
XRS76 T76 T75 VSS rhigh w=0.5u l=3u b=0
XRS75 T75 T74 VSS rhigh w=0.5u l=3u b=0
XRS74 T74 T73 VSS rhigh w=0.5u l=3u b=0
XRS73 T73 T72 VSS rhigh w=0.5u l=3u b=0
XRS72 T72 T71 VSS rhigh w=0.5u l=3u b=0
XRS71 T71 T70 VSS rhigh w=0.5u l=3u b=0
XRS70 T70 T69 VSS rhigh w=0.5u l=3u b=0
XRS69 T69 T68 VSS rhigh w=0.5u l=3u b=0
XRS68 T68 T67 VSS rhigh w=0.5u l=3u b=0
XRS67 T67 T66 VSS rhigh w=0.5u l=3u b=0
XRS66 T66 T65 VSS rhigh w=0.5u l=3u b=0
XRS65 T65 T64 VSS rhigh w=0.5u l=3u b=0
XRS64 T64 T63 VSS rhigh w=0.5u l=3u b=0
XRS63 T63 T62 VSS rhigh w=0.5u l=3u b=0
XRS62 T62 T61 VSS rhigh w=0.5u l=3u b=0
XRS61 T61 T60 VSS rhigh w=0.5u l=3u b=0
XRS60 T60 T59 VSS rhigh w=0.5u l=3u b=0
XRS59 T59 T58 VSS rhigh w=0.5u l=3u b=0
XRS58 T58 T57 VSS rhigh w=0.5u l=3u b=0
XRS57 T57 T56 VSS rhigh w=0.5u l=3u b=0
XRS56 T56 T55 VSS rhigh w=0.5u l=3u b=0
XRS55 T55 T54 VSS rhigh w=0.5u l=3u b=0
XRS54 T54 T53 VSS rhigh w=0.5u l=3u b=0
XRS53 T53 T52 VSS rhigh w=0.5u l=3u b=0
XRS52 T52 T51 VSS rhigh w=0.5u l=3u b=0
XRS51 T51 T50 VSS rhigh w=0.5u l=3u b=0
XRS50 T50 T49 VSS rhigh w=0.5u l=3u b=0
XRS49 T49 T48 VSS rhigh w=0.5u l=3u b=0
XRS48 T48 T47 VSS rhigh w=0.5u l=3u b=0
XRS47 T47 T46 VSS rhigh w=0.5u l=3u b=0
XRS46 T46 T45 VSS rhigh w=0.5u l=3u b=0
XRS45 T45 T44 VSS rhigh w=0.5u l=3u b=0
XRS44 T44 T43 VSS rhigh w=0.5u l=3u b=0
XRS43 T43 T42 VSS rhigh w=0.5u l=3u b=0
XRS42 T42 T41 VSS rhigh w=0.5u l=3u b=0
XRS41 T41 T40 VSS rhigh w=0.5u l=3u b=0
XRS40 T40 T39 VSS rhigh w=0.5u l=3u b=0
XRS39 T39 T38 VSS rhigh w=0.5u l=3u b=0
XRS38 T38 T37 VSS rhigh w=0.5u l=3u b=0
XRS37 T37 T36 VSS rhigh w=0.5u l=3u b=0
XRS36 T36 T35 VSS rhigh w=0.5u l=3u b=0
XRS35 T35 T34 VSS rhigh w=0.5u l=3u b=0
XRS34 T34 T33 VSS rhigh w=0.5u l=3u b=0
XRS33 T33 T32 VSS rhigh w=0.5u l=3u b=0
XRS32 T32 T31 VSS rhigh w=0.5u l=3u b=0
XRS31 T31 T30 VSS rhigh w=0.5u l=3u b=0
XRS30 T30 T29 VSS rhigh w=0.5u l=3u b=0
XRS29 T29 T28 VSS rhigh w=0.5u l=3u b=0
XRS28 T28 T27 VSS rhigh w=0.5u l=3u b=0
XRS27 T27 T26 VSS rhigh w=0.5u l=3u b=0
XRS26 T26 T25 VSS rhigh w=0.5u l=3u b=0
XRS25 T25 T24 VSS rhigh w=0.5u l=3u b=0
XRS24 T24 T23 VSS rhigh w=0.5u l=3u b=0
XRS23 T23 T22 VSS rhigh w=0.5u l=3u b=0
XRS22 T22 T21 VSS rhigh w=0.5u l=3u b=0
XRS21 T21 T20 VSS rhigh w=0.5u l=3u b=0
XRS20 T20 T19 VSS rhigh w=0.5u l=3u b=0
XRS19 T19 T18 VSS rhigh w=0.5u l=3u b=0
XRS18 T18 T17 VSS rhigh w=0.5u l=3u b=0
XRS17 T17 T16 VSS rhigh w=0.5u l=3u b=0
XRS16 T16 T15 VSS rhigh w=0.5u l=3u b=0
XRS15 T15 T14 VSS rhigh w=0.5u l=3u b=0
XRS14 T14 T13 VSS rhigh w=0.5u l=3u b=0
XRS13 T13 T12 VSS rhigh w=0.5u l=3u b=0
XRS12 T12 T11 VSS rhigh w=0.5u l=3u b=0
XRS11 T11 T10 VSS rhigh w=0.5u l=3u b=0
XRS10 T10 T9 VSS rhigh w=0.5u l=3u b=0
XRS9 T9 T8 VSS rhigh w=0.5u l=3u b=0
XRS8 T8 T7 VSS rhigh w=0.5u l=3u b=0
XRS7 T7 T6 VSS rhigh w=0.5u l=3u b=0
XRS6 T6 T5 VSS rhigh w=0.5u l=3u b=0
XRS5 T5 T4 VSS rhigh w=0.5u l=3u b=0
XRS4 T4 T3 VSS rhigh w=0.5u l=3u b=0
XRS3 T3 T2 VSS rhigh w=0.5u l=3u b=0
XRS2 T2 T1 VSS rhigh w=0.5u l=3u b=0
XRS1 T1 VSS VSS rhigh w=0.5u l=3u b=0

* CANARY TAP STRING
* The VCTRL taps have their own string. The selected set's '0' disturb draws up to about 270 nA
* from its tap at ff_hot, and on the reference string that pulled VTGT, and so every code, down by
* 16 to 50 mV. Node K<k> sits at k x 10 mV.
XRK100 VREF K99 VSS rhigh w=0.5u l=3u b=0  ; same unit as the reference string, 1.0 uA
XRK99 K99 K98 VSS rhigh w=0.5u l=3u b=0
XRK98 K98 K97 VSS rhigh w=0.5u l=3u b=0
XRK97 K97 K96 VSS rhigh w=0.5u l=3u b=0
XRK96 K96 K95 VSS rhigh w=0.5u l=3u b=0
XRK95 K95 K94 VSS rhigh w=0.5u l=3u b=0
XRK94 K94 K93 VSS rhigh w=0.5u l=3u b=0
XRK93 K93 K92 VSS rhigh w=0.5u l=3u b=0
XRK92 K92 K91 VSS rhigh w=0.5u l=3u b=0
XRK91 K91 K90 VSS rhigh w=0.5u l=3u b=0
XRK90 K90 K89 VSS rhigh w=0.5u l=3u b=0
XRK89 K89 K88 VSS rhigh w=0.5u l=3u b=0
XRK88 K88 K87 VSS rhigh w=0.5u l=3u b=0
XRK87 K87 K86 VSS rhigh w=0.5u l=3u b=0
XRK86 K86 K85 VSS rhigh w=0.5u l=3u b=0
XRK85 K85 K84 VSS rhigh w=0.5u l=3u b=0
XRK84 K84 K83 VSS rhigh w=0.5u l=3u b=0
XRK83 K83 K82 VSS rhigh w=0.5u l=3u b=0
XRK82 K82 K81 VSS rhigh w=0.5u l=3u b=0
XRK81 K81 K80 VSS rhigh w=0.5u l=3u b=0
XRK80 K80 K79 VSS rhigh w=0.5u l=3u b=0
XRK79 K79 K78 VSS rhigh w=0.5u l=3u b=0
XRK78 K78 K77 VSS rhigh w=0.5u l=3u b=0
XRK77 K77 K76 VSS rhigh w=0.5u l=3u b=0
XRK76 K76 K75 VSS rhigh w=0.5u l=3u b=0
XRK75 K75 K74 VSS rhigh w=0.5u l=3u b=0
XRK74 K74 K73 VSS rhigh w=0.5u l=3u b=0
XRK73 K73 K72 VSS rhigh w=0.5u l=3u b=0
XRK72 K72 K71 VSS rhigh w=0.5u l=3u b=0
XRK71 K71 K70 VSS rhigh w=0.5u l=3u b=0
XRK70 K70 K69 VSS rhigh w=0.5u l=3u b=0
XRK69 K69 K68 VSS rhigh w=0.5u l=3u b=0
XRK68 K68 K67 VSS rhigh w=0.5u l=3u b=0
XRK67 K67 K66 VSS rhigh w=0.5u l=3u b=0
XRK66 K66 K65 VSS rhigh w=0.5u l=3u b=0
XRK65 K65 K64 VSS rhigh w=0.5u l=3u b=0
XRK64 K64 K63 VSS rhigh w=0.5u l=3u b=0
XRK63 K63 K62 VSS rhigh w=0.5u l=3u b=0
XRK62 K62 K61 VSS rhigh w=0.5u l=3u b=0
XRK61 K61 K60 VSS rhigh w=0.5u l=3u b=0
XRK60 K60 K59 VSS rhigh w=0.5u l=3u b=0
XRK59 K59 K58 VSS rhigh w=0.5u l=3u b=0
XRK58 K58 K57 VSS rhigh w=0.5u l=3u b=0
XRK57 K57 K56 VSS rhigh w=0.5u l=3u b=0
XRK56 K56 K55 VSS rhigh w=0.5u l=3u b=0
XRK55 K55 K54 VSS rhigh w=0.5u l=3u b=0
XRK54 K54 K53 VSS rhigh w=0.5u l=3u b=0
XRK53 K53 K52 VSS rhigh w=0.5u l=3u b=0
XRK52 K52 K51 VSS rhigh w=0.5u l=3u b=0
XRK51 K51 K50 VSS rhigh w=0.5u l=3u b=0
XRK50 K50 K49 VSS rhigh w=0.5u l=3u b=0
XRK49 K49 K48 VSS rhigh w=0.5u l=3u b=0
XRK48 K48 K47 VSS rhigh w=0.5u l=3u b=0
XRK47 K47 K46 VSS rhigh w=0.5u l=3u b=0
XRK46 K46 K45 VSS rhigh w=0.5u l=3u b=0
XRK45 K45 K44 VSS rhigh w=0.5u l=3u b=0
XRK44 K44 K43 VSS rhigh w=0.5u l=3u b=0
XRK43 K43 K42 VSS rhigh w=0.5u l=3u b=0
XRK42 K42 K41 VSS rhigh w=0.5u l=3u b=0
XRK41 K41 K40 VSS rhigh w=0.5u l=3u b=0
XRK40 K40 K39 VSS rhigh w=0.5u l=3u b=0
XRK39 K39 K38 VSS rhigh w=0.5u l=3u b=0
XRK38 K38 K37 VSS rhigh w=0.5u l=3u b=0
XRK37 K37 K36 VSS rhigh w=0.5u l=3u b=0
XRK36 K36 K35 VSS rhigh w=0.5u l=3u b=0
XRK35 K35 K34 VSS rhigh w=0.5u l=3u b=0
XRK34 K34 K33 VSS rhigh w=0.5u l=3u b=0
XRK33 K33 K32 VSS rhigh w=0.5u l=3u b=0
XRK32 K32 K31 VSS rhigh w=0.5u l=3u b=0
XRK31 K31 K30 VSS rhigh w=0.5u l=3u b=0
XRK30 K30 K29 VSS rhigh w=0.5u l=3u b=0
XRK29 K29 K28 VSS rhigh w=0.5u l=3u b=0
XRK28 K28 K27 VSS rhigh w=0.5u l=3u b=0
XRK27 K27 K26 VSS rhigh w=0.5u l=3u b=0
XRK26 K26 K25 VSS rhigh w=0.5u l=3u b=0
XRK25 K25 K24 VSS rhigh w=0.5u l=3u b=0
XRK24 K24 K23 VSS rhigh w=0.5u l=3u b=0
XRK23 K23 K22 VSS rhigh w=0.5u l=3u b=0
XRK22 K22 K21 VSS rhigh w=0.5u l=3u b=0
XRK21 K21 K20 VSS rhigh w=0.5u l=3u b=0
XRK20 K20 K19 VSS rhigh w=0.5u l=3u b=0
XRK19 K19 K18 VSS rhigh w=0.5u l=3u b=0
XRK18 K18 K17 VSS rhigh w=0.5u l=3u b=0
XRK17 K17 K16 VSS rhigh w=0.5u l=3u b=0
XRK16 K16 K15 VSS rhigh w=0.5u l=3u b=0
XRK15 K15 K14 VSS rhigh w=0.5u l=3u b=0
XRK14 K14 K13 VSS rhigh w=0.5u l=3u b=0
XRK13 K13 K12 VSS rhigh w=0.5u l=3u b=0
XRK12 K12 K11 VSS rhigh w=0.5u l=3u b=0
XRK11 K11 K10 VSS rhigh w=0.5u l=3u b=0
XRK10 K10 K9 VSS rhigh w=0.5u l=3u b=0
XRK9 K9 K8 VSS rhigh w=0.5u l=3u b=0
XRK8 K8 K7 VSS rhigh w=0.5u l=3u b=0
XRK7 K7 K6 VSS rhigh w=0.5u l=3u b=0
XRK6 K6 K5 VSS rhigh w=0.5u l=3u b=0
XRK5 K5 K4 VSS rhigh w=0.5u l=3u b=0
XRK4 K4 K3 VSS rhigh w=0.5u l=3u b=0
XRK3 K3 K2 VSS rhigh w=0.5u l=3u b=0
XRK2 K2 K1 VSS rhigh w=0.5u l=3u b=0
XRK1 K1 VSS VSS rhigh w=0.5u l=3u b=0

* CANARY DISTURB TAPS
* Move a VCTRL level by changing its tap number alone.
XRV0 K26 VCTRL0 VSS rhigh w=0.5u l=1u b=0  ; 0.26 V, set 0 trips below the floor at tt
XRV1 K28 VCTRL1 VSS rhigh w=0.5u l=1u b=0
XRV2 K29 VCTRL2 VSS rhigh w=0.5u l=1u b=0
XRV3 K30 VCTRL3 VSS rhigh w=0.5u l=1u b=0  ; highest tap whose DC trip stays under 0.327 V at tt and ss_cold

* QUIET SUPPLY FOR THE SELECTION LOGIC
* The switch drivers and switch wells sit on an RC-filtered copy of VDD. On VDD itself, supply
* ripple couples through the switch gates and wells into VTGT at tens of millivolts.
XRQ1 VDD VQ1 VSS rhigh w=0.5u l=77u b=0  ; 0.5 Mohm, 1 us with XCQ
XRQ2 VQ1 VDDQ VSS rhigh w=0.5u l=77u b=0
XCQ VDDQ VSS cap_cmim w=36.5u l=36.5u  ; 2 pF, a code step's driver charge droops it by 10 mV

* CODE DRIVERS
XMIN0 CODE0B CODE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum inverter
XMIP0 CODE0B CODE0 VDDQ VDDQ sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTN0 CODE0T CODE0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTP0 CODE0T CODE0B VDDQ VDDQ sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN1 CODE1B CODE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP1 CODE1B CODE1 VDDQ VDDQ sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTN1 CODE1T CODE1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTP1 CODE1T CODE1B VDDQ VDDQ sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN2 CODE2B CODE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP2 CODE2B CODE2 VDDQ VDDQ sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTN2 CODE2T CODE2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTP2 CODE2T CODE2B VDDQ VDDQ sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN3 CODE3B CODE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP3 CODE3B CODE3 VDDQ VDDQ sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTN3 CODE3T CODE3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTP3 CODE3T CODE3B VDDQ VDDQ sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN4 CODE4B CODE4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP4 CODE4B CODE4 VDDQ VDDQ sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTN4 CODE4T CODE4B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTP4 CODE4T CODE4B VDDQ VDDQ sg13_lv_pmos w=0.6u l=0.13u ng=1
XMFN FBDIV CODE4B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; FBDIV swings to VDD
XMFP FBDIV CODE4B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* TAP SELECTION TREE
* CODE 0 to 15 pick T30 to T60 (the rail target), CODE 16 to 31 pick T31 to T46 (half of it).
* CODE arrives in Gray code and the leaves are wired in reflected order, so a one-code step moves a single select
* line. Several select lines switching at once had diverged Newton in this tree.
XM1_0LN T30 CODE0B S1_0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; small switch, low leakage and charge
XM1_0LP T30 CODE0T S1_0 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_0HN T32 CODE0T S1_0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_0HP T32 CODE0B S1_0 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_1LN T36 CODE0B S1_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_1LP T36 CODE0T S1_1 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_1HN T34 CODE0T S1_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_1HP T34 CODE0B S1_1 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_2LN T44 CODE0B S1_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_2LP T44 CODE0T S1_2 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_2HN T42 CODE0T S1_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_2HP T42 CODE0B S1_2 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_3LN T38 CODE0B S1_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_3LP T38 CODE0T S1_3 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_3HN T40 CODE0T S1_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_3HP T40 CODE0B S1_3 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_4LN T60 CODE0B S1_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_4LP T60 CODE0T S1_4 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_4HN T58 CODE0T S1_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_4HP T58 CODE0B S1_4 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_5LN T54 CODE0B S1_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_5LP T54 CODE0T S1_5 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_5HN T56 CODE0T S1_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_5HP T56 CODE0B S1_5 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_6LN T46 CODE0B S1_6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_6LP T46 CODE0T S1_6 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_6HN T48 CODE0T S1_6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_6HP T48 CODE0B S1_6 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_7LN T52 CODE0B S1_7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_7LP T52 CODE0T S1_7 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_7HN T50 CODE0T S1_7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_7HP T50 CODE0B S1_7 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_8LN T46 CODE0B S1_8 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_8LP T46 CODE0T S1_8 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_8HN T45 CODE0T S1_8 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_8HP T45 CODE0B S1_8 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_9LN T43 CODE0B S1_9 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_9LP T43 CODE0T S1_9 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_9HN T44 CODE0T S1_9 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_9HP T44 CODE0B S1_9 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_10LN T39 CODE0B S1_10 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_10LP T39 CODE0T S1_10 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_10HN T40 CODE0T S1_10 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_10HP T40 CODE0B S1_10 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_11LN T42 CODE0B S1_11 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_11LP T42 CODE0T S1_11 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_11HN T41 CODE0T S1_11 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_11HP T41 CODE0B S1_11 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_12LN T31 CODE0B S1_12 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_12LP T31 CODE0T S1_12 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_12HN T32 CODE0T S1_12 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_12HP T32 CODE0B S1_12 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_13LN T34 CODE0B S1_13 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_13LP T34 CODE0T S1_13 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_13HN T33 CODE0T S1_13 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_13HP T33 CODE0B S1_13 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_14LN T38 CODE0B S1_14 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_14LP T38 CODE0T S1_14 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_14HN T37 CODE0T S1_14 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_14HP T37 CODE0B S1_14 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_15LN T35 CODE0B S1_15 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_15LP T35 CODE0T S1_15 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1_15HN T36 CODE0T S1_15 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_15HP T36 CODE0B S1_15 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1

XM2_0LN S1_0 CODE1B S2_0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_0LP S1_0 CODE1T S2_0 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_0HN S1_1 CODE1T S2_0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_0HP S1_1 CODE1B S2_0 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_1LN S1_2 CODE1B S2_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_1LP S1_2 CODE1T S2_1 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_1HN S1_3 CODE1T S2_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_1HP S1_3 CODE1B S2_1 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_2LN S1_4 CODE1B S2_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_2LP S1_4 CODE1T S2_2 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_2HN S1_5 CODE1T S2_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_2HP S1_5 CODE1B S2_2 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_3LN S1_6 CODE1B S2_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_3LP S1_6 CODE1T S2_3 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_3HN S1_7 CODE1T S2_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_3HP S1_7 CODE1B S2_3 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_4LN S1_8 CODE1B S2_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_4LP S1_8 CODE1T S2_4 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_4HN S1_9 CODE1T S2_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_4HP S1_9 CODE1B S2_4 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_5LN S1_10 CODE1B S2_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_5LP S1_10 CODE1T S2_5 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_5HN S1_11 CODE1T S2_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_5HP S1_11 CODE1B S2_5 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_6LN S1_12 CODE1B S2_6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_6LP S1_12 CODE1T S2_6 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_6HN S1_13 CODE1T S2_6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_6HP S1_13 CODE1B S2_6 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_7LN S1_14 CODE1B S2_7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_7LP S1_14 CODE1T S2_7 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2_7HN S1_15 CODE1T S2_7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2_7HP S1_15 CODE1B S2_7 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1

XM3_0LN S2_0 CODE2B S3_0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3_0LP S2_0 CODE2T S3_0 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3_0HN S2_1 CODE2T S3_0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3_0HP S2_1 CODE2B S3_0 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3_1LN S2_2 CODE2B S3_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3_1LP S2_2 CODE2T S3_1 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3_1HN S2_3 CODE2T S3_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3_1HP S2_3 CODE2B S3_1 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3_2LN S2_4 CODE2B S3_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3_2LP S2_4 CODE2T S3_2 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3_2HN S2_5 CODE2T S3_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3_2HP S2_5 CODE2B S3_2 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3_3LN S2_6 CODE2B S3_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3_3LP S2_6 CODE2T S3_3 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3_3HN S2_7 CODE2T S3_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3_3HP S2_7 CODE2B S3_3 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1

XM4_0LN S3_0 CODE3B S4_0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4_0LP S3_0 CODE3T S4_0 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM4_0HN S3_1 CODE3T S4_0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4_0HP S3_1 CODE3B S4_0 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM4_1LN S3_2 CODE3B S4_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4_1LP S3_2 CODE3T S4_1 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM4_1HN S3_3 CODE3T S4_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4_1HP S3_3 CODE3B S4_1 VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1

XM5_0LN S4_0 CODE4B VTGT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM5_0LP S4_0 CODE4T VTGT VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1
XM5_0HN S4_1 CODE4T VTGT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM5_0HP S4_1 CODE4B VTGT VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1

* BIAS BRANCH
XRB1 VREF NB1 VSS rhigh w=0.5u l=150u b=0  ; 1.46 Mohm in all for 0.5 uA
XRB2 NB1 NB2 VSS rhigh w=0.5u l=150u b=0
XRB3 NB2 NBIAS VSS rhigh w=0.5u l=150u b=0
XMB NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1  ; mirror reference, 0.5 uA a 2u/2u device

* WIRE LOADS
XWT VTGT VSS cparasitic c=10f
XWF FBDIV VSS cparasitic c=20f
XWB NBIAS VSS cparasitic c=20f
XWV0 VCTRL0 VSS cparasitic c=10f
XWV1 VCTRL1 VSS cparasitic c=10f
XWV2 VCTRL2 VSS cparasitic c=10f
XWV3 VCTRL3 VSS cparasitic c=10f
.ends drips_string
