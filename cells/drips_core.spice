.include drips_string.spice
.include drips_regulator.spice
.include drips_array.spice
.include drips_canary_bank.spice
.include drips_switch_driver.spice

.subckt drips_core VDD VSS VREF CLK CS WE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 
+ TRIM1 TRIM0 CODE4 CODE3 CODE2 CODE1 CODE0 STBY ISOLATE CRST FAIL VRAIL

* BLOCKS
xstring VDD VSS VREF CODE4 CODE3 CODE2 CODE1 CODE0 VTGT FBDIV VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS drips_string
xregulator VDD VSS VTGT FBDIV VRAIL VRAIL NBIAS STBY SWGATE drips_regulator
* The array leaves its standby gating with the wide rail switch, once the pass device has lifted the rail.
xarray VDD VRAIL VSS CLK CS WE SWGATE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0  drips_array
xbank VDD VRAIL VSS CRST TRIM1 TRIM0 VCTRL3 VCTRL2 VCTRL1 VCTRL0 NBIAS FAIL drips_canary_bank
* Placed after the bank, so every block above keeps its mismatch draws.
xdriver VDD VSS ISOLATE SWGATE drips_switch_driver

* WIRE LOADS BETWEEN BLOCKS
xw_vrail VRAIL VSS cparasitic c=40f     ; 200 um rail across array, bank and regulator
xw_nbias NBIAS VSS cparasitic c=20f     ; 100 um to the bank and the regulator
xw_vtgt VTGT VSS cparasitic c=6f        ; 30 um string to OTA
xw_fbdiv FBDIV VSS cparasitic c=6f
xw_vctrl3 VCTRL3 VSS cparasitic c=10f   ; 50 um string to bank
xw_vctrl2 VCTRL2 VSS cparasitic c=10f
xw_vctrl1 VCTRL1 VSS cparasitic c=10f
xw_vctrl0 VCTRL0 VSS cparasitic c=10f
xw_fail FAIL VSS cparasitic c=10f
xw_stby STBY VSS cparasitic c=10f       ; to the regulator
xw_isolate ISOLATE VSS cparasitic c=10f ; to the switch driver
xw_swgate SWGATE VSS cparasitic c=20f  ; to the rail switch and across the array
xw_crst CRST VSS cparasitic c=10f
.ends drips_core
