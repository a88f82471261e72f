// ----------------------------------------------------------------------------
// calibrator_sim.sv    Self-checking calibrator testbench on the model envelope
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module calibrator_sim;

  localparam int OVERRIDES = 8;

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic       below  = 1'b1;
  logic       above  = 1'b0;
  logic [3:0] settle = 4'd0;
  wire  [3:0] code;
  wire        locked;
  wire        fail;

  calibrator dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .below  (below),
    .above  (above),
    .settle (settle),
    .code   (code),
    .locked (locked),
    .fail   (fail)
  );

  always #50 clk = ~clk;

  // ==========================================================================
  // Case contents
  // ==========================================================================
  string name;
  int    settle_value;
  real   decay;
  real   start;
  real   low;
  real   high;
  real   settled [16];
  int    clocks;
  int    reset_clock;
  int    reset_length;
  int    override_count;
  bit    override_chatter [OVERRIDES];
  bit    override_above   [OVERRIDES];
  int    override_first   [OVERRIDES];
  int    override_last    [OVERRIDES];
  int    override_code    [OVERRIDES];
  int    override_value   [OVERRIDES];
  int    override_phase   [OVERRIDES];
  string expect_outcome;
  int    expect_code;
  int    expect_clock_min;
  int    expect_clock_max;
  int    expect_amplitude;
  int    expect_final;

  int failures = 0;
  int checks   = 0;
  int cases    = 0;

  // ==========================================================================
  // Reading
  // ==========================================================================
  // Any line that does not parse stops the run, so a garbled case can never
  // pass as a shorter one.
  function automatic void garbled(string file, string line);
    $display("error: %s: cannot read '%s'", file, line);
    $fatal(1, "garbled case file");
  endfunction

  // Every key but the overrides must be given exactly once.
  localparam int KEYS = 14;

  function automatic int key_number(string key);
    string names [KEYS] = '{"name", "settle", "decay", "start", "low", "high", "settled",
                            "clocks", "reset", "expect", "code", "clock", "amplitude", "final"};
    for (int i = 0; i < KEYS; i++)
      if (key == names[i])
        return i;
    return -1;
  endfunction

  function automatic void read_case(string file);
    int    fd;
    string line;
    string key;
    string flag;
    int    count;
    int    keys_seen;

    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "missing case file %s", file);

    name           = "";
    reset_clock    = 0;
    reset_length   = 0;
    override_count = 0;
    expect_outcome = "";
    keys_seen      = 0;

    while ($fgets(line, fd) > 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      if ($sscanf(line, "%s", key) != 1)
        garbled(file, line);

      if (key == "name")
        count = $sscanf(line, "%s %s", key, name) - 1;
      else if (key == "settle")
        count = $sscanf(line, "%s %d", key, settle_value) - 1;
      else if (key == "decay")
        count = $sscanf(line, "%s %f", key, decay) - 1;
      else if (key == "start")
        count = $sscanf(line, "%s %f", key, start) - 1;
      else if (key == "low")
        count = $sscanf(line, "%s %f", key, low) - 1;
      else if (key == "high")
        count = $sscanf(line, "%s %f", key, high) - 1;
      else if (key == "clocks")
        count = $sscanf(line, "%s %d", key, clocks) - 1;
      else if (key == "reset")
        count = $sscanf(line, "%s %d %d", key, reset_clock, reset_length) - 2;
      else if (key == "expect")
        count = $sscanf(line, "%s %s", key, expect_outcome) - 1;
      else if (key == "code")
        count = $sscanf(line, "%s %d", key, expect_code) - 1;
      else if (key == "clock")
        count = $sscanf(line, "%s %d %d", key, expect_clock_min, expect_clock_max) - 2;
      else if (key == "amplitude")
        count = $sscanf(line, "%s %d", key, expect_amplitude) - 1;
      else if (key == "final")
        count = $sscanf(line, "%s %d", key, expect_final) - 1;
      else if (key == "settled")
        count = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f", key,
                    settled[0], settled[1], settled[2], settled[3],
                    settled[4], settled[5], settled[6], settled[7],
                    settled[8], settled[9], settled[10], settled[11],
                    settled[12], settled[13], settled[14], settled[15]) - 16;
      else if (key == "force" || key == "chatter") begin
        if (override_count == OVERRIDES)
          garbled(file, line);
        count = $sscanf(line, "%s %s %d %d %d %d %d", key, flag,
                        override_first[override_count], override_last[override_count],
                        override_code[override_count], override_value[override_count],
                        override_phase[override_count]) - 6;
        if (flag != "above" && flag != "below")
          count = 0;
        override_chatter[override_count] = key == "chatter";
        override_above[override_count]   = flag == "above";
        override_count++;
      end
      else
        count = 0;

      if (count != 1)
        garbled(file, line);
      if (key != "force" && key != "chatter") begin
        if (key_number(key) < 0 || keys_seen[key_number(key)])
          garbled(file, line);
        keys_seen[key_number(key)] = 1'b1;
      end
    end
    $fclose(fd);

    if (keys_seen != (1 << KEYS) - 1)
      garbled(file, "(a key is missing)");
    if (expect_outcome != "lock" && expect_outcome != "fail")
      garbled(file, {"expect ", expect_outcome});
    if (!(decay > 0.0 && decay < 1.0) || clocks < 1 || low >= high)
      garbled(file, "(decay, clocks or thresholds out of range)");
    for (int i = 0; i < 16; i++)
      if (!(settled[i] > 0.0))
        garbled(file, "(settled amplitude not positive)");
  endfunction

  // ==========================================================================
  // Comparison
  // ==========================================================================
  // Only the first few mismatches of a case are printed.
  int case_failures;

  function automatic void compare(bit good, string what);
    checks++;
    if (!good) begin
      failures++;
      case_failures++;
      if (case_failures <= 5)
        $display("  mismatch in %s: %s", name, what);
    end
  endfunction

  function automatic bit in_window(real amplitude);
    return amplitude >= low && amplitude <= high;
  endfunction

  // Flag driven for a clock, from the amplitude and any override
  function automatic bit flag_for(bit is_above, bit model, int cycle, int code_now);
    bit value = model;
    for (int i = 0; i < override_count; i++) begin
      if (override_above[i] != is_above || cycle < override_first[i] || cycle >= override_last[i])
        continue;
      if (override_code[i] >= 0 && override_code[i] != code_now)
        continue;
      if (override_chatter[i])
        value = ((cycle + override_phase[i]) / override_value[i]) % 2 == 0;
      else
        value = override_value[i] != 0;
    end
    return value;
  endfunction

  // ==========================================================================
  // One case
  // ==========================================================================
  task automatic run_case();
    real   level;
    real   amplitude;
    real   event_amplitude;
    int    cycle;
    int    event_clock;
    string outcome;
    int    event_code;
    bit    reset_pending;
    logic [3:0] code_before;
    logic       locked_before;
    logic       fail_before;

    level         = start / settled[0];
    case_failures = 0;
    reset_pending = reset_clock > 0;
    outcome       = "none";

    rst_n  = 1'b0;
    settle = settle_value[3:0];
    below  = 1'b1;
    above  = 1'b0;
    repeat (2) @(negedge clk);
    compare(code === 4'd0 && locked === 1'b0 && fail === 1'b0, "outputs in reset");
    rst_n = 1'b1;
    cycle  = 0;
    code_before   = code;
    locked_before = locked;
    fail_before   = fail;

    // A code step scales the TIA output at once, because the limiter holds
    // the drive. Only the resonator's envelope settles, by decay a clock.
    while (cycle < clocks || reset_pending) begin
      amplitude = level * settled[code];
      below = flag_for(1'b0, amplitude < low,  cycle + 1, code);
      above = flag_for(1'b1, amplitude > high, cycle + 1, code);

      @(posedge clk);
      cycle++;
      @(negedge clk);
      level = 1.0 - (1.0 - level) * decay;

      // every clock
      compare((^{code, locked, fail}) !== 1'bx, "outputs known");
      compare(!(locked && fail), "locked and fail apart");
      compare(code == code_before || code == code_before + 4'd1 || code == code_before - 4'd1,
              $sformatf("code moves by one (%0d to %0d)", code_before, code));
      if (outcome != "none")
        compare(code == code_before && locked == locked_before && fail == fail_before,
                $sformatf("outputs held after %s (clock %0d)", outcome, cycle));
      code_before   = code;
      locked_before = locked;
      fail_before   = fail;

      if (outcome == "none" && (locked || fail)) begin
        outcome         = locked ? "lock" : "fail";
        event_clock     = cycle;
        event_code      = code;
        event_amplitude = level * settled[code];
      end

      // Reset while the loop oscillates: the envelope carries on.
      if (reset_pending && cycle == reset_clock) begin
        compare(outcome == "lock", "locked before the reset");
        reset_pending = 1'b0;
        rst_n = 1'b0;
        repeat (reset_length) begin
          @(negedge clk);
          level = 1.0 - (1.0 - level) * decay;
        end
        rst_n         = 1'b1;
        cycle          = 0;
        outcome       = "none";
        code_before   = code;
        locked_before = locked;
        fail_before   = fail;
      end
    end

    // outcome
    compare(outcome == expect_outcome, $sformatf("outcome %s, expected %s", outcome, expect_outcome));
    if (outcome != "none") begin
      compare(event_code == expect_code,
              $sformatf("code %0d, expected %0d", event_code, expect_code));
      compare(event_clock >= expect_clock_min && event_clock <= expect_clock_max,
              $sformatf("%s at clock %0d, expected %0d to %0d", outcome, event_clock,
                        expect_clock_min, expect_clock_max));
      if (expect_amplitude >= 0)
        compare(in_window(event_amplitude) == (expect_amplitude != 0),
                $sformatf("amplitude %.4f at %s", event_amplitude, outcome));
      if (expect_final >= 0)
        compare(in_window(settled[event_code]) == (expect_final != 0),
                $sformatf("settled amplitude %.4f at code %0d", settled[event_code], event_code));
    end
    $display("case %-24s %s at code %0d, clock %0d, amplitude %.4f, settled %.4f",
             name, outcome, event_code, event_clock, event_amplitude, settled[event_code]);
  endtask

  // ==========================================================================
  // Case list
  // ==========================================================================
  initial begin
    string list;
    string line;
    string file;
    int    fd;

    if (!$value$plusargs("cases=%s", list))
      list = "tests/cases/calibrator_cases.list";
    fd = $fopen(list, "r");
    if (fd == 0)
      $fatal(1, "missing case list %s", list);

    while ($fgets(line, fd) > 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      if ($sscanf(line, "%s", file) != 1)
        garbled(list, line);
      read_case(file);
      run_case();
      cases++;
    end
    $fclose(fd);

    if (cases == 0)
      $fatal(1, "no cases in %s", list);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
