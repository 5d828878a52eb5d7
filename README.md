# DRIPS

DRIPS is a self-calibrating 256-bit 6T SRAM retention macro in IHP SG13G2 (sg13_lv devices, VDD 1.08 to 1.32 V,
0 to 70 C). It holds an image sensor's configuration in standby on a rail, VRAIL, that sits just above the data
retention voltage of the worst cell on the die. The level is found on the die: when the host asks for standby, a
calibration FSM lowers the rail one 20 mV code at a time from the top code, rewriting a deliberately weak canary
before each step, until the canary fails. It then backs off two codes, rewrites the canary once more and locks.
In active mode the regulator's pass device is fully on and the array runs at VDD.

```
 VREF ──► drips_string ──VTGT, FBDIV──► drips_regulator ──VRAIL──┬──► drips_array ◄── CLK CS WE A D / Q
          (rhigh, 10 mV units)          (5T OTA, PMOS pass,      │
                 CODE ──►│               bleed, cap_cmim)        └──► drips_canary_bank ──FAIL──┐
                   VCTRL[3:0], NBIAS ───────────────────────────────►  (4 sets, 8 detectors)    │
                                           ▲ STBY, SWGATE              ▲ CRST  ▲ TRIM          │
 CLK RST_N SLEEP ──► drips_cal (SystemVerilog FSM) ── CODE STBY CRST ISOLATE ◄──────────────────┘
                                           └──► LOCKED READY CAL_ERR
```

## Blocks

| Block | File | Contents |
|---|---|---|
| drips_array | cells/drips_array.spice (written by tools/gen_array.py) | 16 x 16 6T cells, precharge to VRAIL, write drivers, latch sense amplifiers, row decoder and word-line drivers on VDD, clock-phase timing |
| drips_canary_bank | cells/drips_canary_bank.spice | four sets of a '1' and a '0' canary, each the core cell at four times its widths behind a PMOS header with its gate on VSS, disturbed from the set's VCTRL tap; a long 0.15/4 um sink on each virtual supply, TRIM decode, bias monitor, eight detectors |
| drips_detector | cells/drips_detector.spice | PMOS-input subthreshold pair with a built-in offset, then an NMOS common-source stage to a rail-to-rail FAIL |
| drips_bias_monitor | cells/drips_bias_monitor.spice | a 400 um PMOS stack in strong inversion against an NBIAS mirror, buffered, so its output rises when NBIAS is absent; one in the bank forces FAIL, one in the regulator holds the pass device on |
| drips_string | cells/drips_string.spice | 100-unit rhigh string from VREF, five-level transmission-gate tree on CODE, NBIAS diode, and a second 100-unit string for the VCTRL taps (0.26, 0.28, 0.29 and 0.30 V) |
| drips_regulator | cells/drips_regulator.spice | NMOS-input 5T OTA, 2:1 feedback tap for CODE 16 to 31, PMOS pass device with a 0.15/20 um pull-down on its gate, NBIAS bleed, a 4 pF cap_cmim behind a 5 kOhm zero resistor and 1 pF directly on the rail, a 40 um switch that ties VRAIL to VDD in active mode, and a bias monitor that holds the pass device fully on while NBIAS is absent |
| drips_switch_driver | cells/drips_switch_driver.spice | one-sided gate drive of the rail switch: a strong pull-up, a 0.15/20 um pull-down and 0.3 pF to VDD, so the switch opens within a nanosecond and closes over about 100 ns |
| drips_core | cells/drips_core.spice | connects the leaf blocks, with estimated wire loads |
| drips_cal | rtl/drips_cal.sv, cells/drips_cal.spice | calibration FSM with Gray-coded CODE and the ISOLATE output, run in ngspice through d_cosim and Icarus with kit buffer cells on every input and output |
| drips_macro | cells/drips_macro.spice | drips_core with drips_cal: the macro's ports |

