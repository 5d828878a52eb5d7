// Calibration FSM that searches the standby rail down to the canary's fail code and locks two codes above it.
`timescale 1ns / 1ps

module drips_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic       fail,
    output logic [4:0] code,
    output logic       stby,
    output logic       crst,
    output logic       locked,
    output logic       ready,
    output logic       cal_err,
    output logic       isolate
);

  typedef enum logic [2:0] {
    WAKE,
    ACTIVE,
    SEARCH,
    BACKOFF,
    SETTLE,
    CONFIRM,
    HOLD,
    ERROR
  } state_t;

  localparam logic [4:0] TOP_LEVEL = 5'd31;
  localparam logic [4:0] TOP_CODE = 5'b10000;  // Gray code of TOP_LEVEL
  localparam logic [4:0] ERROR_LEVEL = 5'd30;
  localparam logic [4:0] FLOOR_LOCK_LEVEL = 5'd2;
  localparam logic [4:0] BACKOFF_CODES = 5'd2;
  localparam logic [1:0] WAKE_LAST = 2'd3;

  function automatic logic [4:0] to_gray(input logic [4:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [4:0] from_gray(input logic [4:0] gray);
    logic [4:0] value;
    value[4] = gray[4];
    for (int i = 3; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

  state_t state, state_next;
  logic [1:0] sleep_sync;
  logic sleep_q;
  logic [4:0] level;  // code number of the CODE bus
  logic at_top;

  logic phase, phase_next;  // second cycle of a step
  logic sampling;  // this rising edge ends a step
  logic sampled, sampled_next;  // FAIL was recorded at the last rising edge
  logic pass_q, pass_next;  // the one flop that FAIL enters, high for a recorded pass
  logic [4:0] sample_level, sample_level_next;
  logic step_q, step_next;  // a search step may follow the recorded sample
  logic fail_recorded;

  logic crst_rise, crst_rise_next;
  logic crst_fall;
  logic [4:0] target, target_next;
  logic [4:0] code_next;
  logic [4:0] walk;  // CODE one bit closer to the top code
  logic [4:0] below_match;  // every bit below this one is at its top value
  logic [1:0] wake_count, wake_count_next;
  logic stby_next, locked_next, ready_next, cal_err_next;

  assign sleep_q = sleep_sync[1];
  assign level = from_gray(code);
  assign at_top = code == TOP_CODE;
  assign sampling = (state == SEARCH || state == CONFIRM) && phase && sleep_q;
  assign fail_recorded = sampled && !pass_q;

  // SLEEP SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sleep_sync <= 2'b00;
    else sleep_sync <= {sleep_sync[0], sleep};
  end

  // NEXT STATE
  always_comb begin
    state_next = state;
    phase_next = !phase;
    sampled_next = sampling;
    pass_next = sampling && !fail;
    step_next = sampling && state == SEARCH && level != 5'd0;
    sample_level_next = sampling ? level : sample_level;
    crst_rise_next = 1'b0;
    target_next = target;
    wake_count_next = wake_count;
    stby_next = stby;
    locked_next = locked;
    ready_next = ready;
    cal_err_next = cal_err;

    if (!sleep_q && state != WAKE && state != ACTIVE) begin
      // wake-up or abort
      state_next = WAKE;
      wake_count_next = 2'd0;
      stby_next = 1'b0;
      locked_next = 1'b0;
      ready_next = 1'b0;
    end else begin
      case (state)
        WAKE, ACTIVE: begin
          if (sleep_q) begin
            // A search starts only from the top code and once ISOLATE has fallen, so the rail switch
            // is always closed for a cycle after STBY falls.
            wake_count_next = 2'd0;
            if (at_top && !isolate) begin
              state_next = SEARCH;
              phase_next = 1'b0;
              crst_rise_next = 1'b1;
              stby_next = 1'b1;
              ready_next = 1'b0;
              cal_err_next = 1'b0;
            end
          end else if (state == WAKE) begin
            if (wake_count == WAKE_LAST) begin
              state_next = ACTIVE;
              ready_next = 1'b1;
            end else begin
              wake_count_next = wake_count + 2'd1;
            end
          end
        end

        SEARCH: begin
          if (sampled && fail_recorded && sample_level >= ERROR_LEVEL) begin
            state_next = ERROR;
            stby_next = 1'b0;
            cal_err_next = 1'b1;
          end else if (sampled && fail_recorded) begin
            state_next = BACKOFF;
            target_next = sample_level + BACKOFF_CODES;
          end else if (sampled && sample_level == 5'd0) begin
            state_next = BACKOFF;
            target_next = FLOOR_LOCK_LEVEL;
          end
        end

        BACKOFF: begin
          if (level == target) state_next = SETTLE;
        end

        SETTLE: begin
          state_next = CONFIRM;
          phase_next = 1'b0;
          crst_rise_next = 1'b1;
        end

        CONFIRM: begin
          if (sampled && !fail_recorded) begin
            state_next = HOLD;
            locked_next = 1'b1;
          end else if (sampled && sample_level == TOP_LEVEL) begin
            state_next = ERROR;
            stby_next = 1'b0;
            cal_err_next = 1'b1;
          end else if (sampled) begin
            state_next = BACKOFF;
            target_next = sample_level + 5'd1;
          end
        end

        default: ;
      endcase
    end
  end

  // RISING-EDGE REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAKE;
      phase <= 1'b0;
      sampled <= 1'b0;
      pass_q <= 1'b0;
      sample_level <= TOP_LEVEL;
      step_q <= 1'b0;
      crst_rise <= 1'b0;
      target <= TOP_LEVEL;
      wake_count <= 2'd0;
      stby <= 1'b0;
      isolate <= 1'b0;
      locked <= 1'b0;
      ready <= 1'b0;
      cal_err <= 1'b0;
    end else begin
      state <= state_next;
      phase <= phase_next;
      sampled <= sampled_next;
      pass_q <= pass_next;
      sample_level <= sample_level_next;
      step_q <= step_next;
      crst_rise <= crst_rise_next;
      target <= target_next;
      wake_count <= wake_count_next;
      stby <= stby_next;
      isolate <= stby;  // a cycle behind STBY both ways, so the first rewrite runs with the switch closed
      locked <= locked_next;
      ready <= ready_next;
      cal_err <= cal_err_next;
    end
  end

  // CODE MOVES
  // With STBY low the bus walks back to the top code one bit a falling edge, lowest differing bit first. Each bit
  // takes its top value once every bit below it has, so an unknown bus after power-up is resolved in five edges.
  // CODE has no asynchronous reset: a reset in standby must not move several select lines of the string at once.
  always_comb begin
    below_match[0] = 1'b1;
    for (int i = 1; i < 5; i++) below_match[i] = below_match[i-1] && code[i-1] == TOP_CODE[i-1];
    for (int i = 0; i < 5; i++) walk[i] = below_match[i] ? TOP_CODE[i] : code[i];
  end

  always_comb begin
    code_next = code;
    if (!stby) code_next = walk;
    else if (state == SEARCH && sampled && pass_q && level != 5'd0) code_next = to_gray(level - 5'd1);
    else if (state == BACKOFF && level < target) code_next = to_gray(level + 5'd1);
  end

  // FALLING-EDGE REGISTERS
  always_ff @(negedge clk) code <= code_next;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) crst_fall <= 1'b0;
    else crst_fall <= crst_rise || step_q;
  end

  // CANARY REWRITE
  // The rewrite of a search step starts at the edge that records FAIL, so only the recorded bit can gate it,
  // and no rewrite follows a fail. step_q and pass_q rise only at that edge and fall while crst_fall is high,
  // which keeps CRST free of glitches.
  assign crst = (crst_rise || (step_q && pass_q)) && !crst_fall;

endmodule
