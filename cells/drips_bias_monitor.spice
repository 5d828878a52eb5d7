.subckt drips_bias_monitor VDD VSS NBIAS MON

* PULL-UP AND MIRROR
* The pull-up is a PMOS stack in strong inversion with its gates on VSS, so its current is set by its length and
* not by leakage, and the NBIAS mirror overcomes it only while NBIAS is present.
XPU1 SENSE VSS PU1 VDD sg13_lv_pmos w=0.15u l=100u ng=1  ; 400 um in all, 15 nA at tt, 9 to 24 nA over the corners
XPU2 PU1 VSS PU2 VDD sg13_lv_pmos w=0.15u l=100u ng=1  ; second quarter of the stack
XPU3 PU2 VSS PU3 VDD sg13_lv_pmos w=0.15u l=100u ng=1  ; third quarter
XPU4 PU3 VSS VDD VDD sg13_lv_pmos w=0.15u l=100u ng=1  ; fourth quarter
XMN SENSE NBIAS VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1  ; 36 nA at ss_cold, at least 3.5 times the pull-up

* OUTPUT BUFFER
* Without NBIAS, SENSE rises fast only to about VDD - 0.5 V, where the stack leaves saturation, and then creeps
* up over microseconds while the stack's own channel charges, so the first inverter is skewed to trip low.
XI1P SENSEB SENSE VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1  ; weak, for a low threshold and little crowbar current
XI1N SENSEB SENSE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; strong side of the skew
XI2P MON SENSEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; minimum inverter
XI2N MON SENSEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum inverter
.ends drips_bias_monitor
