.subckt drips_switch_driver VDD VSS ISOLATE GATE

* INPUT INVERTER
XMIN ISOLATEB ISOLATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum inverter
XMIP ISOLATEB ISOLATE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* ONE-SIDED GATE DRIVE
* GATE drives the 40 um rail switch and the array's standby gating. The pull-up opens the switch within a
* nanosecond. The pull-down is a small current source that lowers the gate by a few millivolts a nanosecond, and
* the switch's own gate-drain capacitance turns that into a ceiling on the rail's climb (Miller clamp), so closing
* the switch on a rail at the lock stays soft whatever drives ISOLATE.
XMUP GATE ISOLATEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  ; switch open within 1 ns
XMDN GATE ISOLATEB VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1  ; about 1 uA, rail climb under 0.2 V/ns by Miller
XCG GATE VDD cap_cmim w=14u l=14u  ; 0.3 pF, the pass device lifts the rail before the switch turns on
.ends drips_switch_driver
