# Design notes

Each entry is a design failure met while building the first cut, with its cause and its fix or its state. Figures
come from the schematic at tt unless said otherwise, and name the run that showed them.

## Array

- **A parameter named `ln` broke the netlist.** ngspice read it as its `ln()` function ("Undefined parameter [l]").
  The gate subcircuits now take `length`.
- **Benches crawled at 0.5 ns steps.** `tran 0.5n` also sets the largest step. The benches give `tran 10n` or
  `tran 20n` and let breakpoints place the edges.
- **Cells powered up metastable.** Without mismatch the 256 cells sit at Q = QB = 0.44 V in the operating point,
  draw about 270 uA and pull the rail to 0.93 V. Every transient bench now starts the cells from `.ic` files
  (benches/core_start.inc and the macro's, written by tools/gen_start.py), which the operating point holds.
- **Weak write.** With pull-down-only drivers the high bit line floated and the flipping cell dragged it to 0.47 V.
  A PMOS pull-up stack to VRAIL now holds the high side.
- **Transients stopped with "timestep too small" at clock edges.** Partly fixed, see the whole-macro section
  below. The array bench still carries `trtol=1` with `itl4=100` from the first cut.

## Canary bank and detector

- **Matched sink alone is far too slow.** A leakage-driven canary 20 mV below its DRV flipped after 12 to 18 us at
  tt (hand run). A word-line hold level of about 0.20 V, from an NMOS diode mirrored off NBIAS, gives each access
  device a defined disturb current of 7 to 8 nA, and the canary then flips in 0.20 us.
- **Disturb current too large.** The first hold level came out at 0.239 V (about 30 nA a device) because the long
  mirror carried more than its ratio. A 2:1 PMOS mirror gives 0.201 V.
- **Detector drew 218 nA.** Its long-L reference carried twice the estimate. L = 10 um and a doubled load give
  105 nA at tt.
- **Rewrite failed at ss_cold.** Pulling only QB low, against the disturb current, brought Q to 0.18 V in 250 ns.
  An NMOS ties Q to its own virtual supply during reset, which also stops Q being kicked to -0.17 V through the
  overlaps.
- **PMOS reset pull-up coupled the virtual supply down** by about 0.2 V through its gate-to-well capacitance. It
  was removed for the NMOS tie above.
- **Grounding the word line during reset** left the hold level 16 mV low for 700 ns and raised the FAIL delay to
  497 ns. The word line now stays at its hold level during reset.
- **Canary still slow at ss_cold.** Open. FAIL rises 518 ns after the step (budget 450 ns), and the canary fails in
  a hold 20 mV above its stepped trip, so the stepped trip lags the DC trip by at least a code.

## String and regulator

- **VTGT stuck at 1.0 V.** The last string unit ended on a floating node. It is tied to VSS.
- **OTA tail starved at CODE 0.** A series STBY switch at the tail's source left under 60 mV at ss_cold. The switch
  sits on the tail's gate.
- **Rail ripple of 28 to 39 mV.** VDD coupled about 18 mV into VTGT through the tree's switch gates and wells. The
  code drivers and wells moved to a filtered supply (0.5 MOhm rhigh, 2 pF cap_cmim). Ripple is now 3.7 to 5.9 mV at
  tt, ss_cold and ff_hot (hand runs).
- **A 150 fF capacitor on VTGT made settling worse** (340 to 1700 ns at ss_cold). It was removed.
- **Phase margin 42.5 degrees at CODE 0.** The OTA output pole sat near 2.5 MHz, under the crossover. A 5 kOhm
  rhigh in series with the rail capacitor adds a zero near 6 MHz; margins are now 62.9 to 84.0 degrees (`stability` in the clean-clone `make test` run).
- **37 uA in active mode.** The unbiased pair and mirror fed the pass gate's pull-down. A transmission gate now
  isolates the OTA output in active mode and the mirror is pulled up, which leaves 1.41 uA.
- **Rail step at ss_cold settles in 510 to 530 ns** against 200 ns. Open. NBIAS follows the resistor corner, so
  the bleed is only 0.36 uA and the rail slews at about 0.05 V/us.
- **regulator_dc as a DC sweep needed gmin and source stepping at every code** and ran past 8 minutes at ss_cold.
  It is a 48 us transient that steps the codes with a 1.5 us dwell, which matched the DC sweep within 0.1 mV.

## Whole-macro simulation

These were found with hand runs of the function deck at tt (schematic, one thread) and with small copies of the
array that tools/gen_array.py writes when its ROWS and BITS are changed.

- **Unselected cells flipped, and Newton diverged, at clock edges.** Fixed. In every whole-macro run the trouble
  came on the host clock's edge. The plain 1 ns edge is one PWL segment, so ngspice's steps grew to 200 to 400 ps
  inside it, and the attempt that covered the host buffer's switching point either diverged or converged with
  unselected cells on their other side. A diverged attempt is never recovered, because the retries start from its
  iterate (see the whole-macro section of the known issues). The function deck at tt flipped every 0 cell of the
  even rows in one 118 ps step at 32.25 us with every word line low, and read 56 errors. With VDD behind 1 Ohm the
  same deck stopped at 1.25 us in 1 CPU-minute whatever the solver settings (KLU or Sparse, `pivrel` 0.1 to 1,
  `itl4=100`), and the failing step moved nothing in the macro but the host buffer's input. That deck passed when
  the clock's edges had a corner every 50 ps, because a PWL corner is a breakpoint and ngspice starts each segment
  with a step of a tenth of its length. tools/gen_clock.py writes the function bench's clock that way
  (benches/clock_function.inc; the FSM benches' clocks are in the next section). The function deck then read 0
  errors at tt, ss_cold, fs_hot, sf_hot and ff_hot (hand runs of the deck, 34 to 36 CPU-minutes each), and again
  0 at every corner with `pivrel=1e-4` (32 to 39 CPU-minutes).
- **What did not cure the flips.** `chgtol=1e-17`, which makes the truncation test see femtocoulomb cell nodes,
  stopped with "timestep too small" at 7.75 us (`reltol=1e-4`) and 33.75 us (`reltol=1e-3`, after three wrong rows).
  Smooth B-source edges, which have no breakpoints, failed at the same 1.25 us edge as the plain ramp. With the
  dense clock, `reltol=1e-3` read 96 errors at tt, so the benches keep `reltol=1e-4`, set once in
  benches/macro_options.inc.
- **VRAIL swung 0.85 to 1.26 V in every access cycle.** In a two-row, 16-column copy with the real 2 um pass device
  and the rail capacitor behind its 5 kOhm zero resistor, the bitline precharge pulled the rail 350 mV below VDD. A
  40 um PMOS from VDD to VRAIL, on while STBY is low, holds it between 1.13 and 1.21 V (hand runs). The switch is
  off in standby and adds its leakage to the pass current.
- **VDD behind 1 Ohm.** Before the clock fix, a 1 Ohm supply made the function deck stop at 1.25 to 7.75 us and 10
  mOhm at 36.25 us. The benches feed VDD through 1 mOhm, which stands for the chip's power grid at the macro's pins.
- **The operating point took 85 s.** ngspice clears the matrix row of every `.ic` node by looking up all of the
  circuit's 11,400 nodes on every iteration, so each operating-point iteration cost about 260 ms against 32 ms in
  the transient. Pinning one node of each latch and starting with gmin stepping (`noopiter`) brought it to about 60
  s.

## Calibration FSM and its benches

- **Outputs unknown at time zero in the reset test.** With RST_N low from the first instant there is no falling
  edge, so the asynchronous reset did not act before the first clock edge. The testbench asserts reset with an
  edge, as a host does; d_cosim holds the FSM's outputs at zero until its first step either way.
- **Icarus reads `$isunknown` of a concatenation wrongly.** Icarus 13 returned 1 for `$isunknown({a, b})` with every
  bit known. The reset test uses a reduction XOR compared with `1'bx`.
- **d_cosim cannot be restarted.** `alterparam` with `reset` stops with "This VVP simulation has already run and can
  not be reused", so one run cannot hold two hold sweeps with different nodesets. The inverse-data sweep is open.
- **The input bridges could pass X to the FSM.** The adc_bridge reads X between its two thresholds (0.3 and 0.7
  VDD), and Verilog counts both 0 to X and X to 1 as rising edges, so a slow edge could clock the FSM twice. The
  bridges now switch at 0.5 VDD. No double step was seen in a run; none of the FSM benches had reached a search.
- **A registered rewrite does not fit a two-cycle step.** The rewrite of each search step starts at the edge that
  records FAIL, so registering CRST a cycle later would make every step three cycles (about 96 to the worst
  lock). CRST at a step's start is gated by the recorded FAIL bit itself, glitch-free because that bit and the step
  flag change only at that edge; only this path has half a cycle, not a whole one, to resolve.
- **Icarus 13 miscounts `$countones` of an expression** (10 for a one-bit XOR on its first call). The testbench
  counts bits with its own function.
- **The macro benches with the FSM crawled at CODE steps.** Fixed with `pivrel=1e-4` in the shared option include.
  In the first 1.5 us of the retention deck with the FSM's outputs replaced by fixed sources, a CODE step at 0.5 us
  from 31 to 30, or bit 4 alone from 0 to 16, ran in about 2 CPU-minutes, but steps that move bits 0 to 3 and start
  or end below CODE 16 crawled: 0 to 1 and 0 to 15 passed 24 CPU-minutes unfinished, 16 to 15 and 12 to 11 passed
  12, and 0 to 31 (the step the FSM makes when it leaves reset, since d_cosim holds its outputs at zero before)
  passed 30. With the 100 string units as ideal 10 kOhm resistors the 12 to 11 step ran in 2.2 CPU-minutes, and
  copies of the rhigh model without its thermal or its junction capacitances crawled as before.
  The string and regulator alone, with CODE stepped 12 to 11 by ideal sources, showed the same crawl in 18 CPU-s
  for 10 ns after the step: 296 time points, 60 rejected, 20 Newton iterations a point, steps cycling 22, 44 and 89
  ps. The same deck with Sparse in place of KLU, or with KLU and `pivrel` at 1e-4 or below, took 90 points, 7
  rejected and 3 iterations a point; `pivrel=0.1` ran past 5 minutes. `itl4` (3, 10 or 100), `trtol=1`, `vntol`,
  the rhigh temperature coefficients, its thermal conductance and its contact resistance changed nothing, and
  `abstol=1e-9` or trapezoidal integration only halved the iterations.
  Only the units between the taps that the tree switches (T30 to T61) mattered: rhigh there and ideal resistors
  elsewhere crawled, the reverse did not. The crawl follows the solver's pivot threshold (default 1e-3) once the
  switches' charge kicks those taps. With `pivrel=1e-4` on the whole macro, the 12 to
  11 step ran in 3.0 CPU-minutes and 0 to 31 in 2.7, both with VTGT settled at the right tap (0.520 and 0.600 V).
- **The retention bench moved its addresses and data through the whole run.** Fixed. Its address and data sources
  were free-running pulses, so through the search and the hold the host buffers and the array's address decoders
  switched twice a microsecond, 40 time points an edge, and the hand run at tt (sample 1, with `pivrel=1e-4`)
  stopped with "timestep too small" at one of those edges, 32.1 us into the run, after 60 CPU-minutes and 21,151
  points. The search itself had run correctly to then: VRAIL came down 20 mV a code every two cycles from 0.915
  V to 0.529 V. The sources now pulse only through the read pass.
- **Dense clock edges cost 100 time points each.** In the same run 400 of the 650 points a microsecond sat inside
  the 1 ns clock edges (five points in each 50 ps segment, because ngspice starts each segment at a tenth of its
  length), and the circuit's own response added 10 to 40 points after an edge. Outside the read and write passes
  the clock reaches only the FSM and the gated access logic. A copy of the retention deck with plain 1 ns edges
  outside its access passes stopped with "timestep too small" at the first clock edge (250 ns, reset still low,
  cells starting from the inverse data); the same deck started from the written checkerboard passed that edge.
  The standby, ripple and leakage benches with plain edges gave the same figures as with dense ones (3.356 uA,
  24.6 against 24.4 mV, 0.186) in 36, 36 and 45 CPU-minutes against 64, 64 and 73 (hand runs at tt), so their
  clock, benches/clock_macro.inc, now has plain edges, and the retention bench's clock has dense edges only
  through its read pass.
- **The retention bench's host sat on the macro's supply node.** Its buffers and loads were on VDD, which is
  behind 1 mOhm, while every other macro bench gives them their own supply. All three of its failed runs stopped
  with "timestep too small" at a plain 1 ns edge of a host buffer (the first clock edge at 250 ns, naming node
  vdd, and address edges at 32.1 us and at 67.6 us in the read pass). The host and loads now sit on their own
  bench supply. Open: with that change sample 1 at tt read all 16 rows right (58 CPU-minutes), but samples 2 and
  3 still stopped with "timestep too small" at address edges of the read pass (71.6 and 71.1 us), after 12 and
  11 right rows. The function bench reads with the same plain address edges at every corner; what differs in the
  retention read is the rail just raised from standby and the FSM on the clock.

## Whole-macro runs at every corner

Found with `signoff sim signoff/drips.toml retention --corner C --samples 2` on copies of the tree, schematic, one
thread a run. Counts are ngspice's `rusage` figures; CPU seconds are from one machine and scale with it.

- **RST_N and SLEEP moved on a falling clock edge.** RST_N rose at 0.5 us and SLEEP fell at 60 us, both exactly on
  falling edges, and the ss_cold run stopped 2 ns after the first. Every host input now moves 100 ns after a
  falling edge (RST_N at 0.6 us, SLEEP at 1.6 and 60.1 us) in every macro bench.
- **Closing the 40 um rail switch on a standby rail.** Runs stopped at 61.25 us, where STBY fell and the switch and
  the pass device lifted VRAIL and every cell node from about 0.35 V to VDD at once. The switch now has its own
  FSM output, ISOLATE, which falls one clock cycle after STBY, and the array leaves its standby gating with it. The
  pass device alone lifts the rail, drawing at most 0.40 mA from VDD at tt and 0.63 mA at ff_hot (rush_ma, clean-clone
  run of 0d96bc8); the retention bench prints the figure and the project row wake_rush_current holds it under 2 mA.
- **A `pulse` source lost a breakpoint.** At 71.6 us the address source's period count rounded down, its edge set
  no breakpoint and the read ran to NaN after a step across the whole edge. Every repeating source of the benches
  is now a PWL written by tools/gen_clock.py: clocks, addresses, data and the ripple. The read strobe is a B source,
  which sets no breakpoints, because the circuit never sees it.
- **Several CODE bits switching at once diverged in the string's tree.** The FSM now drives CODE in Gray code and
  moves it one code at a time, so every step switches one select line; the tree's leaves are wired in reflected
  order. The FSM's output bridges have 100 ps edges, so the kit buffers behind them set the slopes. The ss_cold
  runs that stopped at a CODE step pass every step.
- **Plain clock edges in the read pass.** With every source a PWL, plain 1 ns edges carried the search, the hold
  and the wake-up at every corner tried, but tt sample 2 still stopped at a falling clock edge 0.3 ns in, in the
  read pass (64.5 us). Edges with a corner every 200 ps through the read pass run through it, at 82,000 iterations
  against 87,000 with a corner every 50 ps.
- **A 100 ns step ceiling stepped across a slow canary flip.** With `tran 20n 72u 0 100n` fourteen of fifteen
  retention runs completed, but fs_hot sample 3 stopped at 31.37 us, in the middle of a search step, where the '0'
  canary was regenerating slowly (QL from 5 to 14 mV over 120 ns) and the step had grown to 61 ns. The same deck
  with a 50 ns or a 20 ns ceiling ran to the end; the benches with the FSM keep the 20 ns that `tran 20n` sets.
- **Faster host clock edges moved a canary fail at ss_cold.** With 100 ps clock edges ss_cold sample 1 locked in 74
  cycles instead of 67 at the same rail (0.387 V): FAIL pulsed for 25 ns at a clock edge at 32.75 us and the
  canary failed again in the confirm. The canary's sensitivity to the clock is left to its rebuild.
- **Where the points go.** In the search every clock edge costs about 30 accepted points inside its 1 ns ramp and 7
  more after it, because the kit buffers that pass the clock switch at about 10 ps steps under reltol=1e-4, and
  each FSM output event adds 35 more: about 240 points a microsecond. With the host clock running through the hold
  every source corner still restarted the step, 74 points a microsecond with nothing switching; the host clock now
  stops from 42 us until the wake-up.
- **Looser tolerances cost more.** reltol=3e-4 and 1e-3 each stopped in the read pass (64.50 and 64.75 us) after
  more Newton iterations than the whole run takes at 1e-4, and trtol raised to 30, or xtrtol to 700, stopped there
  too (66.25 and 65.75 us). On the first 8 us of the retention deck (10,522 iterations at the settings kept),
  trapezoidal integration saved 11%, xtrtol=14 7%, the host's clock gating in XSPICE gates 12% and 100 ps host
  clock edges 15%; maxord=3 changed nothing. An `option` command between `stop` and `resume` did not change the
  running analysis. On whole runs, 100 ps clock edges and xtrtol=14 together took a retention run from 81,500 to
  62,300 iterations (tt sample 2), but a plain 1 ns address edge then stopped ss_cold sample 1 at 67.10 us in the
  read pass, so the address and data edges have five segments too. The whole sign-off run went from 1.77 to 1.37
  million iterations, still over the 1.2 million budget (signoff/pending).

## Rail ripple and stability with the array

Found by hand runs of scratch decks of drips_core without the FSM and then with `signoff sim` of the ripple and
stability benches at every corner.

- **Ripple spikes at the supply edges.** The 12 to 15 mV spikes that set 24.7 mV at tt and 28.8 mV at ss_cold come
  in the first nanoseconds after each 1 ns edge, before the rail capacitor behind its 5 kOhm zero resistor can
  act. A fifth of the capacitor (1 pF cap_cmim) now sits directly on VRAIL and 4 pF behind the resistor, which keeps
  the zero and the area. The whole-macro ripple bench reads 7.4 to 8.2 mV at the five corners.
- **The stability bench could not hold the array's cells.** In the AC operating point the cells sit at their
  metastable point: gmin stepping drops nodesets, and direct Newton ended in NaN in the array's logic. Each cell's
  low node now has a bench pull to VSS that acts only while the cell is split by less than half the rail, so it
  carries no current and adds no admittance at the written levels, and the bench fails unless every cell is split
  by at least 0.8 of the rail in the operating point and moves as a written cell in both AC runs.
- **The old stand-in bench lost its operating point at tt CODE 0** once CODE was Gray-coded ("Transient op failed"
  in the sign-off run of a05c0f7); the bench with the real array converges at every corner and code.

## Canary that tracks the core

Found while rebuilding the canary (block runs of one set and `signoff sim` of canary_step and canary_dc), in an
independent review of the rebuild (doc/design_review.rst, C1 to C7) and in whole-macro runs. The rebuild is in the
history (commit 3d94a9a and its merge 9e295e2) and not in the macro, for the last reason below.

- **Disturb and header on one VCTRL were too slow.** With the disturb gates and the header gate on the same tap the
  virtual supply sat near VRAIL less 0.2 V and a canary 20 mV below its trip flipped in 0.9 to 1.9 us. The headers'
  gates now sit on VSS and the tap sets the disturb alone.
- **A core-size canary was slow against the detector's gate load** (352 ns 20 mV below the trip at fs_hot, 274 ns at
  twice the core widths). The canary is the core cell at four times its widths (215 ns).
- **A PMOS disturb with its gate low drove the string.** A flipped '0' node pushed microamps back into its tap and
  lifted every tap, VTGT included (VCTRL0 read 0.367 V for 0.20 V). The '0' disturb's gate now sits on the node it
  disturbs, so it conducts only from the tap into the node.
- **The '0' disturbs loaded the reference string.** Each written '0' canary draws its disturb current from its tap:
  0.7 to 77 nA for set 0 and up to 608 nA for all four sets at ff_hot, which pulled VTGT at CODE 0 down by 2 to
  84 mV and shrank the floor lock to 0.27 V at ff_hot (review finding C1). The '0' disturbs are switched by TRIM with
  the '1' disturbs, and the VCTRL taps have their own rhigh string, so VTGT sees no canary current.
- **Four banks on one string in the step bench.** The first step bench loaded each tap four times over, so its trips
  were not the macro's. canary_step and canary_dc now run one bank for each TRIM value in turn.
- **The step bench's operating point was singular** ("timestep too small" at 0.40 us at tt, after singular-matrix
  warnings on canary nodes). The bench now holds CRST high from the start, so the operating point has every canary
  written, and seeds its operating point.