The regulator has one port more than the plan: VSENSE, its feedback input, which drips_core ties to VRAIL. It
lets the stability bench break the loop between VRAIL and VSENSE. The FSM has one output more than the plan:
ISOLATE, which follows STBY a clock cycle later in both directions. Through the switch driver's slow gate (SWGATE)
it drives the 40 um active-mode rail switch and the array's standby gating. At a search start the first canary
rewrite therefore runs with the switch still closed, and at wake-up the small pass device lifts the rail to VDD
first, at under 0.08 V/ns, before the switch closes on a rail already there. A reset clears STBY and ISOLATE
together, and the slow gate keeps that soft too. CODE has no reset: while STBY is low it walks to the top code one
bit a falling edge, so the host must hold RST_N low for at least six clock cycles at power-up. CODE leaves the FSM
in Gray code and moves one code at a time, and the string's selection tree has its leaves in reflected order, so
every search step switches one select line.

The built canary departs from the specification in two ways. Its headers' gates sit on VSS, not on VCTRL, because
a header biased at VCTRL starved the canary's supply so far that a canary 20 mV below its trip took 0.9 to 1.9 us to
flip, longer than a search step. The VCTRL taps instead bias the disturb devices, which makes the canary fail by the
core's own mechanism (design notes, "Canary that tracks the core").

## Results

The figures below come from the schematic, in the clean-clone run of `.ci/run` at 824d068 (a clone of main with the
shared folder beside it, 8 cores). It took 75 minutes and ended SIGNOFF OPEN, with 19 of 28 specification items
passed and the rest on the pending list. "stop" is a run that stopped with "timestep too small", "n/m" a figure not
measured. The specification's rows and their limits are in signoff/drips.limits.toml; wake_rush_current, the
switch_close and vref_missing rows, loop_phase_margin_budget and the canary rows are the project's own.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_hot | State |
|---|---|---|---|---|---|---|---|
| function_tt, function (read errors at CODE 10) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| retention_errors, samples 1 to 3 | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, stop (0.502 us), stop (61.98 us) | 0, 0, stop (0.502 us) | pending |
| lock_cycles, samples 1 to 3 | 80 | 71, 71, 71 | 71, 71, 71 | 71, 71, 71 | 71, stop, stop | 71, 65, stop | pending |
| calibrated rail (rail_v, V) |  | 0.3410, 0.3377, 0.3408 | 0.3394, 0.3361, 0.3392 | 0.3424, 0.3392, 0.3423 | 0.3422, stop, stop | 0.3412, 0.3961, stop | printed |
| wake_rush_current (mA) | 2 | 0.203, 0.200, 0.198 | 0.129, 0.126, 0.129 | 0.292, 0.290, 0.290 | 0.166, stop, stop | 0.142, 0.144, stop | pending |
| climb at wake-up (climb_v_per_ns, V/ns) |  | 0.059, 0.056, 0.058 | 0.038, 0.036, 0.037 | 0.079, 0.075, 0.078 | 0.041, stop, stop | 0.035, 0.032, stop | printed |
| smallest core split in the climb (climb_split_v, V) |  | 0.341, 0.338, 0.341 | 0.339, 0.336, 0.339 | 0.342, 0.338, 0.342 | 0.342, stop, stop | 0.339, 0.395, stop | printed |
| worst core DRV (worst_drv_v, V) |  | 0.1528, 0.1377, 0.1427 | 0.1600, n/m, n/m | 0.1325, 0.1326, 0.1426 | 0.1580, stop, stop | 0.2278, 0.2079, stop | printed |
| rail_margin (mV) | 60 to 250 | 188, 200, 198 | 179, n/m, n/m | 210, 207, 200 | 184, stop, stop | 113, 188, stop | pending |
| rail_margin_tight (stretch) | 120 mV | | | | | 113 at sample 1 | missed elsewhere, out of reach |
| ripple_rail (mV) | 25 | 7.96 | 7.58 | 7.88 | 7.02 | 7.47 | met on the schematic bank |
| ripple_trips | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic bank |
| ripple_extracted_bank | 1 | 0 | 0 | 0 | 0 | 0 | pending, bank not drawn |
| standby_current (uA) | 6 | 4.33 | | | | | met |
| leakage_ratio (stretch) | 0.2 | | | 0.355 | | | missed, out of reach |
| loop_phase_margin (deg), CODE 0 / 31 | 45 | 64.5 / 72.1 | 62.3 / 70.2 | 59.2 / 69.7 | 61.1 / 72.6 | 69.6 / 77.4 | met, array and canary bank as the load |
| loop_phase_margin_budget (deg), worst of CODE 0, 15, 16, 20, 31 | 55 | 64.5 | 61.3 | 59.2 | 61.1 | 68.9 | met, worst over the four TRIM values |
| switch_close_current (mA), reset in standby | 2 | 0.188 | 0.126 | 0.288 | 0.418 | 0.127 | met |
| switch_close_slew (V/ns), reset in standby | 0.2 | 0.058 | 0.038 | 0.077 | 0.040 | 0.034 | met |
| wake_slew (V/ns), SLEEP wake-up | 0.2 | 0.058 | 0.038 | 0.077 | 0.040 | 0.034 | met |
| vref_missing_cal_err, _rail, _locked, _errors | 4 cycles, 0.99, 0.1 V, 0 | 3.0, 0.9936, 0.84 mV, 0 | | 3.0, 0.9992, 1.06 mV, 0 | | | met |
| canary_dc_trip (V), set 0 | 0.327 | 0.2772 | 0.2712 | 0.2692 | 0.2714 | | met |
| canary_flip_ns, canary_settle_mv, set 0 | 750 ns, 5 mV | | | | | 458.1, 0.004 | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | | | met |

