Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second review of the plan
added two cases (S1, S2). Each row keeps the failing case, its severity, the fix, the test or run that covers it,
and its status after the first whole-circuit build at the typical corner. Figures come from the schematic and
name the run that made them (``signoff sim signoff/drips.toml BENCH --corner CORNER``, or a hand run of the same
deck).

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 18 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A leakage-driven canary settles its virtual supply in microseconds, so within a step VCTRL does nothing
       and the canary fails below the core tail.
     - blocking
     - A matched PMOS sink on each virtual supply (S1) and a defined disturb current through the hold-vector
       access devices, set by a word-line hold level mirrored from NBIAS. Reset devices that cannot lift the
       virtual supply.
     - ``canary_step`` at tt and ss_cold
     - Met at tt: trip 0.400 V at VCTRL 0.10 V, FAIL 282 ns after the step, virtual supply within 0.03 mV.
       Open at ss_cold: FAIL after 518 ns (budget 450 ns), virtual supply 6.9 mV from settled (limit 5 mV), and
       the canary also fails in a hold 20 mV above its stepped trip. A matched sink alone flipped the canary only
       after 12 to 18 us at tt (hand run).
   * - R2
     - With d_cosim outputs at zero in DC an active-high enable would sweep the DRV in standby.
     - blocking
     - Every FSM output is low in its safe state, and STBY = 0 turns the pass device fully on.
     - Logic testbench reset test; the planted-offset DC case of the hold sweep
     - FSM part met (``logic`` bench: no unknown output, every output low in reset). The hold sweep is open:
       the whole-macro operating point needs gmin stepping, which drops the checkerboard nodesets, so the cells
       start metastable, and d_cosim's Icarus run cannot be restarted for the inverse sweep. The planted-offset
       case was not run.
   * - R3
     - A one-stage detector cannot swing rail to rail, so FAIL reads the same for a healthy and a flipped canary.
     - blocking
     - A second NMOS common-source stage with a PMOS current-source load.
     - ``detector`` at all five corners
     - Levels met at every corner (FAIL at most 1.1 mV healthy, at VDD flipped). Current 105 nA at tt against the
       0.1 uA budget (5% over). Resolve time 104 ns at ss_cold against 100 ns.
   * - R4
     - A resistive bleed moves the loop's crossover with the code; phase margin falls to 21 degrees.
     - blocking
     - A constant bleed from NBIAS, a small pass device, and a series rhigh with the rail capacitor.
     - ``stability`` at CODE 0 and 31, all five corners; AC run of the OTA alone
     - Met: 62.9 to 84.0 degrees at every corner and both codes (clean-clone ``make test`` run). The load is a stand-in for the array (see
       signoff/pending). OTA output resistance 2.4 MOhm (CODE 0) and 1.7 MOhm (CODE 31), hand run.
   * - R5
     - A 5T NMOS-input OTA cannot regulate codes above about 20 at 1.08 V.
     - serious
     - 2:1 feedback tap with half-scale string taps for CODE 16 to 31.
     - ``regulator_dc`` over all 32 codes
     - Met at all five corners: worst rail error 5.0 mV (ss_cold, CODE 31), smallest input-pair VDS 250 mV
       (fs_hot).
   * - R6
     - CODE stepped at the end of the first cycle leaves 500 ns for a 900 ns budget.
     - serious
     - CRST in the first half cycle and CODE at the middle, 750 ns to the sample.
     - Logic testbench; ``canary_step``; regulator step runs
     - FSM timing met in the testbench. Open at ss_cold: a one-code rail step settles in 510 to 530 ns against
       200 ns (hand run), and the canary takes 518 ns against 350 ns.
   * - R7
     - A canary 20 mV above the worst cell gives only a 40 mV margin; a floor without a fail gives the same.
     - serious
     - Canary trip 40 to 210 mV above the worst core DRV; a search that reaches CODE 0 locks at CODE 2.
     - Logic testbench; ``rail_margin``
     - Floor lock at CODE 2 met in the testbench. ``rail_margin`` is not measured yet (no hold sweep).
   * - R8
     - The failed canary is not rewritten after the back-off, so FAIL stays high through standby.
     - serious
     - CRST after the back-off, LOCKED only once FAIL reads low, else one code up.
     - Logic testbench; the ripple bench's trip counter tests
     - Met in the testbench (rewrite seen before LOCKED, one step up on a second fail). The trip counter and the
       FAIL-high-at-start check pass their pytest cases.
   * - R9
     - With VREF missing nothing forces a fail, so the search locks while the rail bleeds away.
     - serious
     - A bias monitor forces FAIL high without NBIAS.
     - ``vref_missing`` at tt
     - Open. A hand run at tt now completes (7.7 CPU-minutes for 8 us): the rail stays at VDD (VRAIL at least
       0.998 VDD) and LOCKED stays low, but CAL_ERR has not risen 10 cycles after STBY. FAIL was not recorded,
       so whether the bias monitor forced it is not known yet.
   * - R10
     - Whole-macro runs take 6 to 10 CPU-minutes each.
     - serious
     - CPU time of each bench measured and recorded.
     - README, CPU table
     - Superseded by R27, which budgets by count. No bench is capped any more; see R27 for the figures.
   * - S1
     - A constant sink makes the trip follow the header's threshold, not the cell DRV.
     - serious
     - A PMOS sink matched to the header, gate and drain at VSS, bodies on sources.
     - ``canary_step`` trip against VCTRL
     - Fixed: the trip follows VCTRL one for one (0.40, 0.45, 0.50, 0.55 V for VCTRL 0.10 to 0.25 V at tt). The
       350 ns trip at ss_cold is still open (R1).
   * - S2
     - The ripple rows can pass on a schematic bank, although the requirement names the extracted bank.
     - serious
     - The ripple bench reports whether the bank it simulated is an extraction, and the row
       ``ripple_extracted_bank`` fails until it is.
     - ``ripple`` post script and its pytest cases
     - Held open on purpose until the bank is drawn.

