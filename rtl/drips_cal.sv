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
    output logic       cal_err
);

  typedef enum logic [2:0] {
    WAKE,
    ACTIVE,
    SEARCH,
    CONFIRM,
    HOLD,
    ERROR
  } state_t;

  localparam logic [4:0] TOP_CODE = 5'd31;
  localparam logic [4:0] FLOOR_LOCK_CODE = 5'd2;
  localparam logic [4:0] BACKOFF = 5'd2;
  localparam logic [2:0] WAKE_CYCLES = 3'd4;

  state_t state;
  logic [1:0] sleep_sync;
  logic sleep_q;
  logic step_phase;        // 0 in the first cycle of a step, 1 in the second
  logic [4:0] code_next;   // applied at the falling edge
  logic [2:0] wake_count;
  logic crst_rise;         // set at a step's first rising edge
  logic crst_fall;         // follows crst_rise half a cycle later

  assign sleep_q = sleep_sync[1];

  // SLEEP SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sleep_sync <= 2'b00;
    else sleep_sync <= {sleep_sync[0], sleep};
  end

  // STEP SEQUENCER
  // A step is two cycles. CRST is high for the first half of the first cycle, CODE moves at its
  // falling edge, and FAIL is sampled at the rising edge that ends the second cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAKE;
      code_next <= TOP_CODE;
      step_phase <= 1'b0;
      wake_count <= 3'd0;
      crst_rise <= 1'b0;
      stby <= 1'b0;
      locked <= 1'b0;
      ready <= 1'b0;
      cal_err <= 1'b0;
    end else begin
      crst_rise <= 1'b0;

      if (!sleep_q && state != WAKE && state != ACTIVE) begin
        // abort or leave standby
        state <= WAKE;
        wake_count <= 3'd0;
        code_next <= TOP_CODE;
        stby <= 1'b0;
        locked <= 1'b0;
        ready <= 1'b0;
      end else begin
        case (state)
          WAKE: begin
            if (wake_count == WAKE_CYCLES - 3'd1) begin
              state <= ACTIVE;
              ready <= 1'b1;
            end else begin
              wake_count <= wake_count + 3'd1;
            end
          end

          ACTIVE: begin
            if (sleep_q) begin
              state <= SEARCH;
              stby <= 1'b1;
              ready <= 1'b0;
              cal_err <= 1'b0;
              code_next <= TOP_CODE;
              crst_rise <= 1'b1;
              step_phase <= 1'b0;
            end
          end

          SEARCH: begin
            if (step_phase == 1'b0) begin
              step_phase <= 1'b1;
            end else begin
              step_phase <= 1'b0;
              crst_rise <= 1'b1;
              if (fail && code >= TOP_CODE - 5'd1) begin
                state <= ERROR;
                crst_rise <= 1'b0;
                stby <= 1'b0;
                cal_err <= 1'b1;
              end else if (fail) begin
                state <= CONFIRM;
                code_next <= code + BACKOFF;
              end else if (code == 5'd0) begin
                state <= CONFIRM;
                code_next <= FLOOR_LOCK_CODE;
              end else begin
                code_next <= code - 5'd1;
              end
            end
          end

          CONFIRM: begin
            if (step_phase == 1'b0) begin
              step_phase <= 1'b1;
            end else begin
              step_phase <= 1'b0;
              if (!fail) begin
                state <= HOLD;
                locked <= 1'b1;
              end else if (code == TOP_CODE) begin
                state <= ERROR;
                stby <= 1'b0;
                cal_err <= 1'b1;
              end else begin
                crst_rise <= 1'b1;
                code_next <= code + 5'd1;
              end
            end
          end

          HOLD: ;

          ERROR: ;

          default: state <= WAKE;
        endcase
      end
    end
  end

  // FALLING-EDGE OUTPUTS
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= TOP_CODE;
      crst_fall <= 1'b0;
    end else begin
      code <= code_next;
      crst_fall <= crst_rise;
    end
  end

  assign crst = crst_rise & ~crst_fall;

endmodule
