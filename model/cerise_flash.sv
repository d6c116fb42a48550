// cerise-flash real-number model

`timescale 1ns / 1ps

module cerise_flash_model (
  input  logic        clk,
  input  logic [63:0] vin,
  input  logic [2:0]  code,
  output logic [4:0]  d
);

  localparam int CODES = 6;
  localparam int SLICES = 31;
  localparam int MAX_ROWS = 32;
  localparam real OUTPUT_DELAY_NS = 0.3;

  // parameters from the file
  real trip [CODES][1:SLICES];
  bit trip_given [CODES][1:SLICES];
  real delay_overdrive_mv [CODES][MAX_ROWS];
  real delay_ns [CODES][MAX_ROWS];
  int delay_rows [CODES];
  real noise_mv;
  bit noise_given;
  logic [63:0] noise_state;
  bit seed_given;

  // converter state
  realtime vin_changed;
  realtime released;
  logic [SLICES:1] thermometer;

  function automatic string strip_comment(input string line);
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") return line.substr(0, i - 1);
    end
    return line;
  endfunction

  function automatic bit blank(input string text);
    byte character;
    for (int i = 0; i < text.len(); i++) begin
      character = text[i];
      if (character != 8'd9 && character != 8'd10 && character != 8'd13 && character != 8'd32)
        return 1'b0;
    end
    return 1'b1;
  endfunction

  task automatic read_params(input string path);
    int file;
    int number;
    string line;
    string text;
    string keyword;
    string extra;
    integer code_read;
    integer index;
    integer seed;
    real value;
    real second;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cerise_flash_model: cannot open parameter file %s", path);

    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      text = strip_comment(line);
      if (blank(text)) continue;
      keyword = "";
      void'($sscanf(text, "%s", keyword));

      if (keyword == "trip") begin
        if ($sscanf(text, "%s %d %d %f", keyword, code_read, index, value) != 4
            || $sscanf(text, "%s %d %d %f %s", keyword, code_read, index, value, extra) == 5
            || $isunknown({code_read, index})
            || code_read < 0 || code_read >= CODES || index < 1 || index > SLICES)
          $fatal(1, "cerise_flash_model: %s:%0d: cannot read trip line: %s", path, number, text);
        trip[code_read][index] = value;
        trip_given[code_read][index] = 1'b1;
      end else if (keyword == "delay") begin
        if ($sscanf(text, "%s %d %f %f", keyword, code_read, value, second) != 4
            || $sscanf(text, "%s %d %f %f %s", keyword, code_read, value, second, extra) == 5
            || $isunknown(code_read)
            || code_read < 0 || code_read >= CODES || value < 0.0 || second < 0.0)
          $fatal(1, "cerise_flash_model: %s:%0d: cannot read delay line: %s", path, number, text);
        index = delay_rows[code_read];
        if (index >= MAX_ROWS)
          $fatal(1, "cerise_flash_model: %s:%0d: more than %0d delay rows for code %0d", path,
                 number, MAX_ROWS, code_read);
        if (index > 0 && value <= delay_overdrive_mv[code_read][index - 1])
          $fatal(1, "cerise_flash_model: %s:%0d: delay overdrives must rise within a code", path,
                 number);
        delay_overdrive_mv[code_read][index] = value;
        delay_ns[code_read][index] = second;
        delay_rows[code_read] = index + 1;
      end else if (keyword == "noise_mv") begin
        if ($sscanf(text, "%s %f", keyword, value) != 2
            || $sscanf(text, "%s %f %s", keyword, value, extra) == 3 || value < 0.0)
          $fatal(1, "cerise_flash_model: %s:%0d: cannot read noise line: %s", path, number, text);
        noise_mv = value;
        noise_given = 1'b1;
      end else if (keyword == "seed") begin
        if ($sscanf(text, "%s %d", keyword, seed) != 2
            || $sscanf(text, "%s %d %s", keyword, seed, extra) == 3 || $isunknown(seed))
          $fatal(1, "cerise_flash_model: %s:%0d: cannot read seed line: %s", path, number, text);
        noise_state = {32'h9e3779b9, 32'(seed)};
        seed_given = 1'b1;
      end else begin
        $fatal(1, "cerise_flash_model: %s:%0d: unknown line: %s", path, number, text);
      end
    end
    $fclose(file);

    // check that nothing is missing
    for (int c = 0; c < CODES; c++) begin
      for (int k = 1; k <= SLICES; k++) begin
        if (!trip_given[c][k])
          $fatal(1, "cerise_flash_model: %s: no trip point for code %0d, comparator %0d", path, c, k);
      end
      if (delay_rows[c] < 2)
        $fatal(1, "cerise_flash_model: %s: code %0d needs two or more delay rows", path, c);
    end
    if (!noise_given) $fatal(1, "cerise_flash_model: %s: no noise_mv line", path);
    if (!seed_given) $fatal(1, "cerise_flash_model: %s: no seed line", path);
  endtask

  // xorshift64, the same sequence in every simulator
  function automatic real uniform();
    noise_state = noise_state ^ (noise_state << 13);
    noise_state = noise_state ^ (noise_state >> 7);
    noise_state = noise_state ^ (noise_state << 17);
    return real'(noise_state[63:11]) / 9007199254740992.0;
  endfunction

  // unit normal draw as a sum of twelve uniforms
  function automatic real normal();
    real sum = 0.0;
    for (int i = 0; i < 12; i++) sum += uniform();
    return sum - 6.0;
  endfunction

  // delay table, linear between rows and held beyond its ends
  function automatic real comparator_delay(input int c, input real overdrive_mv);
    int last = delay_rows[c] - 1;
    if (overdrive_mv <= delay_overdrive_mv[c][0]) return delay_ns[c][0];
    for (int i = 1; i <= last; i++) begin
      if (overdrive_mv <= delay_overdrive_mv[c][i])
        return delay_ns[c][i - 1] + (delay_ns[c][i] - delay_ns[c][i - 1])
               * (overdrive_mv - delay_overdrive_mv[c][i - 1])
               / (delay_overdrive_mv[c][i] - delay_overdrive_mv[c][i - 1]);
    end
    return delay_ns[c][last];
  endfunction

  // one-hot gating H_k = T_k TB_k+1 T_k-1 and the NOR ROM of the encoder
  function automatic logic [4:0] encode(input logic [SLICES:1] t);
    logic [SLICES+1:0] high;
    logic [4:0] bits = '0;
    high = {1'b0, t, 1'b1};
    for (int k = 1; k <= SLICES; k++) begin
      if (high[k] && !high[k + 1] && high[k - 1]) bits |= 5'(k);
    end
    return bits;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "cerise_flash_model: no +model_params=PATH given");
    read_params(path);
    thermometer = '0;
    d = '0;
    vin_changed = 0.0;
    released = 0.0;
  end

  // Wait for each change explicitly: Verilator takes always @(vin) as
  // combinational logic and never updates the time.
  always begin
    @(vin);
    vin_changed = $realtime;
  end

  // EQ holds every comparator in reset from just after the strobe until just
  // after the falling edge, so each one settles afresh every cycle: a level
  // held for many cycles gets one low phase, as on the transistors. The
  // delay table is measured from a step at the falling edge, so it holds the
  // reset's own delay.
  always begin
    @(negedge clk);
    released = $realtime;
  end

  always @(posedge clk) begin
    int c;
    real volts;
    real settled_ns;
    real overdrive_mv;
    real difference;

    // register the previous sample's code
    d <= #(OUTPUT_DELAY_NS) encode(thermometer);

    // strobe the comparators
    // An unknown code, as before a reset reaches the bias mux, leaves every
    // comparator holding its decision.
    volts = $bitstoreal(vin);
    settled_ns = $realtime - ((vin_changed > released) ? vin_changed : released);
    c = (code > 3'd5) ? 5 : int'(code);
    for (int k = 1; k <= SLICES; k++) begin
      difference = volts - trip[c][k] + 1.0e-3 * noise_mv * normal();
      overdrive_mv = 1.0e3 * ((volts > trip[c][k]) ? volts - trip[c][k] : trip[c][k] - volts);
      if (!$isunknown(code) && settled_ns >= comparator_delay(c, overdrive_mv))
        thermometer[k] <= (difference > 0.0);
    end
  end

endmodule