At ss_cold samples 2 and 3 one of the two hold sweeps stopped at 0.140 and 0.145 V, where the DC solver's gmin and
source stepping and its transient fallback all failed before any cell had lost its data, so those samples have no
DRV and no margin.

The function bench writes the checkerboard, holds it for 20 us in standby at CODE 10 and reads it back. The
retention bench starts from that written checkerboard, searches from the top code, holds at the lock with the clock
stopped, wakes the macro and reads every row once READY has risen. Every host input moves 100 ns after a falling
clock edge, every repeating source is a PWL, and where the array is read or written the clock and address edges
have five segments (tools/gen_clock.py writes them). Each bench with the FSM also carries a source whose corners keep
ngspice's steps short where many latches move at once: where ISOLATE rises at the search start, through the rail's
climb at the wake-up and where the sense latches fire in the read (design notes, "Wake-up from the floor lock").
The retention bench prints the fastest climb of the rail at the wake-up (climb_v_per_ns) and the smallest split of
any core cell toward its written data during the climb (climb_split_v, with its cell).

The stability bench loads the regulator with the array, its cells held in the written checkerboard
(benches/stability_hold.inc), and with the canary bank on the rail, the string's taps and NBIAS, and gives no figure
unless every core cell is split by at least 0.8 of the rail. Each run sets the four TRIM values in turn and prints
the worst phase margin over them. The switch_close bench settles the rail at the lock (CODE 2) and lets STBY and
ISOLATE fall together, as a reset in standby does, and then in a second run lets ISOLATE fall a cycle after STBY,
as a SLEEP wake-up does. It prints the peak current from VDD and the rail's fastest climb.

### Hold sweep and margin

After each retention run its post script (drips.post) runs two DC hold sweeps of the macro's supply, one for the
checkerboard and one for its inverse, each in its own ngspice run. Each sweep's deck is the transient's own deck with
drips_core cut after the array and drips_macro after the core, so it holds the host, the string, the regulator and
the array in the transient's order, and every mismatch draw up to the last core cell is the transient's. Every net
that a removed block shared with them gets 1 GOhm to VSS, so STBY, ISOLATE and CODE sit low and the pass device and the
rail switch are on. Both the transient and the sweeps print the draws of the pass device and of the last core cell's
last device, and drips.post fails the sweep unless they are equal. VREF is held at 0 V, a bench conductance of 1 mS
ties VRAIL to the swept supply, and each sweep fails unless VDD minus VRAIL stays under 5 mV. The column output
latches are held through the sweep, because a latch losing its state sent the solver into gmin stepping, which reset
weakly held core cells.

The supply is swept from 1.1 V down in 5 mV steps. Bench pulls hold every cell's written data down to 0.35 V and are
exactly zero from there, and each sweep fails unless every cell is split by more than 0.9 of the supply, with its
written sign, at its first free point. A B source gives the smallest split of any cell toward its data, and the sweep
stops at the first point where it is negative. That first lost cell's DRV is the data's highest, so the sweeps give
the highest DRV of each data (worst_drv_v, the higher of the two), not every cell's. margin_mv is the calibrated rail
(rail_v, read at the end of the hold) less worst_drv_v.

