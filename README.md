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
| drips_string | cells/drips_string.spice | 100-unit rhigh string from VREF, five-level transmission-gate tree on CODE, VCTRL taps at 10, 30, 50 and 70 mV, NBIAS diode |
| drips_regulator | cells/drips_regulator.spice | NMOS-input 5T OTA, 2:1 feedback tap for CODE 16 to 31, PMOS pass device, NBIAS bleed, 5 pF cap_cmim, and a 40 um switch that ties VRAIL to VDD in active mode |
| drips_core | cells/drips_core.spice | connects the four leaf blocks, with estimated wire loads |
| drips_cal | rtl/drips_cal.sv, cells/drips_cal.spice | calibration FSM, run in ngspice through d_cosim and Icarus with kit buffer cells on every input and output |
| drips_macro | cells/drips_macro.spice | drips_core with drips_cal: the macro's ports |

The regulator has one port more than the plan: VSENSE, its feedback input, which drips_core ties to VRAIL. It
lets the stability bench break the loop between VRAIL and VSENSE.

## Results

Every figure comes from the schematic. Runs are `signoff sim signoff/drips.toml BENCH --corner CORNER` unless
named as hand runs of the same deck. The specification's rows and their limits are in signoff/drips.limits.toml.

| Row or budget | Limit | Figure | Run |
|---|---|---|---|
| function_tt (checkerboard read errors at CODE 10) | 0 | 0 errors | `function` in the clean-clone `make test` run |
| function, every corner | 0 | 0 errors at tt, ss_cold, ff_hot, sf_hot and fs_hot; hold rail 0.499 to 0.502 V | `function` in the clean-clone `make test` run, and hand runs of the deck |
| loop_phase_margin, CODE 0 / 31 | at least 45 deg | 62.9 to 84.0 deg over all five corners and both codes, worst at ss_cold CODE 0 | `stability` in the clean-clone `make test` run, array stand-in load |
| Regulator rail error over 32 codes (R5) | 10 mV | 1.67 mV at tt, at most 5.0 mV over all five corners | `regulator_dc`, each corner |
| Smallest OTA input-pair VDS (R5) | at least 100 mV | 426 mV at tt, 250 mV at fs_hot | `regulator_dc`, each corner |
| Canary trip at VCTRL 0.10 V, FAIL delay (R1) | 450 ns | 0.400 V, 282 ns at tt; 0.440 V, 518 ns at ss_cold | `canary_step` |
| Detector levels and current (R3) | 0.1 VDD / 0.9 VDD, 0.1 uA | 0.55 mV / 1.2 V, 105 nA at tt | `detector` |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs | `logic` in the clean-clone `make test` run |
| Lock cycles, FSM alone | 80 | 43 (fail at CODE 12), 67 (floor lock) | `logic` |
| Rail ripple, regulator and string (budget) | 12 mV | 4.0 mV (CODE 0), 3.8 mV (CODE 31) at tt | hand run, ripple on VDD |
| standby_current | at most 6 uA | 3.36 uA at tt (1.85 uA from VDD, 1.51 uA from VREF), rail 0.361 V after the lock | `standby` in the clean-clone `make test` run at 4d28499, `signoff sim ... standby --corner tt`, and hand runs of the deck with both clocks |
| retention_errors, tt | 0 | 0 in sample 1 (all 16 rows). Samples 2 and 3 read their first 12 and 11 rows right, then ngspice stopped with "timestep too small" at an address edge of the read pass (71.6 and 71.1 us) | hand runs of the deck at tt, samples 1 to 3 |
| lock_cycles, tt | 80 | 66, 62 and 60 (samples 1 to 3); calibrated rail 0.350, 0.379 and 0.400 V | the same hand runs; the FSM alone locks in 43 (fail at CODE 12) and 67 (floor lock) in `logic` |
| ripple_rail, ripple_trips, tt | 25 mV, 0 | 24.6 mV, 0 trips, schematic canary bank | hand run of the deck at tt |
| leakage_ratio (stretch, stated at ff_hot) | 0.2 | 0.186 at tt; not run at ff_hot | hand run of the deck at tt |

