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
  rhigh in series with the rail capacitor adds a zero near 6 MHz; margins are now 63.0 to 84.1 degrees (`stability` in the clean-clone `make test` run).
- **37 uA in active mode.** The unbiased pair and mirror fed the pass gate's pull-down. A transmission gate now
  isolates the OTA output in active mode and the mirror is pulled up, which leaves 1.41 uA.
- **Rail step at ss_cold settles in 510 to 530 ns** against 200 ns. Open. NBIAS follows the resistor corner, so
  the bleed is only 0.36 uA and the rail slews at about 0.05 V/us.
- **regulator_dc as a DC sweep needed gmin and source stepping at every code** and ran past 8 minutes at ss_cold.
  It is a 48 us transient that steps the codes with a 1.5 us dwell, which matched the DC sweep within 0.1 mV.

## Whole-macro simulation

These were found with hand runs of the function deck at tt (schematic, one thread) and with small copies of the
array that tools/gen_array.py writes when its ROWS and BITS are changed.

- **Unselected cells flipped during writes.** In a 16-row, two-column copy of the array on a 500 Ohm, 5 pF rail,
  every cell of a column whose word line was low followed the written cell at the clock edges, and rows 4, 13, 14
  and 15 read back wrong. KLU and Sparse gave the same wrong result. The same deck at `reltol=1e-4` kept every
  unselected cell and read 16 of 16 rows right (5.5 CPU-minutes against 2.5). Gear at `reltol=1e-3` accepts steps in
  which a latch jumps to its other state, so the rows of R23 need not be a decoder fault. The whole-macro benches
  now set `reltol=1e-4`.
- **VRAIL swung 0.85 to 1.26 V in every access cycle.** In a two-row, 16-column copy with the real 2 um pass device
  and the rail capacitor behind its 5 kOhm zero resistor, the bitline precharge pulled the rail 350 mV below VDD. A
  40 um PMOS from VDD to VRAIL, on while STBY is low, holds it between 1.13 and 1.21 V (hand runs). The switch is
  off in standby and adds its leakage to the pass current.
- **The first Newton attempt after a clock edge diverged.** The failures came on the first step after an edge's
  breakpoint, with the error reported at `vdd`, at rows that moved with every setting. With VDD behind 1 Ohm the
  function deck stopped at 1.25 to 7.75 us, and at 10 mOhm at 36.25 to 36.75 us in the read pass unless the first
  step was 1 ps. At 1 mOhm it completed (28 CPU-minutes, 8,840 accepted and 2,335 rejected points, 5.2 iterations an
  accepted point). The active-mode switch made a 1 Ohm supply fail at the first write, because it ties the array to
  VDD. The benches now feed VDD through 1 mOhm, which stands for the chip's power grid at the macro's pins. Not
  cured: `maxord=1`, `gmin=1e-11`, `cshunt` from 1e-17 to 1e-15 F, a 1 nF or 10 nF decoupling capacitor, a 2 ns step
  ceiling (no finish within 50 CPU-minutes), `trtol=1`.
- **Reads fail by address parity.** Open. The completed function runs read 56 (1 mOhm), 64 (10 mOhm, 1 ps first
  step) and 113 errors (1 mOhm, 1 ps first step). In each, the failing rows read as words of one constant value, all
  but one of them on a single address parity, while the other parity reads right. A four-row copy of the array in
  the same macro and bench read its four rows right. A rerun of the tt deck that saved column 0 node by node shows
  the cause of the tt errors: every cell of the even rows that held 0, except the selected row's, jumped to 1 within
  0.1 ns of the read clock edge at 32.25 us, with every other word line low, and the later reads then found those
  cells at 1. Where the cells held their data, the reads were right, with about 0.7 V between the sense nodes when
  the latch fired 3 ns after the edge. The flips are the same non-physical jump as in the two-column copy at
  reltol=1e-3, now at 1e-4 in the whole macro, so the read path is not at fault and the simulation is.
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
