// Self-checking testbench of the calibration FSM around a behavioural canary.
`timescale 1ns / 1ps

module tb_drips_cal;

  localparam real PERIOD = 500.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic sleep = 1'b0;
  logic fail = 1'b0;
  logic [4:0] code;
  logic stby, crst, locked, ready, cal_err;

  int failures = 0;
  int unknown_outputs = 0;

  // CANARY MODEL
  // The canary fails once the code is at or below trip_code; a rewrite clears it.
  // stuck_fail stands in for a missing VREF, which the bias monitor turns into a fail.
  int trip_code = -1;
  int confirm_fails = 0;    // fails that survive the back-off rewrite
  bit stuck_fail = 1'b0;
  int crst_pulses = 0;
  int crst_after_fail = 0;

  drips_cal dut (
      .clk(clk), .rst_n(rst_n), .sleep(sleep), .fail(fail), .code(code), .stby(stby), .crst(crst),
      .locked(locked), .ready(ready), .cal_err(cal_err)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge crst) begin
    crst_pulses++;
    if (fail) crst_after_fail++;
    if (!stuck_fail) fail <= 1'b0;
  end

  always @(negedge clk) begin
    #10;
    if (stuck_fail) fail = 1'b1;
    else if (stby && !crst && int'(code) <= trip_code) fail = 1'b1;
    else if (stby && !crst && confirm_fails > 0 && int'(code) <= trip_code + 2 && dut.state == dut.CONFIRM) begin
      fail = 1'b1;
      confirm_fails--;
    end
  end

  // CHECKS
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL: %s (t = %0t, code %0d)", what, $time, code);
    end
  endtask

  task automatic check_known(input string when);
    // a reduction XOR is unknown when any bit is
    if ((^{code, stby, crst, locked, ready, cal_err}) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN outputs %s: code %b stby %b crst %b locked %b ready %b cal_err %b", when, code, stby, crst,
               locked, ready, cal_err);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Runs one search and returns the cycles from the first step (STBY rising) to LOCKED or CAL_ERR.
  task automatic search(output int taken);
    int start;
    sleep = 1'b1;
    @(posedge stby);
    start = 0;
    taken = 0;
    while (!locked && !cal_err && taken < 200) begin
      @(posedge clk);
      taken++;
    end
  endtask

  task automatic wake;
    sleep = 1'b0;
    cycles(8);
    check(ready && !stby && !locked, "READY with STBY low after SLEEP falls");
  endtask

  int taken;

  initial begin
    // RESET
    fail = 1'bx;
    sleep = 1'bx;
    #1 rst_n = 1'b0;
    #1 check_known("as reset is asserted");
    cycles(2);
    check_known("in reset");
    check(!stby && !crst && !locked && !ready && !cal_err, "every output low in reset");
    fail = 1'b0;
    sleep = 1'b0;
    rst_n = 1'b1;
    cycles(6);
    check_known("after reset");
    check(ready && !stby && code == 5'd31, "active at the top code after reset");

    // A FAIL AT CODE 12 LOCKS AT 14
    trip_code = 12;
    crst_after_fail = 0;
    search(taken);
    check(locked && code == 5'd14, "lock two codes above the fail");
    check(!fail, "FAIL low at LOCKED");
    check(crst_after_fail >= 1, "canaries rewritten after the fail, before LOCKED");
    check(taken <= 80, "lock within 80 cycles");
    $display("lock at code %0d after %0d cycles", code, taken);
    cycles(10);
    check(locked && stby && code == 5'd14, "lock held");
    wake();

    // A FAIL THAT SURVIVES THE BACK-OFF STEPS UP ONE CODE
    trip_code = 8;
    confirm_fails = 1;
    search(taken);
    check(locked && code == 5'd11, "one step up when the confirm fails");
    wake();
    confirm_fails = 0;

    // NO FAIL DOWN TO CODE 0 LOCKS AT CODE 2
    trip_code = -1;
    search(taken);
    check(locked && code == 5'd2, "floor lock at CODE 2");
    check(taken <= 80, "floor lock within 80 cycles");
    $display("floor lock after %0d cycles", taken);
    wake();

    // A FAIL AT THE TOP CODES SETS CAL_ERR
    trip_code = 30;
    search(taken);
    check(cal_err && !stby && !locked, "CAL_ERR with STBY low for a fail at CODE 30");
    check(taken <= 6, "CAL_ERR within the first two steps");
    wake();

    // A MISSING REFERENCE HOLDS FAIL HIGH
    trip_code = -1;
    stuck_fail = 1'b1;
    search(taken);
    check(cal_err && !stby, "CAL_ERR when FAIL never falls");
    stuck_fail = 1'b0;
    fail = 1'b0;
    wake();

    // SLEEP FALLING ABORTS A SEARCH
    trip_code = 3;
    sleep = 1'b1;
    @(posedge stby);
    cycles(10);
    sleep = 1'b0;
    cycles(3);
    check(!stby && !locked, "abort returns STBY low");
    cycles(5);
    check(ready, "READY after an abort");
    check_known("at the end");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(PERIOD * 2000);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