The function bench writes the checkerboard, holds it for 20 us in standby at CODE 10 (the rail settles at 0.501 V
at tt) and reads it back, with no error at any corner. Its host clock has a PWL corner every 50 ps through each edge
(tools/gen_clock.py), because with plain 1 ns edges ngspice's steps grew through the edge and either diverged or
accepted flipped cells (doc/design_notes.md). The retention bench starts from the checkerboard that the function
bench writes at every corner, searches, holds at the lock with the clock stopped, raises the rail and reads back,
with dense clock edges only in the read pass. The benches with the FSM (retention, ripple, standby, leakage) now
complete, since the whole-macro decks set the solver's pivot threshold to 1e-4 (doc/design_notes.md). Standby runs
in `make test`; retention and ripple, which run at 15 and 5 corner and sample pairs, are still capped there to keep
CI near 40 minutes (41.5 in the clean-clone run at 4d28499), so their rows stand in signoff/pending with the hand-run figures above.

## Budgets

| Budget | Planned | Measured |
|---|---|---|
| Standby current, tt | 3.4 uA | 3.36 uA (`signoff sim ... standby --corner tt`): 1.85 uA from VDD and 1.51 uA from VREF, with the FSM's buffers |
| VTGT step settling | 100 ns | 63 to 84 ns at tt, 99 to 195 ns at ss_cold to first come within 1 mV (hand runs) |
| VRAIL one-code step | 200 ns | 142 to 316 ns at tt, 209 to 532 ns at ss_cold (hand runs) |
| Canary trip after the step | 350 ns | about 280 ns at tt, 518 ns at ss_cold, detector included (`canary_step`) |
| Detector resolve | 100 ns | 59 ns at tt, 104 ns at ss_cold (`detector`) |
| Lock cycles | 66, or 72 with one step up | 67 for a floor lock in the FSM testbench; 66, 62 and 60 on transistors at tt (retention hand runs, samples 1 to 3) |
| CPU, one retention run | 6 min | 58 CPU-minutes at tt for the complete run (sample 1, 73.5 us, 20,811 accepted points), about 10 times the budget; samples 2 and 3 stopped after 53 and 55 |
| CPU, whole `signoff run` | 240 min | 228 CPU-minutes (user time of the whole .ci/run, pytest included) and 41.5 minutes on 8 cores, in the clean-clone `make test` run at 4d28499, with standby run in full and retention, ripple and leakage capped; retention and ripple in full would add about 1,050 (15 retention runs of about 58 minutes and 5 ripple runs of about 36) |

## CPU time

| Bench | CPU at tt | Note |
|---|---|---|
| detector | 8.7 s | |
| canary_step | 122.5 s | |
| regulator_dc | 46.7 s | |
| stability | 6.2 s | stand-in load for the array |
| logic | under 1 s | Icarus |
| function | 35 to 39 min | 39.5 us transient, 13,456 accepted points, 4.0 iterations a point, about 1 min of it the operating point (hand run of the deck with `pivrel=1e-4`, 39 CPU-minutes beside five other runs, 35 before the pivot change); 32 to 34 min at the other corners, 0 errors at each |
| retention | 58 min | 73.5 us transient from the written checkerboard, 20,811 accepted points (hand run, sample 1; samples 2 and 3 stopped at 71 us after 53 and 55 min); capped at one minute in `make test` |
| standby | 37 min | 52 us, 11,320 accepted points with plain clock edges (64 min with dense ones), hand run; runs in `make test` |
| ripple | 36 min | 52 us, 11,391 accepted points (64 min with dense edges), hand run; capped at one minute in `make test` |
| leakage | 45 min | 60 us, 13,234 accepted points (73 min with dense edges), hand run at tt; its row is at ff_hot, capped |
| vref_missing | 7.7 min | 8 us, hand run |
| whole `signoff run` in `make test` | 228 CPU-min, 41.5 min wall | clean-clone run of .ci/run at 4d28499 on 8 cores, standby in full (about 40 min of it beside the five function runs); two earlier runs with every FSM bench capped took about 235 to 250 CPU-min and 35 to 37 min wall |

The whole macro costs about 32 ms a Newton iteration in the transient (about 3,300 PSP devices, 11,400 equations)
and needs about 4 iterations an accepted point at reltol=1e-4, so the function bench's 32 access cycles and 20 us
hold take about 35 CPU-minutes. The block benches' figures are from the first cut's runs.

## Use

The project needs these tools on the machine: ngspice with d_cosim and its Icarus bridge, Icarus Verilog, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make sim` | the retention bench at typical, printing its figures; its one-minute cap (see CPU time) stops it before the read until retention runs in full |
| `make test` | the project's tests (pytest), then the whole sign-off run, `signoff run signoff/drips.toml` |
| `make generated` | writes cells/drips_array.spice, the benches' start-state files and their clocks again from tools/ |

What is not met yet is listed in signoff/pending, which `make test` prints. Design failures met so far, with their
causes and fixes, are in doc/design_notes.md, and the review of the plan is in doc/design_review.rst.
