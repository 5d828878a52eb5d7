Four core bit cells in DC hold sweeps at tt, one with a planted pull-down offset
* tests/test_hold_sweep.py fills in @PDK@ and @ROOT@ and runs it. Cell r0c2 is a copy of drips_bitcell with
* 100 mV in series with the gate of the pull-down that holds q low, so it must show the highest DRV. The pulls and
* the sweep are those of the retention bench's hold sweeps.
.lib @PDK@/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=5 klu reltol=1e-4
.temp 27
.include @ROOT@/cells/drips_array.spice

.subckt drips_bitcell_offset BL BLB WL VRAIL VSS
VOFF QB QBG 0.1  ; planted offset, the pull-down sees QB less 100 mV
XPD1 Q QBG VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPD2 QB Q VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XAX1 BL WL Q VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XAX2 BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPU1 Q QB VRAIL VRAIL sg13_lv_pmos w=0.15u l=0.13u ng=1
XPU2 QB Q VRAIL VRAIL sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends

* SUPPLY
* bit lines sit on the rail in standby
vsupply vdd_src 0 0.4
rsupply vdd_src vdd 1m
rrail vdd vrail 1
vword wl 0 0

* CELLS
xr0c0 vrail vrail wl vrail 0 drips_bitcell
xr0c1 vrail vrail wl vrail 0 drips_bitcell
xr0c2 vrail vrail wl vrail 0 drips_bitcell_offset
xr0c3 vrail vrail wl vrail 0 drips_bitcell

* HOLD PULLS
vhold_enable hold_enable 0 0
vhold_select hold_select 0 0
bhold_a hold_a 0 V=v(hold_enable)*(1-v(hold_select))*min(1, max(0, (v(vdd_src)-0.35)/0.05))
bhold_b hold_b 0 V=v(hold_enable)*v(hold_select)*min(1, max(0, (v(vdd_src)-0.35)/0.05))
BHQ0_0 xr0c0.q 0 I=0.0001*v(hold_a)*v(xr0c0.q)
BHB0_0 xr0c0.qb 0 I=0.0001*v(hold_b)*v(xr0c0.qb)
BHQ0_1 xr0c1.q 0 I=0.0001*v(hold_b)*v(xr0c1.q)
BHB0_1 xr0c1.qb 0 I=0.0001*v(hold_a)*v(xr0c1.qb)
BHQ0_2 xr0c2.q 0 I=0.0001*v(hold_a)*v(xr0c2.q)
BHB0_2 xr0c2.qb 0 I=0.0001*v(hold_b)*v(xr0c2.qb)
BHQ0_3 xr0c3.q 0 I=0.0001*v(hold_b)*v(xr0c3.q)
BHB0_3 xr0c3.qb 0 I=0.0001*v(hold_a)*v(xr0c3.qb)

.control
set wr_singlescale
set wr_vecnames
alter vhold_enable dc=1
option itl2=1000
dc vsupply 0.4 0.06 -5m
wrdata hold0.txt v(vdd) v(vrail) v(hold_select) v(hold_a) v(hold_b) v(xr0c0.q) v(xr0c0.qb) v(xr0c1.q) v(xr0c1.qb)
+ v(xr0c2.q) v(xr0c2.qb) v(xr0c3.q) v(xr0c3.qb)
alter vhold_select dc=1
dc vsupply 0.4 0.06 -5m
wrdata hold1.txt v(vdd) v(vrail) v(hold_select) v(hold_a) v(hold_b) v(xr0c0.q) v(xr0c0.qb) v(xr0c1.q) v(xr0c1.qb)
+ v(xr0c2.q) v(xr0c2.qb) v(xr0c3.q) v(xr0c3.qb)
.endc
.end
