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
     - Met. FSM part: ``logic`` bench, no unknown output, every output low in reset. Hold sweeps: each data is a
       separate ngspice run of the retention bench's own deck (d_cosim serves one analysis a run), with the cells
       started by bench pulls that are exactly zero below 0.35 V. The planted-offset case (four core cells at tt
       with mismatch, 100 mV in series with one pull-down's gate, tests/test_hold_sweep.py) reports the planted
       cell as the highest DRV, 0.133 V against 0.093 V for the other data's worst. A hand run of the whole
       macro's checkerboard sweep (tt sample 1) with the same 100 mV planted in one cell lost that cell between
       0.115 and 0.110 V, below the sample's own worst cell (0.123 V), so there the planted cell was not the highest.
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
     - ``vref_missing`` at tt and ff_hot
     - See R14.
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
(R24 to R32). The canary's tracking, the bias monitor and the hold sweep (R11, R14, R15, R19 to R21, R29, R30) were
taken up together; the rebuilt canary was reviewed once more on its own (C1 to C7, below). Figures below come from the schematic, in the clean-clone run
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
   * - R11
     - The canary does not track the core: its fixed disturb current makes it a PMOS-threshold monitor, and its
       0.36 V trip at ss_cold puts the lock more than 250 mV above the worst core cell.
     - blocking
     - Core-type disturbs with gates on string taps on both canaries, the core's channel length, taps from a table
       of trip against worst core DRV.
     - ``canary_step`` and ``canary_dc`` at every corner; ``rail_margin`` on all 15 samples
     - Open. The rebuilt canary is in the macro since 33acbff. In the clean-clone run of ``.ci/run`` at 33acbff
       ``rail_margin`` was 113 to 210 mV at the 11 samples measured, inside the limits; it is not measured at
       ss_cold samples 1 to 3 (transients stop at the wake-up) and tt sample 1 (hold sweep stopped), so it stays in
       signoff/pending. With the first-cut canary (c58add2) it was 162 to 260 mV.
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
   * - R14
     - The bias monitor never asserts: its output is held down by its own off-leakage without NBIAS.
     - serious
     - A strong-inversion pull-up (a 400 um PMOS stack) that the NBIAS mirror overcomes, buffered; a second monitor
       in the regulator holds the pass device on. The detectors' own park was dropped (design notes).
     - ``vref_missing`` at tt and ff_hot, with VREF removed during the transient after a normal start; ``detector``
       at every corner
     - ``vref_missing`` (``signoff sim`` at 8ce0211, before the regulator's monitor): CAL_ERR 3 cycles after the search start at tt and ff_hot, LOCKED low, 0 read errors; VRAIL at least 0.9944 VDD at tt, but 0.879 VDD at ff_hot, where the unbiased OTA turned the pass device off. A scratch copy with a bias monitor in the regulator held at least 0.994 VDD over the first 8 us at ff_hot; the regulator's monitor as built had not finished its run in the bench when this was written. The monitor reads 0.01 to 3.1 uV with NBIAS and VDD without it at all five corners (``detector``
       bench of the monitor branch), and draws 9 to 24 nA. The detectors do not park high without bias
       (signoff/pending, detector_park).
   * - R15
     - canary_step does not test the canary as the macro uses it.
     - serious
     - VCTRL and the rail from drips_string and drips_regulator at the FSM's code timing, a staircase that
       continues below CODE 0, FAIL timed from the CODE edge, one bank for each TRIM value.
     - ``canary_step`` at all five corners
     - Bench rebuilt and run at all five corners on the rebuilt canary (``signoff sim`` at 3d94a9a), 57,000 to
       74,000 Newton iterations a run for the four sets. It holds no row while the first-cut canary is in the macro
       (signoff/pending, canary_step_row).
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
   * - R19
     - A canary driven by off-leakage alone cannot flip within a step.
     - blocking
     - Disturb devices with their gates on string taps.
     - ``canary_step`` wherever the trip is above the floor
     - Met on the rebuilt canary: at fs_hot, the only corner where set 0 trips above the floor, FAIL comes 457 ns
       after the CODE step (sets 1 to 3: 253 to 396 ns). In the macro since 33acbff, where canary_step at fs_hot stopped at 12.76 us (signoff/pending).
   * - R20
     - The lock can sit below the canary's own DC trip.
     - blocking
     - Wherever a canary cannot flip within a step, its DC trip stays below 0.327 V.
     - ``canary_dc`` and ``canary_step`` at every corner
     - Met on the rebuilt canary without mismatch: set 0's DC trip is 0.269 to 0.277 V where it trips below the
       floor, 64 to 73 mV under the floor lock. With mismatch set 3 reached 0.331 V at tt (signoff/pending). In
       the macro since 33acbff; canary_dc_trip there 0.269 to 0.277 V.
   * - R21
     - With the disturb on the '1' node only the canary moves against the core across the skews.
     - serious
     - The '0' canary's low node is disturbed by a core-type PMOS.
     - ``canary_dc`` at sf_hot and fs_hot
     - Met on the rebuilt canary: at sf_hot the '0' canary sets the trip (0.271 V against 0.223 V for the '1'
       canary), at fs_hot the '1' canary (0.347 V). In the macro since 33acbff.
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
     - VREF held at 0 V through the sweeps, and a bench conductance of 1 mS from the swept supply to VRAIL, because
       the rail switch and pass device are in subthreshold across the DRV range.
     - The sweep's own check (VDD minus VRAIL under 5 mV) in every retention run
     - Met where the sweeps ran: VDD minus VRAIL at most 4 uV over every sweep of the clean-clone run at c58add2 (11.6 mV at 0.10 V without the tie, hand run at tt sample 1). The checkerboard sweep found no first operating point at ss_cold samples 2 and 3 (design notes).
   * - R30
     - The DC deck has no shown way to start from the written pattern, and draws depend on instance order.
     - blocking
     - Bench pulls that hold each cell's written data above 0.35 V and are exactly zero below; a start check on
       every cell; each sweep a second run of the bench's own deck, so the instances, their order and the seed are
       the same.
     - The sweep's start check in every retention run; tests/test_hold_sweep.py (draws and planted offset)
     - Met where the sweeps ran: every cell split by more than 0.9 of the supply with its written sign at 0.35 V in each sweep of the clean-clone run at c58add2; the draws test passes (probe currents equal to 1e-9 with and without the pulls, and a removed cell shifts the later draw).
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

   * - R33
     - A reset in standby is a hard wake-up: the FSM's asynchronous reset clears STBY and ISOLATE together and sets
       CODE to the top code, so the 40 um switch closes on a rail at the lock and up to four CODE bits move at once.
     - blocking
     - A one-sided slow gate drive for the switch (drips_switch_driver: 2/0.13 um pull-up, 0.15/20 um pull-down,
       0.3 pF to VDD) that also gates the array; CODE without an asynchronous reset, walking one bit a falling edge.
     - ``switch_close`` at every corner; logic testbench cases with RST_N in the search and the hold, clock running
       and stopped
     - Met: peak current from VDD 0.13 to 0.42 mA and fastest climb 0.034 to 0.077 V/ns for a reset
       (clean-clone runs at 197f3c2 and 824d068); the testbench reads 0 failures and 0 unknown outputs.
   * - R34
     - Canaries started flipped would not be rewritten at full rail.
     - none
     - No change; a start-flipped canary was rewritten at every corner in the review's run.
     - A start-flipped case in a canary block bench
     - Not added to a bench yet (signoff/pending, canary_review).
   * - R35
     - A search started while VREF is still rising floor-locks below the worst core DRV plus 60 mV.
     - minor
     - State in the pin table that VREF must be within its range before SLEEP rises.
     - The pin table
     - Stated in the README's use notes; the datasheet is not written yet.
   * - R36
     - With the canary bank on the rail the phase margin at CODE 31 fell to 45.5 degrees at ff_hot.
     - serious
     - The sinks' NMOS is 0.15/4 um, under 0.15 of a reference unit at any code, and the stability bench carries the
       bank at every TRIM value.
     - ``stability`` at CODE 0, 15, 16, 20 and 31 at every corner (rows loop_phase_margin and
       loop_phase_margin_budget)
     - Met: 59.2 to 77.4 degrees over every corner, code and TRIM value, crossover 2.7 to 12.0 MHz, 69.7 degrees at
       ff_hot CODE 31 (clean-clone run at 197f3c2). The bench takes 109,894 Newton iterations against its 30,000
       (signoff/pending, stability_iterations).
   * - R37
     - The ss_cold retention runs stop 2 to 12 ns after STBY falls at the wake-up.
     - blocking
     - No cell is near its fold there: a step of 0.77 ns across the 0.16 V/ns climb diverged in Newton and poisoned
       every retry (design notes, "Wake-up from the floor lock"). The retention bench keeps steps under 1 ns through
       the climb and under 0.5 ns where the sense latches fire, which stopped the read of the same run.
     - ``retention`` at ss_cold, three samples; tests/cases/wake_floor_lock.sp
     - Met at ss_cold: in the clean-clone runs at 197f3c2 and 824d068 all three samples woke and read 0 errors,
       lock in 71 cycles, smallest core split during the climb 0.336 to 0.339 V. Open elsewhere: sf_hot sample 2 and
       fs_hot sample 3 stop at 0.502 us, in reset, and sf_hot sample 3 at 61.98 us, while the switch closes
       (signoff/pending, retention_errors).
   * - R38
     - CI's cost: 2.16 million Newton iterations at 4c2a80e, 77% of the time limit on 8 cores.
     - blocking
     - Hold sweeps on the array alone from 1.1 V, stopped at the first lost cell; canary_step at TRIM 00 only;
       vref_missing cut from 72 to 20 us.
     - The README's cost table, from the clean-clone run
     - Partly met, clean-clone run at 824d068: 1,749,046 iterations in all (2.16 million before), 75 minutes on 8
       cores. Hold sweeps 837 to 25,583 each (121,653 for 24 sweeps, 550,000 before), canary_step 18,674,
       vref_missing 31,690 and 32,457. The retention transient (67,230 to 84,851), function, ripple, standby,
       leakage, vref_missing and stability stay over their caps, and so do eight hold sweeps at ss_cold, fs_hot and
       ff_hot (signoff/pending, iteration_budget).
   * - R39
     - 2 mA from VDD allows a climb of 1.2 to 1.8 V/ns, faster than a core cell's high node can follow.
     - serious
     - The pass gate's pull-down is 0.15/20 um and the switch's gate is slowed (R33), and the retention bench prints
       the climb's fastest rate and every core cell's smallest split during it.
     - ``switch_close`` (wake_slew) at every corner; ``retention`` prints climb_v_per_ns and climb_split_v
     - Met on switch_close (0.034 to 0.077 V/ns) and in the 12 retention runs that woke (0.032 to 0.079 V/ns,
       smallest core split 0.336 V), clean-clone runs at 197f3c2 and 824d068. The crossing at ss, 0 C, 1.32 V is not run
       (signoff/pending, crossings).
   * - R40
     - Inputs moved on CLK's falling edge wrote row 1 into row 0 (kit buffers, tt).
     - serious
     - The Use section states input timing and VREF.
     - No bench
     - Stated. The array_block bench still moves its inputs on the falling edge.

Review of the rebuilt canary
----------------------------

The rebuilt canary departs from the plan (its headers' gates sit on VSS and its taps bias the disturbs), so one
reviewer with no part in it checked it by reading and by block runs of one bank on one string (scratch decks,
``signoff sim`` at five corners, seed 1) before it was relied on. The findings were made on its first form (commits
aacc9a4 and e4e815c); the status says what the later commits changed. Findings come from runs unless marked as
reading.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 18 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - The unswitched '0' disturbs load the reference string: 0.7 to 77 nA for set 0 and up to 608 nA for the
       four sets at ff_hot, which pull VTGT at CODE 0 down by 2.0 (ss_cold) to 84.3 mV (ff_hot) and the floor
       lock to 0.271 V at ff_hot.
     - blocking
     - The string sees gate loads only: switch every disturb with TRIM, and give the taps their own string or a
       buffer.
     - VTGT with and without the bank at several codes and corners
     - Fixed in the rebuild: the '0' disturbs are switched by TRIM and the taps have their own 100-unit string
       (about 1 uA more standby). The check against an unloaded VTGT was not run again.
   * - C2
     - The step and DC benches did not reproduce the macro's loading (four banks on one string), and the DC bench
       did not fail when its canaries started flipped.
     - serious
     - One bank a string; a start check on every canary.
     - ``canary_step`` and ``canary_dc`` at every corner
     - Fixed in the rebuild: one bank for each TRIM value in turn, and drips.post fails a canary that does not start
       with its written sign.
   * - C3
     - The canary does not track the core's worst DRV: from tt to ff_hot the worst DRV moves 8 mV and the stepped
       trip 83 mV, because the trip follows the tap level.
     - serious
     - Fix C1, then place the taps from a table of trip against worst DRV.
     - The trip table; ``rail_margin``
     - Open (signoff/pending, canary_tracking). After the C1 fix set 0 trips below the floor at four corners,
       where the search ends on the floor lock.
   * - C4
     - The lock's distance above the canary's DC trip under ripple is not shown at ff_hot (a floor lock at 0.271 V
       against a DC trip of 0.243 to 0.263 V on the loaded string).
     - serious
     - Fix C1, then keep the lock 25 mV plus the canary's spread above its DC trip.
     - ``ripple_trips`` and ``bank_ripple_trips`` on the rebuilt canary
     - With the taps on their own string the floor lock is 0.343 V against a DC trip of 0.269 V at ff_hot (74 mV).
       No ripple run was made with the rebuilt canary.
   * - C5
     - The bank's standby current is over its budget lines: 396 nA at tt against 0.3 uA, with 124 nA of it from
       VREF through the taps.
     - minor
     - Remove the tap current (C1) and find the rest.
     - ``standby`` at tt
     - Open (signoff/pending, canary_tracking).
   * - C6
     - CRST lifts the virtual supply 5.1 to 5.3 mV above VRAIL at ss_cold (0.9 to 1.6 mV at tt).
     - minor
     - Accept and record it, or add virtual-supply capacitance.
     - A CRST check in ``canary_step``
     - Open (signoff/pending, canary_tracking).
   * - C7
     - From reading: the selected set's sinks stay on in active mode (up to about 2 uA each), and with VREF ahead of
       VDD the '0' disturbs feed the virtual supply.
     - minor
     - Gate the sinks with STBY, or state the active-mode current; run a power-up with VREF first.
     - An active-mode bank current run and a power-up run
     - Partly met. The sinks' NMOS is now 0.15/4 um (R36), so each selected sink draws under 0.15 of a reference
       unit at any rail, and the canary_current bench states the bank's active-mode current: 0.16 uA from VDD and
       0.12 to 0.17 uA from VRAIL at tt, 0.31 and 0.65 to 1.07 uA at ff_hot. Cutting the sinks in active mode needs
       STBY in the bank. The power-up run is open (signoff/pending, canary_review).

Checked and found sound by the same review (runs): flipped canaries do not drive the string; the rewrite restores
both canaries at the lock at all five corners; flips in the macro's loading take 409 to 552 ns; at fs_hot the first
fail is at CODE 2 with a lock at 0.352 V; the canary bit lines follow the canary paper's worst-case hold vector
(section III-A, from reading). Not checked: the ss_cold stepped trip, active mode with flipped cells and power-up,
ripple, mismatch in the macro's loading, sets 1 to 3, detector offset under mismatch, and every whole-macro bench.

Where the floor and where the canary sets the lock
--------------------------------------------------

The search cannot go below CODE 0 (0.30 V), and a search that reaches it locks at CODE 2 (0.34 V). The canary only
sets the lock where its stepped trip lies above the floor, and the lock is then two codes, 40 mV, above the first
failing code. So the lock is the floor lock wherever the canary's trip stays under 0.30 V, and that is safe wherever
the core's worst DRV plus the 60 mV margin stays under 0.34 V. The hold sweeps of the clean-clone run at 33acbff put
the worst core DRV at 0.128 to 0.163 V at tt, ff_hot and sf_hot and 0.208 to 0.228 V at fs_hot, and block runs put
it at 0.11 to 0.13 V at ss_cold, so 0.34 V is 112 to 230 mV above every core cell measured. Set 0's DC trip is 0.269
to 0.277 V at tt, ss_cold, ff_hot and sf_hot (``canary_dc``), under the floor, and 0.347 V at fs_hot, where the search
fails at CODE 2 and locks at about 0.38 V. The search therefore ends on the floor lock at four corners and on a canary
fail at fs_hot. The canary's trip follows its VCTRL tap more than the core's DRV (C3), which the floor hides at four
corners: the margin there is set by the floor and the core, not by the canary, and it stays inside the 60 to 250 mV
window only because the worst DRV stays between 0.09 and 0.28 V. The 120 mV stretch row is out of reach wherever the
worst DRV is under 0.22 V. The item stays open (signoff/pending, canary_tracking).