- **The DC trip bench's `.nodeset` did not hold the written canaries**, so several trips read the sweep's start
  value. Its canaries now start from bench pulls that are off over the trip range, and the bench fails unless every
  canary starts with its written sign.
- **Set 3 on a 0.32 V tap was unsafe.** Its DC trip was 0.331 V at tt while it failed only at CODE 0, 9 mV under
  its own trip, and 0.335 V at ss_cold, where it never failed. Sets 2 and 3 moved to 0.29 and 0.30 V; with mismatch
  set 3 still reached 0.331 V at tt (canary_dc, sample 1).
- **The rebuilt canary stopped the whole macro's operating point.** In the sign-off run of 7267bc0 the retention
  bench's operating point failed after gmin and source stepping at tt sample 1, ss_cold sample 2 and ff_hot sample 1,
  and the retention run at ss_cold of the earlier rebuild had stopped at 250 ns. Hand runs of the tt sample 1 deck
  (a 300 ns transient) converged with the first-cut bank in its place, and with the rebuilt bank less its '1'
  disturb device (the NMOS on the high node with its gate on the tap), and failed with the rebuilt bank less its '0'
  disturb, with half-width '1' disturbs, with `.ic` on both nodes of each canary, with `.ic` on the low nodes only,
  with nodesets on the virtual supplies and without `noopiter`. Without any `.ic` on the canaries tt sample 1
  converged, but ss_cold sample 2, ff_hot sample 1 and fs_hot sample 1 did not. The first-cut canary is back in the
  macro, and with it and the new bias monitors both ss_cold sample 2 and fs_hot sample 1 converged.