Review of the first cut and the whole-macro runs
------------------------------------------------

The first cut was reviewed after it landed (R11 to R23), and again after the FSM benches completed at typical
(R24 to R32). The canary's tracking, the bias monitor and the hold sweep (R11, R14, R15, R19 to R21, R29, R30) are
taken up with the canary's rebuild and stay open here. Figures below come from the schematic, in the clean-clone run
of ``.ci/run`` at 0d96bc8, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 18 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R12
     - FAIL enters several FSM flops unsynchronised, so a split at CODE 12 or 30 gives a wrong lock or an ERROR
       without CAL_ERR.
     - serious
     - FAIL is recorded in one flop with its code; every decision uses that record.
     - ``logic`` cases with FAIL moving at the sampling edge at CODE 12 and 30
     - Met: early and late outcomes at CODE 12 lock two codes above the recorded code (14 or 13), and at CODE 30
       give CAL_ERR with STBY low or a lock at 31. The rewrite at the start of a search step is gated by the
       recorded bit itself, so only that path has half a cycle, not a whole one, to resolve.
   * - R13
     - The back-off pulses CRST while CODE is still at the failing code.
     - serious
     - CODE moves up to c + 2 one code at a time, the rail settles a cycle, then CRST.
     - ``logic`` monitor of CRST against every CODE rise; ``lock_cycles``
     - Met: CRST comes 1.5 cycles after the last rise, never below c + 2. ``lock_cycles`` 59 to 71 over the 15
       retention runs.
   * - R16
     - No whole-macro transient completes.
     - blocking
     - Written start states, PWL sources, single-bit CODE steps, soft wake-up, edges with five segments where the
       array is accessed.
     - Every whole-macro bench at every corner and sample
     - Met: all 15 retention runs, 5 function, 5 ripple, standby and leakage complete.
   * - R17
     - The stability bench loads the regulator with a stand-in for the array.
     - serious
     - The real array, cells written, as the load.
     - ``stability`` at CODE 0 and 31, five corners
     - Met: 59.7 to 78.6 degrees at both codes and all five corners, worst at ff_hot CODE 0, with every cell split
       by at least 0.998 of the rail in the operating point. The cells are held by bench pulls that are off at
       the written levels (benches/stability_hold.inc).
   * - R18
     - ``make sim`` stops at a one-minute cap and prints no figure.
     - serious
     - No cap; ``make sim`` runs the retention bench at tt, three samples.
     - ``make sim``
     - Met: the bench's runs complete (360 to 1,230 CPU-seconds each, by the machine's load) and print errors,
       lock_cycles, rail_v and rush_ma.
   * - R22
     - A two-flop synchroniser reads FAIL from before the code moved.
     - blocking
     - One flop with its code; lock in 71 cycles, 76 with one extra step up.
     - ``logic``; ``lock_cycles``
     - Met: 71 cycles for a fail at CODE 0 and for the floor lock, 76 with one step up, 47 for a fail at CODE 12
       (testbench). On transistors 59 to 71 cycles.
   * - R23
     - The function bench at ss_cold read four rows with the wrong pattern.
     - blocking
     - Host clock edges with corners through the access passes.
     - ``function`` at every corner
     - Met: 0 errors at all five corners.
   * - R24
     - RST_N rose on a falling clock edge and stopped the ss_cold run 2 ns later.
     - blocking
     - Every host input moves 100 ns after a falling edge.
     - ``retention`` at ss_cold, every sample
     - Met: all three ss_cold samples complete.
   * - R25
     - Closing the 40 um rail switch with the pass device lifts every cell node by up to 1 V at once, about 10 mA.
     - blocking
     - Soft wake-up: ISOLATE, a separate FSM output, closes the switch and ends the array's gating a cycle after
       STBY falls.
     - ``rush_ma`` at every corner and sample, row ``wake_rush_current``
     - Met: 0.22 to 0.63 mA against 2 mA, highest at ff_hot; no run stops at the wake-up.
   * - R26
     - A ``pulse`` source lost a breakpoint; several CODE bits ramping together diverged in the string's tree.
     - blocking
     - Every repeating source a PWL; CODE in Gray code with the tree's leaves in reflected order, one select line a
       step; 100 ps bridge edges.
     - ``retention`` at every corner and sample
     - Met: all 15 runs complete. Plain clock edges in the read pass still stopped tt sample 2 (64.5 us), so the
       read and write passes keep five-segment edges.
   * - R27
     - CPU figures do not carry between machines, and the uncapped run would pass CI's limit on a slow machine.
     - serious
     - Budget by count: 50,000 iterations a retention run, 30,000 a function run, 1.2 million in all.
     - ``rusage`` of every run, README CPU table
     - Open: 59,100 to 64,400 a retention run, 32,300 to 33,900 a function run, 1.37 million in all (63.5 minutes
       on 8 cores and 429 CPU-minutes in the clean-clone run, 20 and 110 in the ``signoff run`` of a05c0f7 on the
       same machine under less load). The attempts are in doc/design_notes.md.
   * - R28
     - Rail scaling saves little leakage in this process.
     - serious
     - The analysis is recorded and the leakage bench prints its ratio at ff_hot.
     - ``leakage`` at ff_hot; README
     - Recorded: ratio 0.355 at ff_hot against the 0.2 stretch row, which is out of reach by rail scaling alone.
   * - R29
     - The DC hold sweep cannot hold VRAIL at the swept supply.
     - blocking
     - VREF held at 0 V through the sweep.
     - The hold sweep's own check
     - Open: the hold sweep is not built.
   * - R30
     - The DC deck has no shown way to start from the written pattern, and draws depend on instance order.
     - blocking
     - A start check on every cell's sign, and equal draws shown on a small deck.
     - A pytest case and the sweep's start check
     - Open: the hold sweep is not built.
   * - R31
     - SLEEP rising during the wake-up raises READY for one cycle.
     - minor
     - Straight back to the search without READY.
     - ``logic`` case
     - Met in the testbench.
   * - R32
     - Rail ripple misses at ss_cold: spikes at each 1 ns supply edge.
     - serious
     - Direct high-frequency decoupling on VRAIL, with the phase margin checked again.
     - ``ripple`` and ``stability`` at every corner
     - Met: a fifth of the rail capacitor (1 pF cap_cmim) sits directly on VRAIL, same area. Ripple 7.4 to 8.2 mV
       at the five corners (16.1 to 28.8 mV before, in the ``signoff run`` of a05c0f7), phase margin above.
