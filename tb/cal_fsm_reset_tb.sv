// Calibration machine under reset

`timescale 1ns / 1ps

module cal_fsm_reset_tb;

  localparam int OUTPUT_BITS = 8;
  localparam int CYCLES = 200;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic [4:0] adc_code = 5'bx;
  logic [4:0] expect_low = 5'bx;
  logic [4:0] expect_high = 5'bx;
  logic level;
  logic [2:0] bias_code;
  logic busy;
  logic done;
  logic no_margin;
  logic failed;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int seed = 7;
  int checks = 0;

  cal_fsm dut (
    .clk(clk),
    .rst_n(rst_n),
    .start(start),
    .adc_code(adc_code),
    .expect_low(expect_low),
    .expect_high(expect_high),
    .level(level),
    .bias_code(bias_code),
    .busy(busy),
    .done(done),
    .no_margin(no_margin),
    .failed(failed)
  );

  assign outputs = {level, bias_code, busy, done, no_margin, failed};

  // Mark each output bit that is X or Z
  task automatic check_outputs;
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    end
    checks = checks + 1;
  endtask

  // Pick 0, 1, X or Z
  function automatic logic any_value();
    case ($unsigned($random(seed)) % 4)
      0: any_value = 1'b0;
      1: any_value = 1'b1;
      2: any_value = 1'bx;
      default: any_value = 1'bz;
    endcase
  endfunction

  initial begin
    // Assert reset with the clock unknown and still
    #1 rst_n = 1'b0;
    #1 check_outputs();
    #10 check_outputs();

    // Toggle the clock, start and D, every value allowed
    repeat (CYCLES) begin
      clk = 1'b1;
      start = any_value();
      for (int i = 0; i < 5; i++) adc_code[i] = any_value();
      #1 check_outputs();
      #1 clk = 1'b0;
      expect_low = {5{any_value()}};
      expect_high = {5{any_value()}};
      #1 check_outputs();
      #1 clk = any_value();
      #1 check_outputs();
      #1;
    end

    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (unknown[i]) $display("  output bit %0d was unknown", i);
    end
    $display("  %0d checks of %0d output bits", checks, OUTPUT_BITS);
    $display("result reset unknown_bits %0d", $countones(unknown));
    $finish;
  end

endmodule
