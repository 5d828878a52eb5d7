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
                                           ▲ STBY                      ▲ CRST  ▲ TRIM          │
 CLK RST_N SLEEP ──► drips_cal (SystemVerilog FSM) ── CODE STBY CRST ◄──────────────────────────┘
                                           └──► LOCKED READY CAL_ERR
```

## Blocks

| Block | File | Contents |
|---|---|---|
| drips_array | cells/drips_array.spice (written by tools/gen_array.py) | 16 x 16 6T cells, precharge to VRAIL, write drivers, latch sense amplifiers, row decoder and word-line drivers on VDD, clock-phase timing |
| drips_canary_bank | cells/drips_canary_bank.spice | four sets of a '1' and a '0' canary behind PMOS headers at VCTRL with matched PMOS sinks, a word-line hold level that sets a defined disturb current, TRIM decode, bias monitor, eight detectors |
| drips_detector | cells/drips_detector.spice | PMOS-input subthreshold pair with a built-in offset, then an NMOS common-source stage to a rail-to-rail FAIL |
| drips_bias_monitor | cells/drips_bias_monitor.spice | a 400 um PMOS stack in strong inversion against an NBIAS mirror, buffered, so its output rises when NBIAS is absent; one in the bank forces FAIL, one in the regulator holds the pass device on |
| drips_string | cells/drips_string.spice | 100-unit rhigh string from VREF, five-level transmission-gate tree on CODE, VCTRL taps at 10, 30, 50 and 70 mV, NBIAS diode |
| drips_regulator | cells/drips_regulator.spice | NMOS-input 5T OTA, 2:1 feedback tap for CODE 16 to 31, PMOS pass device, NBIAS bleed, a 4 pF cap_cmim behind a 5 kOhm zero resistor and 1 pF directly on the rail, and a 40 um switch, driven by ISOLATE, that ties VRAIL to VDD in active mode, and a bias monitor that holds the pass device fully on while NBIAS is absent |
| drips_switch_driver | cells/drips_switch_driver.spice | one-sided gate drive of the rail switch: a strong pull-up, a 0.15/20 um pull-down and 0.3 pF to VDD, so the switch opens within a nanosecond and closes over about 100 ns |
| drips_core | cells/drips_core.spice | connects the leaf blocks, with estimated wire loads |
| drips_cal | rtl/drips_cal.sv, cells/drips_cal.spice | calibration FSM with Gray-coded CODE and the ISOLATE output, run in ngspice through d_cosim and Icarus with kit buffer cells on every input and output |
| drips_macro | cells/drips_macro.spice | drips_core with drips_cal: the macro's ports |

The regulator has one port more than the plan: VSENSE, its feedback input, which drips_core ties to VRAIL. It
lets the stability bench break the loop between VRAIL and VSENSE. The FSM has one output more than the plan:
ISOLATE, which rises with STBY and falls one clock cycle after it. Through the switch driver's slow gate it drives
the 40 um active-mode rail switch and the array's standby gating, so at wake-up the small pass device lifts the
rail to VDD first and the switch closes on a rail already there (soft wake-up). A reset clears STBY and ISOLATE
together, and the slow gate keeps that soft too. CODE has no reset: while STBY is low it walks to the top code one
bit a falling edge, so the host must hold RST_N low for at least six clock cycles at power-up. CODE leaves the FSM in Gray code and moves one code at a time, and the
string's selection tree has its leaves in reflected order, so every search step switches one select line.

## Results

The figures below come from the schematic, in the clean-clone run of `.ci/run` at c58add2 (a clone of
main with a read-only copy of the shared folder beside it, empty HOME, CI=true). In that run every bench ended and the run took 95 minutes; its verdict was SIGNOFF FAIL, because the retention rows, which
were not yet pending there, had no value at six samples. An asterisk marks the four samples whose hold sweep failed in that run, where
drips.post then printed no figure at all; their transient figures were read from that run's own data files with
drips.post's transient_figures, which the post has used since. "stop" is a run that stopped, "n/m" a figure not
measured. The specification's rows and their limits are in signoff/drips.limits.toml; wake_rush_current and the
vref_missing rows are the project's own.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_hot | State |
|---|---|---|---|---|---|---|---|
| function_tt, function (read errors at CODE 10) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| retention_errors, samples 1 to 3 | 0 | 0*, 0, 0 | stop, 0*, 0* | 0, 0, 0* | 0, 0, 0 | 0, stop, 0 | pending (ss_cold sample 1 and fs_hot sample 2 stop) |
| lock_cycles, samples 1 to 3 | 80 | 65*, 65, 69 | stop, 61*, 65* | 71, 71, 71* | 71, 71, 71 | 67, stop, 69 | pending (same) |
| calibrated rail (rail_v, V) |  | 0.4091*, 0.3975, 0.3593 | stop, 0.4354*, 0.3977* | 0.3511, 0.3411, 0.3412* | 0.3508, 0.3405, 0.3408 | 0.389, stop, 0.3598 | printed |
| wake_rush_current (mA) | 2 | 0.37, 0.39, 0.39 | 0.22, 0.22, 0.23 | 0.60, 0.63, 0.62 | 0.31, 0.33, 0.33 | 0.24, 0.25, 0.25 | pending (same) |
| worst core DRV (worst_drv_v, V) |  | n/m, 0.1377, 0.1277 | stop, n/m, n/m | 0.1276, 0.1326, n/m | 0.1579, 0.1628, 0.1579 | 0.213, stop, 0.1979 | printed |
| rail_margin (mV) | 60 to 250 | n/m, 260, 232 | stop, n/m, n/m | 223, 208, n/m | 193, 178, 183 | 176, stop, 162 | pending |
| rail_margin_tight (stretch) | 120 mV | | | | | | missed wherever measured, out of reach (below) |
| ripple_rail (mV) | 25 | 8.04 | 7.63 | 8.25 | 7.47 | 7.88 | met on the schematic bank |
| ripple_trips | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic bank |
| ripple_extracted_bank | 1 | 0 | 0 | 0 | 0 | 0 | pending, bank not drawn |
| standby_current (uA) | 6 | 3.39 | | | | | met |
| leakage_ratio (stretch) | 0.2 | | | 0.355 | | | missed, out of reach |
| loop_phase_margin (deg), CODE 0 / 31 | 45 | 64.3 / 71.9 | 62.1 / 70.0 | 59.0 / 69.5 | 60.9 / 72.5 | 69.4 / 77.2 | met, array and canary bank as the load |
| loop_phase_margin_budget (deg), worst of CODE 0, 15, 16, 20, 31 | 55 | 64.3 | 61.2 | 59.0 | 60.9 | 68.8 | met |
| vref_missing_cal_err, _rail, _locked, _errors | 4 cycles, 0.99, 0.1 V, 0 | 3.0, 0.9944, 0.84 mV, 0 | | 3.0, 0.9941, 1.06 mV, 0 | | | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | | | met |
| switch_close_current (mA), reset in standby | 2 | 0.188 | 0.126 | 0.288 | 0.418 | 0.127 | met (`signoff sim` at 5c50154) |
| switch_close_slew (V/ns), reset in standby | 0.2 | 0.058 | 0.038 | 0.077 | 0.040 | 0.034 | met (`signoff sim` at 5c50154) |
| wake_slew (V/ns), SLEEP wake-up | 0.2 | 0.058 | 0.038 | 0.077 | 0.040 | 0.034 | met (`signoff sim` at 5c50154) |

The function bench writes the checkerboard, holds it for 20 us in standby at CODE 10 and reads it back. The
retention bench starts from that written checkerboard, searches from the top code, holds at the lock with the clock
stopped, wakes the macro and reads every row once READY has risen. Every host input moves 100 ns after a falling
clock edge, every repeating source is a PWL, and where the array is read or written the clock and address edges
have five segments (tools/gen_clock.py writes them). The stability bench loads the regulator with the array, its
cells held in the written checkerboard (benches/stability_hold.inc), and with the canary bank on the rail, the string's
taps and NBIAS, and gives no figure unless every core cell is split by at least 0.8 of the rail. Each run sets the
four TRIM values in turn and prints the worst phase margin over them. The stability rows above come from
`signoff sim` of that bench at each corner, with the canary sinks resized (design notes, "Canary sinks on the
regulator's loop"); over every corner, code and TRIM value the margin is 59.0 to 77.3 degrees and the crossover
2.7 to 12.0 MHz.

### Hold sweep and margin

After each retention run its post script (drips.post) runs two more ngspice runs of the same deck, one for the
checkerboard and one for its inverse, with the deck's control block replaced by a DC sweep of the macro's supply
from 0.40 to 0.06 V in 5 mV steps (benches/retention_sweep_checkerboard.ctl and retention_sweep_inverse.ctl). The
instances, their order and the seed are those of the transient, so every cell has the same mismatch draw (a pytest
case on a small deck shows the draws equal, including a device drawn after the last cell). VREF is held at 0 V, so
the bleed, the OTA tail and the canary sinks are off, and d_cosim holds STBY and ISOLATE low, so the pass device and
the rail switch are on. Because both are in subthreshold across the DRV range, a bench conductance of 1 mS ties
VRAIL to the swept supply; each sweep fails unless VDD minus VRAIL stays under 5 mV. Bench pulls hold every cell's
written data above 0.35 V and are exactly zero below, and each sweep fails unless every cell is split by more than
0.9 of the supply, with its written sign, at 0.35 V. The canaries and the column output latches are held through
the sweep, because the first of them to lose its state made the solver's gmin stepping reset every core cell.

A sweep is read down to the first cell that loses its data, whose DRV is that data's highest. There the solver may
reset the other cells or stop a few points lower, and drips.post accepts only that stop message, below the first
lost cell. So the sweeps give the highest DRV of each data (worst_drv_v, the higher of the two), not every cell's.
margin_mv is the calibrated rail (rail_v, read at the end of the hold) less worst_drv_v.

In the clean-clone run of `.ci/run` at 33acbff (schematic), with the rebuilt canary in the macro, the search ended
on the floor lock (0.338 to 0.342 V) at tt, ff_hot, sf_hot and fs_hot sample 1, and on a canary fail at fs_hot
samples 2 and 3 (0.396 and 0.401 V). The hold sweeps put the worst core DRV at 0.133 to 0.143 V at ff_hot and tt,
0.158 to 0.163 V at sf_hot and 0.208 to 0.228 V at fs_hot, so the margin is 113 to 210 mV at the 11 samples where it
was measured, inside the 60 to 250 mV limits. Not measured: ss_cold samples 1 to 3, whose transients stop with
"timestep too small" at the wake-up (61.25 to 65.25 us), and tt sample 1, whose hold sweep stopped at 0.150 V before
any cell lost its data. rail_margin stays pending with these figures. With the first-cut canary, the clean-clone run at c58add2
gave 162 to 260 mV.

The tight stretch row (at most 120 mV) is out of reach wherever the worst DRV is under 0.22 V, because no lock can
sit below CODE 2 (0.34 V): the floor lock alone gives 0.34 V less 0.128 to 0.213 V, 127 to 212 mV.

Leakage. One bit cell leaks 24 pA at 1.2 V and 6.5 pA at 0.34 V at tt, and 1.01 nA and 0.49 nA at ff_hot (DC runs
of one cell). The process has little DIBL, so the ratio at the 0.30 V floor is already 0.47 at ff_hot, and the
leakage bench reads 0.355 (99 nA at the lock against 280 nA at 1.2 V). The stretch row's 0.2 is out of reach by
rail scaling alone. The whole array at the lock leaks about 1.7 nA at tt and 100 nA at ff_hot, far below the
3.4 uA that the string, regulator and detectors draw, so at 256 bits the calibration saves less than it costs.

## Canary

The macro carries the canary that fails by the core's own mechanism: each set is the core cell at four times its
widths behind a header whose gate sits on VSS, the '1' cell's high node is disturbed by a core-type NMOS
(0.8/0.13 um) whose gate sits on the set's tap, and the '0' cell's low node by a core-type PMOS (3.2/0.13 um) whose
source sits on the tap and whose gate and drain sit on that node. TRIM switches both disturbs, and the taps (0.26,
0.28, 0.29 and 0.30 V) have their own rhigh string so that no canary current reaches VTGT.

The first-cut canary, which the macro carried before (kept in the history at 639d8ff), had a fixed disturb current
through the hold-vector access devices, so it failed when its header and pull-up could no longer source that
current: a PMOS threshold monitor, not a replica of the core's failure, tripping near 0.36 V (DC) at ss_cold. The
rebuilt canary was first taken out of the macro because the retention bench's operating point failed with it; that
deck still carried the hold sweeps' rail tie and keepers, and without them the same samples converge (design notes,
"Canary that tracks the core"). The block figures, from `signoff sim` of
canary_dc and canary_step at 3d94a9a without mismatch, set 0 (the set that TRIM = 0 selects):

| Corner | VCTRL0 (V) | DC trip (V), '1' / '0' cell | Stepped trip (V) | FAIL after the CODE step (ns) | Search ends on | Lock (V) |
|---|---|---|---|---|---|---|
| tt | 0.258 | 0.277 / 0.277 | 0.160 (below the floor) | 667 | floor | 0.341 |
| ss_cold | 0.260 | 0.271 / 0.271 | no fail down to 0.154 | | floor | 0.340 |
| ff_hot | 0.238 | 0.269 / 0.255 | 0.263 (below the floor) | 270 | floor | 0.343 |
| sf_hot | 0.245 | 0.223 / 0.271 | 0.242 (below the floor) | 474 | floor | 0.342 |
| fs_hot | 0.257 | 0.347 / 0.347 | 0.342 (CODE 2) | 457 | canary fail at CODE 2 | 0.381 |

Only at fs_hot does the rebuilt canary trip above the 0.30 V floor, and there it fails at the first code below its
DC trip within 457 ns, with its virtual supply within 0.01 mV of settled. Elsewhere it trips below the floor and its
DC trip stays under 0.327 V, so the floor lock at 0.34 V sits 64 to 73 mV above it. Against the worst core DRVs of
block runs (0.114, 0.126, 0.122, 0.150 and 0.198 V) these locks are 183 to 227 mV above the core. With two mismatch
samples, set 0 at fs_hot failed at CODE 0 (lock 0.348 V) and at CODE 2 (lock 0.380 V), and set 3 reached a DC trip
of 0.331 V at tt. An independent review of the rebuild (doc/design_review.rst, C1 to C7) found its '0' disturbs
loading the reference string, which the separate tap string and the TRIM switches now prevent, and that its trip
follows the tap more than the core's DRV.

## Budgets

| Budget | Planned | Measured |
|---|---|---|
| Standby current, tt | 3.4 uA | 3.36 uA (`standby`) |
| Wake-up current from VDD | 2 mA | 0.22 to 0.63 mA (`retention`, all 15 runs) |
| Lock cycles | 71, or 76 with one step up | 71 and 76 in the FSM testbench; 59 to 71 on transistors |
| Rail ripple | 12 mV | 7.4 to 8.2 mV (`ripple`) |
| Loop phase margin | 55 degrees | 59.0 to 77.3 degrees with the canary bank, every TRIM value (`stability`) |
| VTGT step settling | 100 ns | 63 to 84 ns at tt, 99 to 195 ns at ss_cold (hand runs of the first cut) |
| VRAIL one-code step | 200 ns | 142 to 316 ns at tt, 209 to 532 ns at ss_cold (hand runs of the first cut) |
| Canary trip after the step | 350 ns | about 280 ns at tt, 518 ns at ss_cold (`canary_step`, first cut) |
| Detector resolve | 100 ns | 59 ns at tt, 104 ns at ss_cold (`detector`) |
| Newton iterations, one retention run | 50,000 | 58,200 to 80,300 for the transient and 7,000 to 82,300 for its hold sweeps (c58add2) |
| Newton iterations, one function run | 30,000 | 32,600 to 34,500 (c58add2) |
| Newton iterations, whole `signoff run` | 1.2 million | 1.37 million at 0d96bc8; the run at c58add2 had not finished when this was written |

## Simulation cost

Whole-macro budgets are kept as counts, because the same deck runs several times slower on some machines than on
others, and even on one machine under other load. The counts are ngspice's `rusage` figures (`rusage all` ends
every whole-macro deck) from the clean-clone run at 0d96bc8. One Newton iteration of the whole macro (11,574
equations, about 3,300 PSP devices) cost about 19 ms in that run and 6.3 ms in the `signoff run` of a05c0f7 on the
same machine with less load beside it. Each bench's `minutes` in signoff/drips.toml leaves room for a run three
to four times slower than the slower of the two.

| Bench | Runs | Simulated | Newton iterations a run | Accepted points a run | CPU a run, 0d96bc8 / a05c0f7 |
|---|---|---|---|---|---|
| function | 5 corners | 39.5 us | 32,600 to 34,500 (c58add2) | 8,500 to 8,910 (c58add2) | 197 to 215 s in a05c0f7 |
| retention | 5 corners x 3 samples | 72 us, then two DC sweeps | 58,200 to 80,300, and 7,000 to 82,300 for the sweeps (c58add2) | 14,000 to 15,200 (0d96bc8) | 1,120 to 1,230 s / 360 to 431 s for the transient |
| ripple | 5 corners | 52 us | 36,700 to 40,100 | 9,260 to 9,740 | about 710 s / 204 to 246 s |
| standby | tt | 52 us | 38,800 | 9,330 | 711 s / 164 s |
| leakage | ff_hot | 60 us | 45,900 | 11,320 | 823 s / 197 s |
| stability | 5 corners x 5 codes | 4 TRIM values x 2 AC runs, each with its operating point | 2,710 to 9,520 (107,254 in all, budget 30,000) | | 22 to 149 s on one machine |
| logic | 1 | Icarus | | | under 1 s |
| whole `.ci/run` | | | 1.37 million | | 429 CPU-minutes and 63.5 minutes on 8 cores / 110 and 20 |

In the search every clock edge costs about 30 accepted points while the kit buffers that pass it switch in 10 ps
steps, and every FSM output event about 35 more, so a two-cycle search step takes about 200 points. The host's
clock stops from 42 us until the wake-up, the read strobe is a B source that sets no breakpoint, and the clock
edges last 100 ps. The block benches canary_step, canary_dc, detector, regulator_dc and array_block hold no row and
are not run by `signoff run`. canary_step and canary_dc were run with `signoff sim` on the rebuilt canary (Canary,
above), the detector bench with the bias monitor at every corner, and the other figures come from hand runs of the
first cut.

## Use

The project needs these tools on the machine: ngspice with d_cosim and its Icarus bridge, Icarus Verilog, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make sim` | the retention bench at typical, three mismatch samples, printing its figures (6 to 21 CPU-minutes a sample on the machine of the cost table, by its load) |
| `make test` | the project's tests (pytest), then the whole sign-off run, `signoff run signoff/drips.toml` |
| `make generated` | writes cells/drips_array.spice, the benches' start-state files and their clocks again from tools/ |

What is not met yet is listed in signoff/pending, which `make test` prints. Design failures met so far, with their
causes and fixes, are in doc/design_notes.md, and the review of the plan is in doc/design_review.rst.
