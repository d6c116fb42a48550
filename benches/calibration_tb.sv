// Calibration machine on the converter model

`timescale 1ns / 1ps

module calibration_tb;

  localparam real LEVEL_LOW = 0.185;
  localparam real LEVEL_HIGH = 0.335;
  localparam logic [4:0] CODE_LOW = 5'd8;
  localparam logic [4:0] CODE_HIGH = 5'd23;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [63:0] vin = $realtobits(LEVEL_LOW);
  logic [4:0] d;
  logic level;
  logic [2:0] bias_code;
  logic busy;
  logic done;
  logic no_margin;
  logic failed;
  int cycles = 0;
  bit finished = 1'b0;

  cal_fsm machine (
    .clk(clk),
    .rst_n(rst_n),
    .start(start),
    .adc_code(d),
    .expect_low(CODE_LOW),
    .expect_high(CODE_HIGH),
    .level(level),
    .bias_code(bias_code),
    .busy(busy),
    .done(done),
    .no_margin(no_margin),
    .failed(failed)
  );

  cerise_flash_model model (
    .clk(clk),
    .vin(vin),
    .code(bias_code),
    .d(d)
  );

  initial begin
    string log_path;
    int period_ps;
    int high_ps;
    int low_ps;
    int limit;
    int log_file;

    if (!$value$plusargs("log=%s", log_path)) $fatal(1, "calibration_tb: no +log=PATH");
    if (!$value$plusargs("period_ps=%d", period_ps) || period_ps < 2)
      $fatal(1, "calibration_tb: no +period_ps=N");
    if (!$value$plusargs("limit=%d", limit) || limit < 1)
      $fatal(1, "calibration_tb: no +limit=CYCLES");
    high_ps = period_ps / 2;
    low_ps = period_ps - high_ps;
    log_file = $fopen(log_path, "w");
    if (log_file == 0) $fatal(1, "calibration_tb: cannot write %s", log_path);

    // Falling edges fall at whole periods. The level that the machine asks for
    // at a rising edge is driven at the falling edge after it, and each
    // applied sample is logged with the code that converts it and busy.
    // verilator lint_off ZERODLY
    for (int edge_count = 0; edge_count < limit + 16; edge_count++) begin
      if (edge_count == 4) rst_n = 1'b1;
      if (edge_count == 8) start = 1'b1;
      if (edge_count == 10) start = 1'b0;
      if (edge_count >= 8) begin
        vin = $realtobits(level ? LEVEL_HIGH : LEVEL_LOW);
        $fwrite(log_file, "sample %0d %0d %0d\n", bias_code, level, busy);
      end
      #(low_ps / 1000.0) clk = 1'b1;
      if (edge_count >= 8) cycles++;
      #(high_ps / 1000.0) clk = 1'b0;
      if (edge_count >= 8 && done && !busy) begin
        finished = 1'b1;
        break;
      end
    end
    // verilator lint_on ZERODLY

    $fwrite(log_file, "result %0d %0d %0d %0d %0d\n", finished, cycles, bias_code, no_margin, failed);
    $fclose(log_file);
    $display("calibration_tb: done %0d after %0d cycles, code %03b, no_margin %0d, failed %0d",
             finished, cycles, bias_code, no_margin, failed);
    $finish;
  end

endmodule
