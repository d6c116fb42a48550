// Model testbench on a stimulus file

`timescale 1ns / 1ps

module model_tb;

  logic clk = 1'b0;
  logic [63:0] vin = '0;
  logic [2:0] code = '0;
  logic [4:0] d;

  real volts [$];
  int codes [$];

  cerise_flash_model model (
    .clk(clk),
    .vin(vin),
    .code(code),
    .d(d)
  );

  task automatic read_stimulus(input string path);
    int file;
    int number;
    integer code_read;
    real value;
    string line;
    string extra;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open stimulus %s", path);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      if ($sscanf(line, "%f %d", value, code_read) != 2
          || $sscanf(line, "%f %d %s", value, code_read, extra) == 3 || $isunknown(code_read)
          || code_read < 0 || code_read > 7)
        $fatal(1, "model_tb: %s:%0d: expected VIN CODE, found: %s", path, number, line);
      volts.push_back(value);
      codes.push_back(code_read);
    end
    $fclose(file);
    if (volts.size() == 0) $fatal(1, "model_tb: %s holds no samples", path);
  endtask

  initial begin
    string stimulus;
    string codes_out;
    int period_ps;
    int high_ps;
    int low_ps;
    int out;

    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "model_tb: no +stimulus=PATH");
    if (!$value$plusargs("codes_out=%s", codes_out)) $fatal(1, "model_tb: no +codes_out=PATH");
    if (!$value$plusargs("period_ps=%d", period_ps) || period_ps < 2)
      $fatal(1, "model_tb: no +period_ps=N");
    high_ps = period_ps / 2;
    low_ps = period_ps - high_ps;
    read_stimulus(stimulus);
    out = $fopen(codes_out, "w");
    if (out == 0) $fatal(1, "model_tb: cannot write %s", codes_out);

    // Sample j is applied at falling edge j, strobed at the rising edge after
    // it, and read at falling edge j + 2.
    // verilator lint_off ZERODLY
    for (int j = 0; j < volts.size() + 2; j++) begin
      if (j >= 2) $fwrite(out, "%0d\n", d);
      if (j < volts.size()) begin
        vin = $realtobits(volts[j]);
        code = 3'(codes[j]);
      end
      #(low_ps / 1000.0) clk = 1'b1;
      #(high_ps / 1000.0) clk = 1'b0;
    end
    // verilator lint_on ZERODLY

    $fclose(out);
    $display("model_tb: %0d samples at %0d ps", volts.size(), period_ps);
    $finish;
  end

endmodule