- **The rebuilt canary's operating point converges without the sweep-only elements.** The decks of those failures
  (7267bc0) still carried the hold sweeps' rail tie and the keepers on the canaries and output latches, which
  c58add2 moved into the sweeps' own runs. With the rebuilt canary back on top of that change, hand runs of the
  retention deck (a 300 ns transient, run folders from `signoff sim`) found the operating point by dynamic gmin
  stepping at tt sample 1, ss_cold sample 2, ff_hot sample 1 and fs_hot sample 1, the samples that had failed
  (532 to 906 Newton iterations each), with and without `rshunt`. Which of the removed elements broke the
  operating point was not isolated. The rebuilt canary is back in the macro.

## Bias monitor and missing reference

- **A long pull-up is slow.** The monitor's 400 um PMOS stack charges its own channel, so without NBIAS its output
  crept to only 0.65 to 0.84 V in 3 us. A two-inverter buffer with a low first threshold follows it.
- **A fully-on short pull-up draws 57 nA, and a leakage pull-up is neither defined nor fast at ss_cold.** The stack
  in strong inversion sets 9 to 24 nA over the corners.
- **The rail sagged at ff_hot with VREF missing.** Once STBY rose, the unbiased OTA's output lifted the pass gate
  to VDD within about 1 us, and leakage drained the rail to 0.879 VDD before CAL_ERR. The regulator now has its own
  bias monitor, which holds the pass gate low while NBIAS is absent.
