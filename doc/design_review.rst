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
     - Open. The function bench completes at every corner in 32 to 39 CPU-minutes (hand runs of the deck),
       against the 6 to 10 planned for a whole-macro run: about 32 ms a Newton iteration and 4 iterations an
       accepted point at reltol=1e-4, over 13,500 accepted points. With the solver's pivot threshold at 1e-4 the
       FSM benches complete by hand at tt: standby 37, ripple 36, leakage 45 and retention 58 CPU-minutes
       (sample 1, about 10 times its 6-minute budget; samples 2 and 3 stopped in the read pass). Standby runs in ``make test``; retention and ripple stay capped there.
       The clean-clone ``make test`` run at 4d28499 took 41.5 minutes on 8 cores and 228 CPU-minutes, with
       standby met at 3.36 uA.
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
