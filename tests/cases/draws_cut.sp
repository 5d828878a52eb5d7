Mismatch draws of a deck whose macro is cut after its array for the hold sweeps
* tests/test_hold_sweep.py fills in @PDK@ and runs this deck and drips.post's hold netlist of it. Only the
* instances after the array go, so every device up to the last cell draws as before.
.lib @PDK@/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=11 klu
.temp 27

.subckt cell VRAIL VSS Q
XPD Q VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPU Q VSS VRAIL VRAIL sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends cell

.subckt bank VDD VSS STBY FAIL
XMN FAIL STBY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP FAIL STBY VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends bank

.subckt drips_core VDD VSS STBY FAIL VRAIL
xregulator VRAIL STBY VDD cell
xarray VRAIL VSS Q cell
xbank VDD VSS STBY FAIL bank
xw_fail FAIL VSS FAIL cell
.ends drips_core

.subckt drips_macro VDD VSS VRAIL LOCKED
xcore VDD VSS STBY FAIL VRAIL drips_core
xcal VDD VSS FAIL LOCKED bank
.ends drips_macro

vsupply vdd 0 0.6
x1 vdd 0 vrail locked drips_macro
rrail vdd vrail 1k
xloads vdd 0 locked x2 bank

.control
op
let draw_early = @n.x1.xcore.xregulator.xpu.nsg13_lv_pmos[delvto]
echo "draw_early = $&draw_early"
let draw_last = @n.x1.xcore.xarray.xpu.nsg13_lv_pmos[delvto]
echo "draw_last = $&draw_last"
.endc
.end
