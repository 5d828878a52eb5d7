.subckt drips_bias_monitor VDD VSS NBIAS MON
* MON is held low by an NBIAS mirror and rises through PMOS off-leakage when NBIAS is absent.
XMP MON VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; off-state leaker
XMN MON NBIAS VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
.ends drips_bias_monitor
