Mismatch draws of a small deck: probe devices ahead of and after three bit cells with hold pulls
* tests/test_hold_sweep.py fills in @PDK@ and @ROOT@ and runs this deck with its control block replaced, as the
* retention bench's hold sweeps are run. Each probe's drain current at a fixed bias depends on its own draw alone.
.lib @PDK@/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib @PDK@/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.option seed=7 klu
.temp 27
.include @ROOT@/cells/drips_array.spice

* PROBE AHEAD
vgate_first gate_first 0 0.45
vdrain_first drain_first 0 0.6
xfirst drain_first gate_first 0 0 sg13_lv_nmos w=0.40u l=0.13u ng=1

* CELLS
vsupply vdd 0 0.6
vword wl 0 0
xr0c0 vdd vdd wl vdd 0 drips_bitcell
xr0c1 vdd vdd wl vdd 0 drips_bitcell
xcap vdd 0 cap_cmim w=5u l=5u
xr0c2 vdd vdd wl vdd 0 drips_bitcell
@PULLS@

* PROBE AFTER
vgate_last gate_last 0 0.45
vdrain_last drain_last 0 0.6
xlast drain_last gate_last 0 0 sg13_lv_nmos w=0.40u l=0.13u ng=1

.control
set numdgt=12
tran 1n 10n
print i(vdrain_first)[0] i(vdrain_last)[0]
.endc
.end
