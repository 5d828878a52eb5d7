.include drips_core.spice
.include drips_cal.spice

.subckt drips_macro VDD VSS VREF CLK RST_N SLEEP TRIM1 TRIM0 CS WE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 
+ LOCKED READY CAL_ERR VRAIL

xcore VDD VSS VREF CLK CS WE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 
+ TRIM1 TRIM0 CODE4 CODE3 CODE2 CODE1 CODE0 STBY ISOLATE CRST FAIL VRAIL drips_core
xcal VDD VSS CLK RST_N SLEEP FAIL CODE4 CODE3 CODE2 CODE1 CODE0 STBY CRST LOCKED READY CAL_ERR ISOLATE drips_cal
.ends drips_macro
