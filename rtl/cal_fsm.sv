// Bias code calibration

`timescale 1ns / 1ps

module cal_fsm #(
  parameter int SETTLE  = 512,
  parameter int SAMPLES = 64,
  parameter int LATENCY = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [4:0] adc_code,
  input  logic [4:0] expect_low,
  input  logic [4:0] expect_high,
  output logic       level,
  output logic [2:0] bias_code,
  output logic       busy,
  output logic       done,
  output logic       no_margin,
  output logic       failed
);

  localparam int MEASURE = SAMPLES + LATENCY + 1;
  localparam int COUNT_MAX = (SETTLE > MEASURE) ? SETTLE : MEASURE;
  localparam int COUNT_WIDTH = $clog2(COUNT_MAX);
  localparam logic [2:0] CODE_FIRST = 3'b101;
  localparam logic [6:0] SEQUENCE_SEED = 7'b1011001;

  typedef enum logic [1:0] {
    IDLE,
    SETTLING,
    MEASURING
  } state_t;

  state_t state;
  logic [COUNT_WIDTH-1:0] count;
  logic [1:0] reset_sync;
  logic reset_n;
  logic [4:0] sample;
  logic [4:0] held;
  logic start_last;
  logic [6:0] sequence_state;
  logic [LATENCY-1:0] history;
  logic miss;
  logic [4:0] target;
  logic [5:0] error;
  logic close;
  logic compare;
  logic last;
  logic passed;

  // Release reset on a rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // D changes 0.3 ns after the rising edge, about as late as the clock tree
  // inserts, so it is captured half a period away from that edge.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) sample <= '0;
    else sample <= adc_code;
  end

  // Retime D to the rising edge, so the comparison and the decision get a
  // whole period. This adds one cycle after LATENCY.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) held <= '0;
    else held <= sample;
  end

  // Compare with the level requested LATENCY + 1 edges ago
  assign target = history[LATENCY-1] ? expect_high : expect_low;
  assign error = {1'b0, held} - {1'b0, target};
  assign close = (error == 6'd0) || (error == 6'd1) || (error == 6'h3f);
  assign compare = (state == MEASURING) && (count > COUNT_WIDTH'(LATENCY));
  assign last = (state == MEASURING) && (count == COUNT_WIDTH'(MEASURE - 1));
  assign passed = !miss && close;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      count <= '0;
      start_last <= 1'b0;
      sequence_state <= SEQUENCE_SEED;
      history <= '0;
      miss <= 1'b0;
      level <= 1'b0;
      bias_code <= 3'b000;
      busy <= 1'b0;
      done <= 1'b0;
      no_margin <= 1'b0;
      failed <= 1'b0;
    end else begin
      start_last <= start;
      history <= {history[LATENCY-2:0], level};

      // Note any sample more than 1 LSB off
      if (compare && !close) miss <= 1'b1;

      case (state)
        // Start at code 101 on a rising start
        IDLE: begin
          if (start && !start_last) begin
            state <= SETTLING;
            count <= '0;
            bias_code <= CODE_FIRST;
            busy <= 1'b1;
            done <= 1'b0;
            no_margin <= 1'b0;
            failed <= 1'b0;
          end
        end

        // Wait for the bias to settle
        SETTLING: begin
          if (count == COUNT_WIDTH'(SETTLE - 1)) begin
            state <= MEASURING;
            count <= '0;
            miss <= 1'b0;
            sequence_state <= SEQUENCE_SEED;
          end else begin
            count <= count + 1'b1;
          end
        end

        MEASURING: begin
          // Request the next pseudo-random level
          if (count < COUNT_WIDTH'(SAMPLES)) begin
            level <= sequence_state[6];
            sequence_state <= {sequence_state[5:0], sequence_state[6] ^ sequence_state[5]};
          end

          // Decide after the last comparison
          if (!last) begin
            count <= count + 1'b1;
          end else if (passed) begin
            // Lock one code toward 000 for margin
            state <= IDLE;
            busy <= 1'b0;
            done <= 1'b1;
            if (bias_code == 3'b000) no_margin <= 1'b1;
            else bias_code <= bias_code - 1'b1;
          end else if (bias_code == 3'b000) begin
            state <= IDLE;
            busy <= 1'b0;
            done <= 1'b1;
            failed <= 1'b1;
          end else begin
            state <= SETTLING;
            count <= '0;
            bias_code <= bias_code - 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