The tight stretch row (at most 120 mV) is out of reach wherever the worst DRV is under 0.22 V, because no lock can
sit below CODE 2 (0.34 V). Where the floor and where the canary sets the lock is worked out in doc/design_review.rst
(last section).

Leakage. One bit cell leaks 24 pA at 1.2 V and 6.5 pA at 0.34 V at tt, and 1.01 nA and 0.49 nA at ff_hot (DC runs
of one cell). The process has little DIBL, so the ratio at the 0.30 V floor is already 0.47 at ff_hot, and the
stretch row's 0.2 is out of reach by rail scaling alone. The whole array at the lock leaks about 1.7 nA at tt and
100 nA at ff_hot, far below the 3.4 uA that the string, regulator and detectors draw, so at 256 bits the calibration
saves less than it costs.

## Canary

Each set is the core cell at four times its widths behind a header whose gate sits on VSS. The '1' cell's high node
is disturbed by a core-type NMOS (0.8/0.13 um) whose gate sits on the set's tap, and the '0' cell's low node by a
core-type PMOS (3.2/0.13 um) whose source sits on the tap and whose gate and drain sit on that node. TRIM switches
both disturbs and the sinks, and the taps (0.26, 0.28, 0.29 and 0.30 V) have their own rhigh string, so no canary
current reaches VTGT. The sinks' NMOS is 0.15/4 um, so each selected sink draws under 0.15 of a reference unit at any
code and the bank no longer takes the loop's phase margin at the top codes. The bank draws 0.16 uA from VDD and 0.12 to
0.17 uA from VRAIL in active mode at tt, and 0.31 uA and 0.65 to 1.07 uA at ff_hot (`canary_current`, TRIM 0 to 3).

The block figures of set 0, from `signoff sim` of canary_dc and canary_step without mismatch (the DC trips at 3d94a9a,
the fs_hot step after the sinks were resized):

| Corner | VCTRL0 (V) | DC trip (V), '1' / '0' cell | Stepped trip (V) | FAIL after the CODE step (ns) | Search ends on | Lock (V) |
|---|---|---|---|---|---|---|
| tt | 0.258 | 0.277 / 0.277 | 0.160 (below the floor) | 667 | floor | 0.341 |
| ss_cold | 0.260 | 0.271 / 0.271 | no fail down to 0.154 | | floor | 0.340 |
| ff_hot | 0.238 | 0.269 / 0.255 | 0.263 (below the floor) | 270 | floor | 0.343 |
| sf_hot | 0.245 | 0.223 / 0.271 | 0.242 (below the floor) | 474 | floor | 0.342 |
| fs_hot | 0.257 | 0.347 / 0.347 | 0.342 (CODE 2) | 456.6 | canary fail at CODE 2 | 0.381 |

Only at fs_hot does the canary trip above the 0.30 V floor, and there it fails at the first code below its DC trip
within 457 ns, with its virtual supply 0.004 mV from settled. Elsewhere it trips below the floor and its DC trip stays
under 0.327 V, so the floor lock at 0.34 V sits 64 to 73 mV above it. With mismatch, set 3 reached a DC trip of
0.331 V at tt. An independent review of the rebuild (doc/design_review.rst, C1 to C7) found that its trip follows
the tap more than the core's DRV, which stays open in signoff/pending (canary_tracking).

## Budgets

| Budget | Planned | Measured |
|---|---|---|
| Standby current, tt | 4.4 uA | 4.33 uA (`standby`, clean-clone run at 824d068) |
| Wake-up current from VDD | 2 mA | 0.13 to 0.29 mA at the 12 retention runs that woke (clean-clone run at 824d068) |
| Rail climb at wake-up and at a reset | 0.2 V/ns | 0.034 to 0.077 V/ns (`switch_close`, `signoff sim` at 5c50154); 0.032 to 0.079 V/ns in the retention runs |
| Lock cycles | 71, or 76 with one step up | 71 and 76 in the FSM testbench; 65 to 71 on transistors (12 retention runs) |
| Rail ripple | 12 mV | 7.0 to 8.0 mV (`ripple`) |
| Loop phase margin | 55 degrees | 59.0 to 77.2 degrees with the canary bank, every TRIM value (`stability`, `signoff sim` after the sinks were resized) |
| VTGT step settling | 100 ns | 63 to 84 ns at tt, 99 to 195 ns at ss_cold (hand runs of the first cut) |
| VRAIL one-code step | 200 ns | 142 to 316 ns at tt, 209 to 532 ns at ss_cold (hand runs of the first cut) |
| Canary trip after the step | 350 ns | 457 ns at fs_hot, the corner where it trips above the floor (`canary_step`) |
| Detector resolve | 100 ns | 59 ns at tt, 104 ns at ss_cold (`detector`) |

