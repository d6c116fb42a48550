// Calibration machine on the converter model

`timescale 1ns / 1ps

module cal_fsm_tb;

  localparam int SETTLE = 512;
  localparam int SAMPLES = 64;
  localparam int LATENCY = 3;

  // One edge to see start, then at each of the six codes SETTLE edges and
  // SAMPLES + LATENCY + 1 edges, the last for the machine's retiming register.
  // Decisions and the lock take no edge of their own.
  localparam int STEP_CYCLES = SETTLE + SAMPLES + LATENCY + 1;
  localparam int WORST_CYCLES = 1 + 6 * STEP_CYCLES;

  localparam real HALF_PERIOD = 2.0;
  localparam real CLOCK_START = 1.0;
  localparam real MODEL_D_DELAY = 0.3;
  localparam real LSB = 0.010;
  localparam real LEVEL_LOW = 0.185;
  localparam real LEVEL_HIGH = 0.335;
  localparam logic [4:0] CODE_LOW = 5'd8;
  localparam logic [4:0] CODE_HIGH = 5'd23;

  logic clk = 1'b0;
  logic model_clk = 1'b0;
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

  logic direct = 1'b0;
  logic [2:0] direct_code = 3'b000;
  logic [2:0] model_code;

  string scenario;
  int problems = 0;
  int cycle = 0;
  int glitch_cycle = -1;

  int visits[8];
  logic [2:0] code_seen;

  cal_fsm #(
    .SETTLE(SETTLE),
    .SAMPLES(SAMPLES),
    .LATENCY(LATENCY)
  ) dut (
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

  assign model_code = direct ? direct_code : bias_code;

  cerise_flash_model model (
    .clk(model_clk),
    .vin(vin),
    .code(model_code),
    .d(d)
  );

  // Machine clock
  initial begin
    #(CLOCK_START);
    forever begin
      clk = 1'b1;
      #(HALF_PERIOD);
      clk = 1'b0;
      #(HALF_PERIOD);
    end
  end

  // Model clock, moved so that D changes d_delay_ps after the machine's edge
  initial begin
    int delay_ps;
    if (!$value$plusargs("d_delay_ps=%d", delay_ps)) delay_ps = 300;
    #(CLOCK_START + delay_ps / 1000.0 - MODEL_D_DELAY);
    forever begin
      model_clk = 1'b1;
      #(HALF_PERIOD);
      model_clk = 1'b0;
      #(HALF_PERIOD);
    end
  end

  always @(posedge clk) cycle <= cycle + 1;

  // Drive the requested level at the falling edge
  always @(negedge clk) begin
    real volts;
    volts = level ? LEVEL_HIGH : LEVEL_LOW;
    if (cycle == glitch_cycle) volts = volts + 3 * LSB;
    if (!direct) vin <= $realtobits(volts);
  end

  // Count the codes that a calibration visits
  always @(negedge clk) begin
    if (busy && bias_code !== code_seen) visits[bias_code] = visits[bias_code] + 1;
    code_seen = busy ? bias_code : 3'bxxx;
  end

  // Record a failed check
  task automatic problem(input string text);
    $display("  %s: %s", scenario, text);
    problems = problems + 1;
  endtask

  // Pulse start and count rising edges until done
  task automatic calibrate(output int cycles);
    bit seen_busy;
    seen_busy = 1'b0;
    cycles = 0;
    for (int code = 0; code < 8; code++) visits[code] = 0;
    @(negedge clk) start = 1'b1;
    forever begin
      @(posedge clk);
      cycles = cycles + 1;
      @(negedge clk);
      if (cycles == 1) start = 1'b0;
      if (busy) seen_busy = 1'b1;
      if (seen_busy && done && !busy) break;
      if (cycles > 2 * WORST_CYCLES) begin
        problem($sformatf("no done within %0d cycles", 2 * WORST_CYCLES));
        break;
      end
    end
    $display("  %s: done after %0d cycles, code %03b, no_margin %b, failed %b", scenario, cycles,
             bias_code, no_margin, failed);
  endtask

  // Compare the status with the expected lock
  task automatic check_lock(input logic [2:0] code, input logic margin_missing,
                            input logic none_passed);
    if (bias_code !== code) problem($sformatf("locked %03b, expected %03b", bias_code, code));
    if (no_margin !== margin_missing) problem($sformatf("no_margin %b, expected %b", no_margin, margin_missing));
    if (failed !== none_passed) problem($sformatf("failed %b, expected %b", failed, none_passed));
  endtask

  // Codes from 101 down to the lowest one measured, each visited once
  task automatic check_visits(input int lowest);
    for (int code = 0; code < 8; code++) begin
      if (visits[code] != ((code >= lowest && code <= 5) ? 1 : 0))
        problem($sformatf("code %03b visited %0d times", 3'(code), visits[code]));
    end
  endtask

  // Read D for one code and one input, after four cycles at rest
  task automatic convert(input logic [2:0] code, input real volts, output logic [4:0] result);
    @(negedge clk);
    direct_code = code;
    vin = $realtobits(volts);
    repeat (4) @(negedge clk);
    result = d;
  endtask

  // Calibrate once and check the lock
  task automatic run_margin(input logic [2:0] code, input logic margin_missing,
                            input logic none_passed, input int lowest);
    int cycles;
    calibrate(cycles);
    check_lock(code, margin_missing, none_passed);
    check_visits(lowest);
  endtask

  // Convert at codes 110 and 111 against 101
  task automatic run_alias;
    real inputs[5];
    logic [4:0] base;
    logic [4:0] other;
    logic [4:0] alias_code;
    bit differs;
    inputs[0] = 0.105;
    inputs[1] = 0.185;
    inputs[2] = 0.255;
    inputs[3] = 0.335;
    inputs[4] = 0.415;
    differs = 1'b0;
    direct = 1'b1;
    for (int i = 0; i < 5; i++) begin
      convert(3'b101, inputs[i], base);
      convert(3'b100, inputs[i], other);
      if (other !== base) differs = 1'b1;
      for (int code = 6; code < 8; code++) begin
        convert(code[2:0], inputs[i], alias_code);
        if (alias_code !== base)
          problem($sformatf("code %03b gives D %0d at %.3f V, code 101 gives %0d", code[2:0],
                            alias_code, inputs[i], base));
      end
      $display("  %s: %.3f V gives D %0d at 101, %0d at 100", scenario, inputs[i], base, other);
    end
    if (!differs) problem("codes 101 and 100 convert alike, so the check cannot see an alias");
    direct = 1'b0;
  endtask

  // Calibrate twice, raising start again while busy in the second run
  task automatic run_restart;
    int first;
    int second;
    calibrate(first);
    check_lock(3'b011, 1'b0, 1'b0);

    // Raise start again while busy, in the settling time of code 100
    fork
      calibrate(second);
      begin
        repeat (STEP_CYCLES + 100) @(negedge clk);
        if (!busy) problem("not busy when start is raised again");
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
      end
    join
    check_lock(3'b011, 1'b0, 1'b0);
    check_visits(4);
    if (second != first) problem($sformatf("second run took %0d cycles, first %0d", second, first));
  endtask

  // Drive one sample 3 LSB high while code 101 is measured
  task automatic run_single_miss;
    int cycles;
    glitch_cycle = cycle + SETTLE + SAMPLES / 2;
    calibrate(cycles);
    check_lock(3'b011, 1'b0, 1'b0);
    check_visits(4);
  endtask

  // Hold done to the worst-case count
  task automatic run_bound;
    int cycles;
    calibrate(cycles);
    check_lock(3'b000, 1'b1, 1'b0);
    if (cycles > WORST_CYCLES) problem($sformatf("done after %0d cycles, bound %0d", cycles, WORST_CYCLES));
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario given");
    $display("  %s: worst case %0d cycles", scenario, WORST_CYCLES);

    // Release reset between edges
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    if (scenario == "margin") run_margin(3'b010, 1'b0, 1'b0, 3);
    else if (scenario == "no_margin") run_margin(3'b000, 1'b1, 1'b0, 0);
    else if (scenario == "failed") run_margin(3'b000, 1'b0, 1'b1, 0);
    else if (scenario == "code_alias") run_alias();
    else if (scenario == "restart") run_restart();
    else if (scenario == "single_miss") run_single_miss();
    else if (scenario == "done_bound") run_bound();
    else $fatal(1, "unknown scenario %s", scenario);

    $display("result %s %s", scenario, problems == 0 ? "pass" : "fail");
    $finish;
  end

endmodule