- **The detectors' own bias check stopped the whole macro's operating point at ss_cold.** An enabled detector
  without bias was to park its output high through a 400 um stack against an NBIAS mirror, and with it the
  retention bench's operating point failed at ss_cold sample 1 (gmin and source stepping both failed, with the
  rebuilt canary in the bank), while the same deck with the earlier detector converged. A shorting switch on the stack of the disabled detectors did not help. The
  detector is back to its biased-only form, and the bank's bias monitor alone forces FAIL through the OR (the
  detector's park stays open in signoff/pending).

## Hold sweep

Found on hand runs of the retention bench's hold decks at tt, sample 1, built from a `signoff sim` run folder.

- **d_cosim serves one analysis a run.** A `dc` before the transient left every FSM output at 0 V through the
  transient ("This VVP simulation has already run and can not be reused"), and a second `dc` fails the same way.
  The hold sweeps are two more ngspice runs of the bench's own deck, one a pattern, which drips.post starts with the
  deck's control block replaced, so the instances, their order and the seed are the same.
- **The rail left the supply below 0.135 V.** With VREF at 0 V the rail switch and the pass device are both in
  subthreshold across the DRV range, and 2.5 nA of array leakage left VRAIL 11.6 mV under the supply at 0.10 V and
  24.8 mV at 0.05 V. In the sweeps a bench conductance of 1 mS ties VRAIL to the swept supply (drop 4 uV).