## Simulation cost

The sign-off is budgeted in Newton iterations, because the same deck runs several times slower on some machines
than on others, and even on one machine under other load. The counts are ngspice's `rusage` figures (`rusage all`
ends every deck) from the clean-clone run at 824d068, which took 1,749,046 iterations in all and 75 minutes on 8
cores (its ngspice runs' elapsed times add up to 548 minutes), against the 1.4 million of the plan
(signoff/pending, iteration_budget).

| Bench | Runs | Newton iterations a run | Accepted points a run | In all | Cap |
|---|---|---|---|---|---|
| retention transient | 15 | 67,230 to 84,851 (the 12 runs that finished) | 16,485 to 17,433 | 932,761 | 45,000 a run |
| retention hold sweeps | 24, two at each of the 12 samples that woke | 837 to 25,583 | | 121,653 | 4,000 a sweep |
| function | 5 | 32,951 to 34,473 | 7,290 to 7,520 | 168,158 | 25,000 a run |
| ripple | 5 | 37,542 to 41,742 | 9,427 to 10,052 | 199,883 | 30,000 a run |
| standby | 1 | 40,594 | 9,703 | 40,594 | 35,000 |
| leakage | 1 | 47,693 | 11,629 | 47,693 | 40,000 |
| vref_missing | 2 | 31,690 and 32,457 | 7,073 and 7,130 | 64,147 | 20,000 a run |
| stability | 25 | 2,674 to 6,888 | | 109,894 | 30,000 in all |
| switch_close | 5 | 3,778 to 4,524 (two transients) | | 20,471 | |
| canary_step | 1 | 18,674 | | 18,674 | 20,000 |
| canary_dc | 4 | 4,965 to 8,172 | | 25,118 | 25,000 in all |
| logic | 1 | Icarus | | | |

The retention transient's 17,100 points at tt fall mostly in the search (about 108 a clock cycle), the read pass and
the step-limiting corners of the wake-up and the read. Eight of the 24 hold sweeps go over their cap: 12,355 to
25,583 iterations at ss_cold, where each of the four fell back at one point to gmin stepping, source stepping and the
transient operating point, 5,110 to 7,292 at fs_hot and 5,414 at ff_hot. The block benches canary_current,
detector, regulator_dc and array_block hold no row and are not run by `signoff run`.

## Use

The project needs these tools on the machine: ngspice with d_cosim and its Icarus bridge, Icarus Verilog, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

The host must hold RST_N low for at least six clock cycles at power-up, and VREF must be within its range before
SLEEP rises: both bias monitors release once NBIAS carries about 60 to 160 nA, which VREF reaches near 0.5 to
0.65 V, and a search started on a lower reference would lock too low. VREF is 1.000 V (100 Ohm in the benches), and
the rail targets (0.30 V at CODE 0 to 0.92 V at CODE 31) and the VCTRL taps scale with it.

CS, WE, A and D are not registered. They must be stable while CLK is high and until 100 ns after CLK falls, as in
the benches. An input that changes on the falling edge can write into the row just written.

| Command | What it does |
|---|---|
| `make sim` | the retention bench at typical, three mismatch samples, printing its figures |
| `make logic-bench` | the FSM's self-checking testbench in Icarus, with its reset cases |
| `make test` | the project's tests (pytest), then the whole sign-off run, `signoff run signoff/drips.toml`; this is what `.ci/run` calls |
| `make generated` | writes cells/drips_array.spice, the benches' start-state files and their clocks again from tools/ |

What is not met yet is listed in signoff/pending, which `make test` prints. Design failures met so far, with their
causes and fixes, are in doc/design_notes.md, and the review of the plan is in doc/design_review.rst.
