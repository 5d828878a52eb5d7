// Self-checking testbench of the calibration FSM around a behavioural canary.
`timescale 1ns / 1ps

module tb_drips_cal;

  localparam real PERIOD = 500.0;
  localparam logic [4:0] TOP_CODE = 5'b10000;
  localparam int WORST_LOCK = 71;
  localparam int WORST_LOCK_STEP_UP = 76;
  localparam int LOCK_LIMIT = 80;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  bit clock_on = 1'b1;
  logic sleep = 1'b0;
  logic fail = 1'b0;
  logic [4:0] code;
  logic stby, crst, locked, ready, cal_err, isolate;

  int failures = 0;
  int unknown_outputs = 0;
  bit monitors_on = 1'b0;

  drips_cal dut (
      .clk(clk), .rst_n(rst_n), .sleep(sleep), .fail(fail), .code(code), .stby(stby), .crst(crst),
      .locked(locked), .ready(ready), .cal_err(cal_err), .isolate(isolate)
  );

  function automatic int level_of(input logic [4:0] gray);
    logic [4:0] value;
    value[4] = gray[4];
    for (int i = 3; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
    return int'(value);
  endfunction

  // Icarus 13 miscounts $countones of an expression, so the bits are counted here.
  function automatic int bits_set(input logic [4:0] value);
    int count = 0;
    for (int i = 0; i < 5; i++) count += int'(value[i] === 1'b1);
    return count;
  endfunction

  // CANARY MODEL
  // The canary fails once the code is at or below trip_code; a rewrite clears it.
  // stuck_fail stands in for a missing VREF, which the bias monitor turns into a fail.
  // A slow trip at edge_level raises FAIL exactly at the edge that samples that code, either ahead of
  // the FSM's flop (edge_early) or after it has sampled.
  int trip_code = -1;
  int confirm_fails = 0;    // rewrites after a back-off that still fail
  bit refail = 1'b0;
  bit stuck_fail = 1'b0;
  int edge_level = -1;
  bit edge_early = 1'b0;
  int edge_countdown = 0;
  bit backed_off = 1'b0;
  int crst_pulses = 0;
  int crst_after_fail = 0;

  // CLOCK
  // An early edge fail settles in its own delta ahead of the rising edge, and a late one is a
  // nonblocking update that lands after the FSM has sampled, so both outcomes are deterministic.
  initial forever begin
    #(PERIOD / 2);
    if (edge_countdown == 1 && edge_early) begin
      fail = 1'b1;
      #0;
    end
    if (clock_on) clk = 1'b1;
    if (edge_countdown == 1 && !edge_early) fail <= 1'b1;
    if (edge_countdown > 0) edge_countdown--;
    #(PERIOD / 2);
    clk = 1'b0;
  end

  always @(posedge crst) begin
    crst_pulses++;
    if (fail) crst_after_fail++;
    if (backed_off && confirm_fails > 0) begin
      refail = 1'b1;
      confirm_fails--;
    end
    if (!stuck_fail) fail <= 1'b0;
  end

  always @(negedge clk) begin
    #10;
    if (stuck_fail) fail = 1'b1;
    else if (stby && !crst && level_of(code) <= trip_code) fail = 1'b1;
    else if (stby && !crst && refail) begin
      fail = 1'b1;
      refail = 1'b0;
    end
  end

  // CHECKS
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL: %s (t = %0t, code %0d)", what, $time, level_of(code));
    end
  endtask

  task automatic check_known(input string when);
    // a reduction XOR is unknown when any bit is
    if ((^{code, stby, crst, locked, ready, cal_err, isolate}) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN outputs %s: code %b stby %b crst %b locked %b ready %b cal_err %b isolate %b", when, code,
               stby, crst, locked, ready, cal_err, isolate);
    end
  endtask

  // EDGE COUNTS
  // Lock time counts rising CLK edges after STBY rises, up to the one that raises LOCKED or CAL_ERR.
  int rising_edges = 0;
  int stby_edge = 0;
  int done_edge = 0;
  int sleep_low_edge = -100;
  realtime last_fall = 0.0;

  always @(posedge clk) begin
    rising_edges++;
    if (sleep === 1'b0) sleep_low_edge = rising_edges;
  end
  always @(negedge clk) last_fall = $realtime;

  // CODE BUS
  logic [4:0] code_seen = 5'b00000;
  realtime last_rise = -1.0e9;
  bit rewritten = 1'b1;     // CRST since the last CODE rise

  // Bits flipped since the last falling edge; CODE may move one bit a cycle at most.
  int flips_this_cycle = 0;

  always @(negedge clk) flips_this_cycle = 0;

  always @(code) begin
    int from, to;
    from = level_of(code_seen);
    to = level_of(code);
    flips_this_cycle += bits_set(code ^ code_seen);
    if (monitors_on) check(flips_this_cycle <= 1, "CODE moves at most one bit a cycle");
    if (monitors_on) begin
      check(bits_set(code ^ code_seen) == 1, "every CODE change flips exactly one bit");
      check(!clk && $realtime == last_fall, "CODE changes at a falling edge");
      if (stby) begin
        check(to == from + 1 || to == from - 1, "CODE moves by exactly one code while STBY is high");
        if (to > from) begin
          backed_off = 1'b1;
          last_rise = $realtime;
          rewritten = 1'b0;
        end
        if (to < from && to == edge_level) edge_countdown = 2;
      end
    end
    code_seen = code;
  end

  // BACK-OFF REWRITE
  // fail_level is the lowest code with FAIL high at a rising edge in this search, or 0 once the floor is reached.
  int fail_level = -1;

  always @(posedge clk) begin
    int now;
    now = level_of(code);
    if (monitors_on && stby && (fail === 1'b1 || now == 0) && (fail_level < 0 || now < fail_level)) fail_level = now;
  end

  always @(posedge crst) begin
    if (monitors_on) begin
      if (fail_level >= 0) check(level_of(code) >= fail_level + 2, "CRST never below two codes above the fail");
      check($realtime - last_rise >= PERIOD / 2, "CRST half a cycle or more after a CODE rise");
      rewritten = 1'b1;
    end
  end

  always @(posedge locked) begin
    done_edge = rising_edges;
    if (monitors_on) check(rewritten, "CRST after the last CODE rise before LOCKED");
  end

  always @(posedge cal_err) done_edge = rising_edges;

  // STBY AND ISOLATE
  realtime stby_fall = -1.0e9;
  realtime stby_rise = -1.0e9;
  realtime reset_fall = -1.0e9;
  bit ready_allowed = 1'b1;

  // A reset clears STBY and ISOLATE together at once, clock or no clock; the switch's slow gate makes that soft.
  always @(negedge rst_n) begin
    reset_fall = $realtime;
    if (monitors_on) begin
      #1 check(!stby && !isolate && !crst && !locked && !ready && !cal_err, "reset clears every output but CODE at once");
      check_known("as reset is asserted");
    end
  end

  always @(posedge stby) begin
    stby_edge = rising_edges;
    fail_level = -1;
    backed_off = 1'b0;
    if (monitors_on) begin
      check(code == TOP_CODE, "a search starts at the top code");
      stby_rise = $realtime;
      #1 check(!isolate, "ISOLATE stays low in the first cycle of STBY");
    end
  end

  always @(posedge isolate) if (monitors_on) check($realtime == stby_rise + PERIOD, "ISOLATE rises one cycle after STBY");

  always @(negedge stby) begin
    if (monitors_on && rst_n) begin
      stby_fall = $realtime;
      #1 check(cal_err || rising_edges - sleep_low_edge <= 3, "STBY falls only on CAL_ERR or after SLEEP falls");
      #(PERIOD - 2) if (reset_fall < stby_fall) check(isolate, "ISOLATE high until one cycle after STBY falls");
      #2 if (reset_fall < stby_fall) check(!isolate, "ISOLATE low one cycle after STBY falls");
    end
  end

  always @(negedge isolate) begin
    if (monitors_on && rst_n) begin
      check(!stby && $realtime == stby_fall + PERIOD, "ISOLATE falls exactly one cycle after STBY");
      check($realtime != stby_fall, "ISOLATE never falls with STBY under SLEEP");
    end
  end

  always @(clk) begin
    #1;
    if (monitors_on && stby && !isolate && $realtime > stby_rise + PERIOD + 2)
      check(1'b0, "ISOLATE high whenever STBY has been high for a cycle");
  end

  always @(posedge ready) if (monitors_on) check(ready_allowed, "READY low when SLEEP rises during the wake-up");

  // SEQUENCES
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Waits for LOCKED or CAL_ERR and returns the lock time, or -1 after 200 cycles.
  task automatic finish_search(output int taken);
    taken = -1;
    for (int i = 0; i < 200 && !locked && !cal_err; i++) begin
      @(posedge clk);
      #1;
    end
    if (locked || cal_err) taken = done_edge - stby_edge;
  endtask

  // Starts a search with the canary tripping at trip and returns 100 ns after the falling edge that follows
  // the given number of cycles, where the host may move an input.
  task automatic into_search(input int trip, input int count);
    trip_code = trip;
    sleep = 1'b1;
    @(posedge stby);
    cycles(count);
    @(negedge clk);
    #100;
  endtask

  // STBY must rise again within 20 cycles.
  task automatic check_restart(input string what);
    bit restarted = 1'b0;
    for (int i = 0; i < 20 && !restarted; i++) begin
      @(posedge clk);
      #1 restarted = stby;
    end
    check(restarted, what);
  endtask

  task automatic search(output int taken);
    sleep = 1'b1;
    @(posedge stby);
    finish_search(taken);
  endtask

  // RESET RELEASE
  // RST_N rises 100 ns after the given falling edge, and the macro must be active six cycles later.
  task automatic release_reset(input int edges, input string when);
    repeat (edges) @(negedge clk);
    #100 rst_n = 1'b1;
    cycles(6);
    check(ready && !stby && !isolate && code == TOP_CODE, {"active after a reset ", when});
    check_known({"after a reset ", when});
  endtask

  task automatic wake;
    sleep = 1'b0;
    cycles(8);
    check(ready && !stby && !isolate && !locked, "READY with STBY and ISOLATE low after SLEEP falls");
    check(code == TOP_CODE, "CODE back at the top code after the wake-up");
  endtask

  int taken;
  int step_up_taken;
  logic [4:0] code_at_reset;

  initial begin
    // RESET
    fail = 1'bx;
    sleep = 1'bx;
    #1 rst_n = 1'b0;
    #1 check((^{stby, crst, locked, ready, cal_err, isolate}) !== 1'bx, "every output but CODE known as reset is asserted");
    check(!stby && !crst && !locked && !ready && !cal_err && !isolate, "every output but CODE low in reset");

    // CODE has no reset and walks one bit a falling edge, so it is known after five edges of the six-cycle reset
    repeat (5) @(negedge clk);
    #1 check_known("after five falling edges in reset");
    check(code == TOP_CODE && bits_set(code) == 1, "CODE at the top code, one bit from zero");
    cycles(1);
    fail = 1'b0;
    sleep = 1'b0;
    @(negedge clk);
    #100 rst_n = 1'b1;
    code_seen = code;
    monitors_on = 1'b1;
    cycles(6);
    check_known("after reset");
    check(ready && !stby && code == TOP_CODE, "active at the top code after reset");

    // A FAIL AT CODE 12 LOCKS AT 14
    trip_code = 12;
    crst_after_fail = 0;
    search(taken);
    check(locked && level_of(code) == 14, "lock two codes above the fail");
    check(!fail, "FAIL low at LOCKED");
    check(crst_after_fail >= 1, "canaries rewritten after the fail, before LOCKED");
    check(taken > 0 && taken <= LOCK_LIMIT, "lock within 80 cycles");
    $display("lock at code %0d after %0d cycles", level_of(code), taken);
    cycles(10);
    check(locked && stby && isolate && level_of(code) == 14, "lock held");
    wake();

    // A FAIL THAT SURVIVES THE BACK-OFF STEPS UP ONE CODE
    trip_code = 8;
    confirm_fails = 1;
    search(taken);
    check(locked && level_of(code) == 11, "one step up when the confirm fails");
    wake();
    confirm_fails = 0;

    // NO FAIL DOWN TO CODE 0 LOCKS AT CODE 2
    trip_code = -1;
    search(taken);
    check(locked && level_of(code) == 2, "floor lock at CODE 2");
    check(taken > 0 && taken <= LOCK_LIMIT, "floor lock within 80 cycles");
    check(taken > 0 && taken <= WORST_LOCK, "floor lock within 71 cycles");
    $display("floor lock after %0d cycles", taken);
    wake();

    // A FAIL AT CODE 0 LOCKS AT CODE 2
    trip_code = 0;
    search(taken);
    check(locked && level_of(code) == 2, "lock at CODE 2 for a fail at CODE 0");
    check(taken > 0 && taken <= WORST_LOCK, "lock within 71 cycles for a fail at CODE 0");
    $display("lock for a fail at code 0 after %0d cycles", taken);
    wake();

    // FLOOR LOCK WITH ONE STEP UP
    trip_code = -1;
    confirm_fails = 1;
    search(step_up_taken);
    check(locked && level_of(code) == 3, "floor lock stepped up to CODE 3");
    check(step_up_taken > 0 && step_up_taken <= WORST_LOCK_STEP_UP, "floor lock with one step up within 76 cycles");
    $display("floor lock with one step up after %0d cycles", step_up_taken);
    wake();
    confirm_fails = 0;

    // A FAIL AT THE TOP CODES SETS CAL_ERR
    trip_code = 30;
    search(taken);
    check(cal_err && !stby && !locked, "CAL_ERR with STBY low for a fail at CODE 30");
    check(taken > 0 && taken <= 6, "CAL_ERR within the first two steps");
    wake();

    // A CONFIRM THAT FAILS AT CODE 31 SETS CAL_ERR
    trip_code = 29;
    confirm_fails = 1;
    search(taken);
    check(cal_err && !stby && !locked, "CAL_ERR with STBY low when the confirm fails at CODE 31");
    wake();
    confirm_fails = 0;

    // A MISSING REFERENCE HOLDS FAIL HIGH
    trip_code = -1;
    stuck_fail = 1'b1;
    search(taken);
    check(cal_err && !stby, "CAL_ERR when FAIL never falls");
    stuck_fail = 1'b0;
    fail = 1'b0;
    wake();

    // FAIL MOVING AT THE SAMPLING EDGE
    for (int early = 1; early >= 0; early--) begin
      string outcome;
      outcome = early ? "early" : "late";
      edge_early = early[0];
      edge_level = 12;
      trip_code = 11;
      search(taken);
      check(locked && !cal_err, "lock for a fail at the edge at CODE 12");
      check(level_of(code) == (early ? 14 : 13), "lock two codes above the recorded code at CODE 12");
      check(level_of(code) == fail_level + 2, "lock two codes above the first fail seen");
      check(level_of(code) > edge_level, "lock above the code that trips at the edge");
      $display("edge fail at code 12 (%s): lock at code %0d after %0d cycles", outcome,
               level_of(code), taken);
      wake();

      edge_level = 30;
      trip_code = 29;
      search(taken);
      if (early) begin
        check(cal_err && !stby && !locked, "CAL_ERR with STBY low for a fail at the edge at CODE 30");
      end else begin
        check(locked && !cal_err && level_of(code) == 31, "lock at CODE 31 for a late fail at the edge at CODE 30");
      end
      check(cal_err || (locked && level_of(code) == fail_level + 2), "CAL_ERR or a lock two codes above the fail");
      check(!locked || level_of(code) > edge_level, "lock above the code that trips at the edge");
      $display("edge fail at code 30 (%s): %0s at code %0d after %0d cycles", outcome,
               cal_err ? "CAL_ERR" : "lock", level_of(code), taken);
      wake();
    end
    edge_level = -1;

    // SLEEP RISING DURING THE WAKE-UP
    // Lock codes 14 and 10 are three and five bits from the top code; SLEEP is seen at the third and fourth wake cycle.
    for (int lock_case = 0; lock_case < 2; lock_case++) begin
      for (int delay = 0; delay < 2; delay++) begin
        trip_code = lock_case == 0 ? 12 : 8;
        search(taken);
        ready_allowed = 1'b0;
        sleep = 1'b0;
        @(negedge stby);
        repeat (delay) @(posedge clk);
        @(negedge clk);
        #100 sleep = 1'b1;
        check_restart("search restarts when SLEEP rises during the wake-up");
        finish_search(taken);
        check(locked && level_of(code) == trip_code + 2, "lock after a restart during the wake-up");
        check(!ready, "READY low after a restart during the wake-up");
        ready_allowed = 1'b1;
        wake();
      end
    end

    // SLEEP LOW FOR ONE CYCLE AT A LOCK ON THE TOP CODE
    trip_code = 29;
    search(taken);
    check(locked && level_of(code) == 31, "lock at CODE 31");
    ready_allowed = 1'b0;
    @(negedge clk);
    #100 sleep = 1'b0;
    cycles(1);
    @(negedge clk);
    #100 sleep = 1'b1;
    @(negedge stby);
    finish_search(taken);
    check(locked && level_of(code) == 31, "lock after SLEEP was low for one cycle");
    ready_allowed = 1'b1;
    wake();

    // SLEEP FALLING ABORTS A SEARCH
    into_search(3, 10);
    sleep = 1'b0;
    cycles(3);
    #1 check(!stby && !locked, "abort returns STBY low");
    cycles(5);
    check(ready && !isolate, "READY after an abort");

    // RESET DURING THE SEARCH, CLOCK RUNNING
    trip_code = 12;
    sleep = 1'b1;
    @(posedge stby);
    cycles(15);
    #137 rst_n = 1'b0;
    check(level_of(code) < 31, "reset lands below the top code");
    repeat (6) @(negedge clk);
    #1 check(code == TOP_CODE, "CODE back at the top code within six cycles of a reset");
    check_known("in a reset during the search");
    sleep = 1'b0;
    release_reset(1, "during the search");

    // RESET DURING THE HOLD, CLOCK STOPPED
    // Lock code 10 is five bits from the top code, the longest walk.
    trip_code = 8;
    search(taken);
    check(locked && level_of(code) == 10, "lock at CODE 10");
    cycles(2);
    @(negedge clk);
    #100 clock_on = 1'b0;
    #1000 rst_n = 1'b0;
    code_at_reset = code;
    #(PERIOD * 4) check(code == code_at_reset, "CODE stays where it is while the clock is stopped");
    check(!stby && !isolate && !locked, "STBY and ISOLATE low in reset with the clock stopped");
    check_known("in a reset with the clock stopped");
    clock_on = 1'b1;
    repeat (5) @(negedge clk);
    #1 check(code == TOP_CODE, "CODE walks to the top code in five cycles once the clock runs");
    sleep = 1'b0;
    cycles(1);
    release_reset(1, "during the hold");

    // RESET DURING THE HOLD, CLOCK RUNNING, SLEEP STILL HIGH
    trip_code = 8;
    search(taken);
    cycles(3);
    #200 rst_n = 1'b0;
    repeat (6) @(negedge clk);
    #100 rst_n = 1'b1;
    check_known("after a reset in standby with SLEEP high");
    check_restart("search restarts after a reset with SLEEP high");
    finish_search(taken);
    check(locked && level_of(code) == 10, "lock after a reset during the hold");
    wake();

    // RESET DURING THE SEARCH, CLOCK STOPPED
    into_search(3, 9);
    clock_on = 1'b0;
    #300 rst_n = 1'b0;
    code_at_reset = code;
    #(PERIOD * 3) check(code == code_at_reset, "CODE stays where it is while the clock is stopped");
    check_known("in a reset during the search with the clock stopped");
    clock_on = 1'b1;
    sleep = 1'b0;
    release_reset(6, "with the clock stopped");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(PERIOD * 4000);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