- **Half the array flipped at one point.** At the default `itl2` and with `itl2=1000` alike, 121 of 128 cells of
  one data lost their state together at 0.139 V, with every cell still split by more than 0.87 of the supply one
  point before. The canary cells and the column output latches are latches too, and the first of them to fold
  sends the solver into gmin stepping, which starts from a 10 mS shunt on every node and resets every weakly held
  core cell. With a 100 mV planted offset in one core cell the mass flip moved to 0.161 V and the planted cell was
  not among the flipped ones. The sweeps now hold the canaries and the output latches with pulls that stay on, and
  the same deck then lost three cells together at 0.120 V, each shrinking toward its fold over the points before.
- **The DC solver stops a few points below the first lost cell** ("Transient op failed", then the DC analysis
  aborts at 0.1125 V at tt). The sweep is read down to its first lost cell only, drips.post accepts exactly that
  stop message below it and nothing else, and the sweep therefore gives each data's highest DRV, not every cell's.
- **Spice3 gmin stepping from 1e-10 S** (`gminsteps=2` or 4) could not find the sweep's first operating point.
- **The rail tie stopped every retention transient.** With the tie (a B source from VDD to VRAIL, scaled by an
  enable source held at 0 V) in the transient deck, all 15 retention runs of the clean-clone run at f06fabd stopped
  with "timestep too small" at 250 ns, the first clock edge, though the tie carried no current. The same deck
  without the tie and the keepers ran through (hand run, tt sample 1), so both now sit only in the sweeps' runs:
  drips.post adds the lines ahead of the control block in each sweep file.
- **The sweep's first point failed at ss_cold, and a tt sweep diverged** (replaced by the sweeps of "Hold sweeps on the array alone"). In the clean-clone run at c58add2 the
  checkerboard sweep of ss_cold samples 2 and 3, and the inverse sweep of ff_hot sample 3, found no operating point at
  0.40 V ("no such vector v(vdd)"), and
  that of tt sample 1 stopped on "0.0001, inf out of range" in a pull's expression. drips.post then leaves
  margin_mv out for that sample and keeps the transient's own figures.

## Whole-macro runs with the bias monitors

- **Two retention runs stopped in their read pass** (see "Wake-up from the floor lock" for the sense-latch steps). With the two bias monitors added, every later device draws
  another mismatch sample, and in the clean-clone run at c58add2 ss_cold sample 1 and fs_hot sample 2 stopped with
  "timestep too small" at 69.75 and 63.60 us, in the read pass (both completed before the change).

## Canary sinks on the regulator's loop

Found by `signoff sim` of the stability bench with the bank on the rail, at every corner, and by hand runs of one
sink beside the string's NBIAS branch (DC sweep of the rail, no mismatch).

