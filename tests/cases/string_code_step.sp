String and regulator alone, CODE stepped from 12 to 11 at 0.5 us, with the whole-macro simulator options
* Guards the pivot threshold in benches/macro_options.inc: at the default one, KLU took 20 Newton iterations a
* point after this step and cut the step by eight every few points. tests/test_string_step.py fills in the kit's
* model paths for @PDK@ and runs it.
.lib @PDK@/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib @PDK@/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib @PDK@/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1 method=gear klu
.include @ROOT@/benches/macro_options.inc
.temp 27
.param vdd=1.2
.include @ROOT@/cells/drips_string.spice
.include @ROOT@/cells/drips_regulator.spice
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vreference vref_src 0 1.0
rreference vref_src vref 1k
* Gray code: 12 is 01010 and 11 is 01110
vcode4 c4 0 0
vcode3 c3 0 {vdd}
vcode2 c2 0 pwl(0 0 0.5u 0 0.501u {vdd})
vcode1 c1 0 {vdd}
vcode0 c0 0 0
vstby stby 0 {vdd}
xs vdd 0 vref c4 c3 c2 c1 c0 vtgt fbdiv vc3 vc2 vc1 vc0 nbias drips_string
xr vdd 0 vtgt fbdiv vrail vrail nbias stby stby drips_regulator
crail vrail 0 100p
.control
tran 20n 0.52u
meas tran vtgt_before find v(vtgt) at=0.45u
meas tran vtgt_after find v(vtgt) at=0.52u
let points = length(time)
print points
.endc
.end