- **The sinks loaded the loop at high codes (R36).** Each sink is a PMOS of the header's type with its gate on VSS in
  series with an NMOS mirrored from NBIAS. At the lock the PMOS sets the current, but at CODE 31 it is fully on and
  the 1/0.26 um NMOS carried 189 nA at tt and 718 nA at ff_hot (0.37 and 0.89 of the corner's reference unit), two
  sinks a set, on top of the 0.5 uA bleed. The pass device then ran at a higher current, and the phase margin at
  CODE 31 fell to 45.5 degrees at ff_hot with a 44 MHz crossover. The NMOS is now 0.15/4 um. At CODE 31 it carries
  16 to 104 nA over the corners (107 nA at 1.32 V, ff_hot), under 0.15 of a reference unit. At the floor lock
  (0.34 V) the PMOS still sets the current at tt, ss_cold and fs_hot (33, 3 and 39 nA, as before), while at ff_hot and
  sf_hot the sink now gives 96 and 35 nA where it gave 225 and 116 nA. The header, with its gate on VSS, still drains
  the virtual supply into the rail after a down step.
- **The sinks cannot be cut in active mode from inside the bank.** The bank has no STBY input, and TRIM selects a set
  in both modes, so the selected set's sinks draw from VDD through the rail switch in active mode. Resized, they
  account for at most about 0.2 uA of the bank's active-mode rail current (table below).
- **The stability bench's operating point failed with the bank.** The canaries carried the core cells' pulls, which
  switch off once a cell is split by half the rail. At CODE 0 the selected canary sits at or below its own trip,
  and gmin and source stepping both failed (tt, CODE 0, TRIM 1), leaving a transient op that also failed. A linear
  keeper on each canary's low node (10 uA/V, nothing at the written levels) converges at every corner. Where a canary
  cannot hold its data (CODE 0 at tt and ss_cold for the upper sets), the keeper holds a partial split that draws the
  most disturb current, the pessimistic load. The bench prints that split as canary_split.
- **The four TRIM values cost four times the Newton iterations.** Every ac analysis solves its operating point from
  the start, with dynamic gmin stepping, about 390 to 1,190 iterations each with the bank on the rail. The bench
  therefore runs two ac analyses a TRIM value and reads the cells' split from the operating point that keepopinfo
  keeps, not from an op of its own. It alters the TRIM sources instead of using reset, which would clear the count.
  Hand runs of one run's deck (tt, CODE 31, without the bank) with `rshunt=1e12`, `noopiter`, `itl1=500`,
  `gminfactor` of 100 and 10,000, `gminsteps` of 3 and 6, source stepping alone, and nodesets on every cell node and
  the rail did not cut the 492 iterations of one operating point, and `noopac` is ignored for a nonlinear circuit.
- **A weak keeper left the canaries flipped at VDD.** In the bank's current bench, with a 100 kohm keeper on each low
  node, the canaries settled flipped at 1.2 V and the keepers drew 137 uA from the rail (tt). The current bench uses
  1 kohm keepers and prints each set's split.

### Phase margin with the bank

From `signoff sim` of the stability bench at each corner, no mismatch, with the resized sinks. Each entry is the
worst phase margin over the four TRIM values in degrees, with its crossover in MHz. The TRIM values differ by at most
0.4 degrees, and the crossover rises by up to 0.7 MHz from TRIM 0 to TRIM 3 at ff_hot.

| Corner | CODE 0 | CODE 15 | CODE 16 | CODE 20 | CODE 31 |
|---|---|---|---|---|---|
| tt | 64.3 (6.3) | 65.0 (5.8) | 65.4 (7.1) | 68.0 (7.3) | 71.9 (7.3) |
| ss_cold | 62.1 (4.7) | 61.2 (2.7) | 64.1 (5.0) | 67.7 (5.1) | 70.0 (4.2) |
| ff_hot | 59.0 (10.4) | 64.3 (10.5) | 63.7 (10.9) | 66.1 (11.3) | 69.5 (12.0) |
| sf_hot | 60.9 (5.7) | 66.5 (4.9) | 67.6 (6.0) | 69.8 (6.1) | 72.5 (5.6) |
| fs_hot | 69.4 (6.5) | 68.8 (5.5) | 70.9 (7.6) | 73.4 (7.6) | 77.2 (7.1) |

With the old sinks and TRIM 0 the margin at CODE 31 was 45.5 degrees at ff_hot with a 44 MHz crossover. The 25 runs
took 107,254 Newton iterations in all (2,708 to 9,520 a run), against the bench's budget of 30,000, because each of
the eight ac analyses of a run solves its own operating point.

The canary block benches were run before and after the resize. canary_dc read the same DC trips within 2 mV at tt,
ff_hot, sf_hot and fs_hot, except the '0' cell of set 1 at fs_hot, which in the new run flipped at the same sweep
point as the '1' cell (0.367 V against 0.253 V before), with VCTRL1 lifted 9.5 mV; that set's trip, set by its '1'
cell, is unchanged. canary_step at tt read the same figures (set 0 flips 667 ns after the step), and at fs_hot it
still stops with "timestep too small" at 12.76 us, as before the resize.

### Bank current

From `signoff sim` of the canary_current bench at each corner, no mismatch: one operating point with the rail at
VDD (active mode, STBY low) and one at the floor lock (0.34 V), CRST low, FAIL loaded by a kit buffer. The figures
are the range over the four TRIM values, in uA.

| Corner | Active, from VDD | Active, from VRAIL | Lock, from VDD | Lock, from VRAIL |
|---|---|---|---|---|
| tt | 0.158 | 0.121 to 0.168 | 0.228 | 0.061 to 0.069 |
| ss_cold | 0.079 | 0.034 to 0.036 | 0.113 | 0.006 |
| ff_hot | 0.306 to 0.307 | 0.650 to 1.074 | 0.426 to 0.427 | 0.289 to 0.319 |
| sf_hot | 0.128 to 0.129 | 0.111 to 0.146 | 0.184 to 0.185 | 0.080 to 0.084 |
| fs_hot | 0.207 to 0.208 | 0.316 to 0.556 | 0.240 to 0.301 | 0.109 to 0.124 |

In active mode the rail current is mostly the selected set's '1' disturb at full rail, and the rest its sinks. At
fs_hot every set's DC trip (0.347 to 0.385 V) lies above 0.34 V, so the lock figures there hold the canaries at a
partial split; the search locks at fs_hot above the trip (0.381 V with set 0).
## Wake-up from the floor lock

Found with a short deck of drips_core with its FSM outputs from bench sources (a copy is tests/cases/wake_floor_lock.sp),
at ss_cold with the mismatch header of the retention bench's sample 2, and with `signoff sim` of the retention
bench at ss_cold, three samples.

- **Every ss_cold retention run stopped 2 to 3 ns after STBY fell.** The short deck, started with the rail regulated
  at CODE 2 (0.33 V) and STBY falling at 9 us, stopped the same way at 9.0027 us with mismatch (2,201 Newton
  iterations) and ran through without it. Removing the detectors, the sinks, or sets 1 to 3 from the bank moved the
  stop by nothing, and a weaker pass-gate pull-down, wider headers, Sparse in place of KLU, `itl4=100`, `rshunt`
  and a parked OTA output did not cure it. Saving every cell's nodes showed no cell near its fold: at the stop every
  core cell was still split by more than 0.79 of the rail. A Verilog-A probe on each of the 1,660 circuit nodes
  (compiled with openvaf) showed the cause. After a converged point at 9.00273 us the next attempt took a 0.77 ns
  step while the rail climbed at 0.16 V/ns, and from the predictor the first core cell's nodes left the rails in
  the seventh iteration (r12c5), then dozens of cells and the bank's canaries, until the attempt gave up. Every
  retry started from that iterate and failed, as the known-issues note on poisoned retries describes. The rebuilt
  bank matters only because its canary lets the ss_cold search end on the floor lock at 0.34 V, where the climb
  from the lock is longest; the first-cut canary locked at 0.39 to 0.44 V there.
- **Fix.** The retention bench's clock file carries a source whose corners fall every nanosecond from 61.25 to
  61.45 us and from 61.75 to 61.80 us, so no step across the climb is longer than a nanosecond. The short deck with
  corners every 1 ns ran through (3,423 iterations), as did one with corners every 0.5 ns (4,320). With this source
  the retention run at ss_cold sample 1 passed the wake-up (smallest split of any core cell during the climb
  0.339 V, climb 0.165 V/ns, before the pass-gate pull-down was weakened).
- **The same run then stopped in the read, at 65.2528 us**, 2.8 ns after a rising clock edge, as sample 3 had in
  the clean-clone run at 4c2a80e. The probes showed the step from 65.2526 to 65.2530 us diverging first in the
  sense-enable gate of the array's delay chain (xsaen), then in all 16 sense latches, which fire together there.
  The same source now also puts a corner every 0.5 ns from 0.2 to 5.2 ns after each rising edge of the read pass.
  A hand run of that sample's deck with those corners ran to the end: 0 errors, lock in 71 cycles, rail 0.339 V,
  75,241 Newton iterations against 56,432 at the stop.

## Missing reference

- **VRAIL dipped to 0.9862 VDD at tt** at the search start with VREF removed (clean-clone run at 33acbff; 0.98622 at
  2.752 us, 0.6 ns after STBY rose, in `signoff sim` of the shortened bench). A deck of drips_core with VREF at 0 V
  and STBY, ISOLATE and CRST from bench sources showed the cause. The canaries are not written in the operating point,
  because CRST is low there, and the first rewrite at the search start pulled the '1' canary's virtual supply from
  1.10 to 0.86 V, which the header then refilled from the rail while the rail switch was opening on the same edge.
  With ISOLATE raised 0.5 us after STBY and CRST the rail fell by 7.3 mV instead of 9.8 mV (no mismatch); a wider
  bias-monitor pull-down on the pass gate (1 and 3 um) changed nothing.
- **Fix.** The FSM raises ISOLATE a clock cycle after STBY, so the first rewrite runs with the switch still closed.
  The shortened bench then read 0.99359 at tt (`signoff sim` after the change, 30,965 Newton iterations).
- **The later ISOLATE edge stopped ss_cold sample 2 at 4.7536 us** in a clean-clone `.ci/run` of 0a3ff3e, where
  ISOLATE rises, the rail switch opens and the array enters its standby gating. A hand run of that sample's deck with
  a corner every 0.5 ns from 4.748 to 4.768 us ran past it, as did the same deck with ISOLATE rising with STBY again.
  Every bench with the FSM now carries those corners, and the clean-clone run was stopped and started again.
- **Chip select's edge stopped tt sample 1 at 63.6003 us** in the next clean-clone run (8839716), 0.3 ns into the 1 ns
  edge that starts the read, in a run that had locked and woken normally. The retention and missing-reference
  benches now put a corner every 0.1 ns through that edge; the cause was not traced with the probes, and the run
  was started again with the corners.
- **Open: two retention runs stop at 0.502 us, in reset.** In the clean-clone runs at 197f3c2 and 824d068, sf_hot
  sample 2 and fs_hot sample 3 stopped with "timestep too small" 2 ns after the first falling clock edge, while RST_N
  is still low (it rises at 3.1 us since CODE lost its asynchronous reset) and CODE makes its first walk step from
  unknown. Before that change RST_N rose at 0.6 us and these samples passed the same edge. A rerun of the sf_hot
  sample 2 deck to 1 us with a probe on every node ran through (1,873 Newton iterations), so the probes' own entries
  changed the outcome and the first diverging node was not found. The retention rows stay on the pending list for
  these two samples.
- **A stopped run hung in the climb measurement.** The loops that find the climb window in the retention transient's
  control block ran past the end of a run that had stopped at 4.75 us, so ngspice never exited. The loops are bounded
  by the run's length, and the figures are left out when the run ends before the window.

## Hold sweeps on the array alone

- **The sweeps cost as much as a transient** (6,600 to 52,000 Newton iterations each in the clean-clone run at
  4c2a80e) on the whole macro with the FSM and the bank. drips.post now builds each sweep's deck from the transient's
  own: drips_core and drips_macro keep their instances up to the array (the string, the regulator and the array,
  whose cells are its last devices) and lose the rest, and every net that a removed instance shared with what is kept
  gets 1 GOhm to VSS, so STBY, ISOLATE and CODE sit low. The host stays ahead of the macro, so every draw up to the
  last cell is the transient's. Both decks print the draw of the pass device and of the last core cell's last device,
  and drips.post fails the sweep unless they are equal.
- **The first point at 0.40 V took thousands of iterations** of dynamic and true gmin stepping and then source
  stepping on the cut deck. The sweep now starts at 1.1 V, where the operating point is an ordinary active-mode one,
  and steps 5 mV all the way down, with the pulls on until 0.35 V.
- **The first free point read a pull of 3e-14.** The swept value at 0.35 V carries rounding from 1.1 V, so the pulls'
  release moved to 0.3525 V, halfway between two points.
- **The sweep stops at its first lost cell.** A B source per row and one over the rows give the smallest split of any
  cell toward its data, and `stop when` ends the sweep at the first point where it is negative. ngspice then prints
  "Too many iterations without convergence" and "dc simulation interrupted", which drips.post accepts only after its
  own "condition met" line. At ss_cold sample 2 the checkerboard sweep took 2,172 Newton iterations and lost its
  first cell at 0.135 V (hand run of the cut deck).
- **The stop message varies.** In the clean-clone run at 197f3c2 most sweeps that reached their first lost cell ended
  with "doAnalyses: pause requested" in place of the convergence message, and one point at ss_cold was found by the
  solver's transient fallback ("Transient op started", "finished successfully"). drips.post failed those sweeps
  and left the margin out at five samples; it accepts both since. At ss_cold sample 2 the DC solver stopped at the
  fold itself (0.135 V, naming its node), before any cell had lost its data, so that sample has no DRV.
- **Open: two ss_cold sweeps stop short of the first lost cell.** In the clean-clone run at 824d068 the
  checkerboard sweep of ss_cold sample 2 stopped at 0.140 V and the inverse sweep of sample 3 at 0.145 V. At those
  points dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback all failed, and no
  cell had lost its data, so the two samples have no DRV and no margin (signoff/pending, rail_margin). These two
  sweeps took 25,583 and 14,007 Newton iterations.
- **A quoted solver message voided a run.** The post's report of that failed sweep quoted "Timestep too small", and
  signoff then voided the whole run, the transient's 0 errors and lock included. The report now names only the
  number of messages and the log.

## Canary step bench

- **canary_step at fs_hot stopped at 12.76 us** in the clean-clone run at 33acbff, in the first of its four TRIM
  values. The bench now runs TRIM 00 alone, the set its rows read, and at fs_hot it ran through (`signoff sim`,
  18,533 Newton iterations): FAIL 456.6 ns after the step to CODE 2, virtual supply 0.004 mV from settled, lock at
  0.381 V. Why the four-value deck stopped was not found; the same stop was seen again on the four-value deck with the
  resized sinks.


## Reset in standby

A reset that arrives in standby must be as soft as a SLEEP wake-up. Before this change the FSM's asynchronous reset
cleared STBY and ISOLATE in the same instant and set CODE to the top code, so the 40 um rail switch closed on a rail
at the lock, the array left its standby gating at once and up to four CODE bits moved together.

We made the switch's gate edge soft in the circuit, so the order no longer depends on the FSM or on the clock:

| Device | Size | Reason |
|---|---|---|
| drips_switch_driver XMIN, XMIP | 0.3/0.13, 0.6/0.13 um | minimum inverter on ISOLATE |
| drips_switch_driver XMUP | 2/0.13 um PMOS | opens the switch within 1 ns when ISOLATE rises |
| drips_switch_driver XMDN | 0.15/20 um NMOS | about 1 uA, so the gate falls over about 100 ns |
| drips_switch_driver XCG | cap_cmim 14 x 14 um (0.3 pF) to VDD | delays the switch's turn-on until the pass device has lifted the rail, and keeps the gate on VDD through the supply's 1 ns edges |
| drips_regulator XMPD | 0.15/20 um, was 0.3/0.13 | pulls the pass gate down slowly, so the rail climbs at under 0.08 V/ns |

The driver's output (SWGATE in drips_core) drives the regulator's ISOLATE port and the array's STBY port, so the
array leaves its standby gating only when the slow gate crosses mid-rail, 50 ns or more after the rail is at VDD.
Once the switch starts to conduct, its own gate-drain capacitance feeds the rising rail back onto the gate (Miller
clamp), so the weak pull-down also limits the climb when the switch closes on a rail that nothing else has lifted.
The driver is instantiated after xbank in drips_core, and no device was added to or removed from the string, the
regulator or the array, so the array keeps its mismatch draws.

In the FSM, STBY, ISOLATE, LOCKED, READY, CAL_ERR and CRST are still cleared asynchronously, so a reset with the
clock stopped still drops STBY and the pass device lifts the rail. ISOLATE follows STBY a clock cycle later in both
directions (see "Missing reference"). CODE has no asynchronous reset. While STBY is low
it walks toward the top code at each falling edge, and bit i takes its top value once every bit below it has. From
a known code that moves exactly the lowest differing bit, one select line a cycle. From an unknown code after
power-up every bit is known after five falling edges, which is why the host must hold RST_N low for at least six
clock cycles; the macro benches now release it at 3.1 us. With the clock stopped CODE stays where it is, which is
harmless because the OTA is off while STBY is low. d_cosim passes an unknown Verilog output as UNKNOWN, and the
output bridges drive an unknown CODE bit at its top-code value (CODE4 high, the others low) and every other unknown
output low, the safe state. The bus then reads the top code from the first step, and the walk that resolves it
moves no select line.

The switch_close bench (string, regulator, array with its cells held in the checkerboard, and the driver, CODE 2)
settles the rail at the lock and then lets STBY and ISOLATE fall together, and in a second transient lets ISOLATE
fall 500 ns after STBY. Figures from `signoff sim` at 5c50154, one run per corner:

| Corner | Reset: peak current from VDD (mA) | Reset: fastest climb (V/ns) | Wake-up: peak current (mA) | Wake-up: fastest climb (V/ns) | Newton iterations (two transients) |
|---|---|---|---|---|---|
| tt | 0.188 | 0.058 | 0.185 | 0.058 | 3,778 (1,839 + 1,939) |
| ss_cold | 0.126 | 0.038 | 0.125 | 0.038 | 4,255 (2,070 + 2,185) |
| ff_hot | 0.288 | 0.077 | 0.257 | 0.077 | 4,524 (2,210 + 2,314) |
| sf_hot | 0.418 | 0.040 | 0.415 | 0.040 | 4,048 (1,971 + 2,077) |
| fs_hot | 0.127 | 0.034 | 0.127 | 0.034 | 3,866 (1,875 + 1,991) |

The limits are 2 mA and 0.2 V/ns. In the wake-up the rail was within 2 mV of VDD before ISOLATE fell at every corner.
The weaker XMPD left the loop's phase margin unchanged (stability at ff_hot, 59.4 and 71.2 degrees at CODE 0 and 31).

The retention bench at tt with two mismatch samples (`signoff sim` at 42f3466) read 0 errors, locked in 71 cycles at
0.341 and 0.338 V and drew 0.200 and 0.208 mA at the wake-up (0.37 to 0.39 mA before, with the fast pass-gate
pull-down), in 64,929 and 64,379 transient iterations. Sample 2's hold sweeps gave a margin of 200 mV (worst DRV
0.138 V). Sample 1's lost no cell down to 0.155 V, as before.

- **Pass device lifted the rail at 0.50 V/ns.** In the first switch_close run at ff_hot the 0.3/0.13 um pass-gate
  pull-down took VGATE to VSS in 0.1 ns, and VRAIL climbed from 0.34 to 1.1 V in 4.5 ns, 0.50 V/ns peak at 0.62 mA,
  for a SLEEP wake-up and a reset alike. XMPD at 0.15/10 um gave 0.13 V/ns, and at 0.15/20 um 0.077 V/ns (hand runs
  at ff_hot), which keeps 2.6 times margin at the fastest corner.
- **A 0.15/4 um gate pull-down was too strong.** In the same run the switch gate reached mid-rail 11 ns after
  ISOLATE fell at ff_hot, before the pass device had finished, and the input inverter's edge kicked the bare gate
  70 mV above VDD. The 0.15/20 um pull-down with 0.3 pF to VDD takes the gate to mid-rail in about 60 ns.
- **Retention stopped where CODE resolved after power-up.** With every unknown output bridged to 0 V, the analog
  bus read CODE 0 until the fifth falling edge, where CODE4 rose to give the top code, on the same edge as the
  clock. The retention run at tt sample 2 (479c786) stopped there with "timestep too small" at 2.502 us. With
  CODE4's unknown driven high the same deck ran through that edge (hand run to 4 us, 3,308 transient iterations).
- **A comparison in a control block wrote a file.** `let ok = v > 0.3` in ngspice's control language redirects to a
  file named 0.3; the bench uses `gt` and `lt`. `{vdd}` is not expanded there either, so the bench reads the saved
  supply vector instead.
