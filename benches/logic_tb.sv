// Self-checking testbench of the converter logic around the real-number model.
`timescale 1ns/1ps
`ifndef LOGIC_PATH
`define LOGIC_PATH dut.u_logic
`endif
module logic_tb;
  localparam int unsigned READY_CYCLES = 60;
  localparam real PERIOD = 100.0;
  localparam int NORMAL_LENGTH = 10;
  localparam int TEST_LENGTH = 21;
  localparam int CODE_LATENCY = 2;     // cycles from the last decision to code_valid
  localparam real EDGE_X = 1e-6;       // the adder's rounding: exact codes only this far from an edge

  // PARAMETERS
  real vref = -1.0, gain_a = -1.0, gain_b = -1.0, noise_uv = -1.0;
  logic [31:0] word;

  // DUT
  logic clk = 1'b0, rst_n = 1'b1;
  logic start = 1'b0, test_request = 1'b0, test_pair = 1'b0, test_side = 1'b0;
  real  vin = 0.0;
  logic ready, test_busy, stream_high, stream_low, stream_valid, stream_first, stream_last, stream_pair, code_valid;
  logic [9:0] code;

  adc_model #(.READY_CYCLES(READY_CYCLES)) dut (
    .clk, .rst_n, .start, .test(test_request), .test_pair, .test_side, .w(word), .vin,
    .ready, .test_busy, .stream_high, .stream_low, .stream_valid, .stream_first, .stream_last, .stream_pair, .code, .code_valid
  );

  always #(PERIOD / 2) clk = ~clk;

  // RESULTS
  int failures = 0;
  int checks = 0;
  int cycle = 0;
  always @(posedge clk) cycle <= cycle + 1;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %.0f ns: %s", $realtime, message);
  endtask

  task automatic check(input bit good, input string message);
    checks++;
    if (!good) fail(message);
  endtask

  // IDEAL AND RECOMBINED CODES
  function automatic int clamp_code(input real u);
    if (u < 0.0) return 0;
    if (u >= 1023.0) return 1023;
    return int'($floor(u));
  endfunction

  function automatic int code_of_x(input real x);
    return clamp_code(512.0 * (1.0 + x));
  endfunction

  // Decision k of a record uses the pair that amplifies residue k: the first pair for odd k.
  int  rec_dec[1:32];
  real rec_x;
  function automatic real recombine_x(input int length, input logic first_pair, input logic swap_last = 1'b0);
    real acc, next, g, x;
    logic pair;
    acc = 1.0;
    x   = 0.0;
    for (int k = 1; k <= length; k++) begin
      pair = (k % 2 == 1) ? first_pair : ~first_pair;
      if (swap_last && k == length) pair = ~pair;
      g    = pair ? real'(word[31:16]) / 65536.0 : real'(word[15:0]) / 65536.0;
      next = g * acc;
      x    = x + rec_dec[k] * (acc - next);
      acc  = next;
    end
    return x;
  endfunction

  // PARAMETER FILE (the model's own; the bench reads the names it needs)
  initial begin
    string file_name, line, name;
    int fd, n;
    real value;
    if (!$value$plusargs("model_params:%s", file_name)) $fatal(1, "logic_tb: no +model_params:FILE");
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "logic_tb: cannot read %s", file_name);
    while (!$feof(fd)) begin
      line = "";
      n    = $fgets(line, fd);
      if (n <= 0) break;
      name = "";
      n    = $sscanf(line, "%s %f", name, value);
      if (n < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (n != 2) $fatal(1, "logic_tb: bad parameter line: %s", line);
      if (name == "vref") vref = value;
      else if (name == "gain_a") gain_a = value;
      else if (name == "gain_b") gain_b = value;
      else if (name == "noise_uv") noise_uv = value;
    end
    $fclose(fd);
    if (vref <= 0.0 || gain_a <= 1.0 || gain_b <= 1.0)
      $fatal(1, "logic_tb: vref, gain_a and gain_b must be in %s", file_name);
    // the expected codes hold only without noise
    if (noise_uv != 0.0) $fatal(1, "logic_tb: noise_uv must be 0 in %s", file_name);
    word = {16'(int'($floor(65536.0 / gain_b + 0.5))), 16'(int'($floor(65536.0 / gain_a + 0.5)))};
    $display("weight word = 0x%08h (G_A %.4f, G_B %.4f, vref %.4f V)", word, gain_a, gain_b, vref);
  end

  // UNKNOWN OUTPUTS
  // Every output of the model and of the logic inside it is sampled after each clock edge, from
  // the first reset on; each output that ever reads X or Z counts once.
  localparam int NOUT = 26;
  bit   unknown_seen[NOUT];
  bit   reset_seen = 1'b0;
  int   unknown_outputs = 0;
  logic [NOUT-1:0] unknown_now;
  string out_name[NOUT] = '{
    "ready", "test_busy", "stream_high", "stream_low", "stream_valid", "stream_first",
    "stream_last", "stream_pair", "code", "code_valid",
    "logic.ready", "logic.track", "logic.sel", "logic.vin_select", "logic.force_n",
    "logic.force_high_n", "logic.force_low_n", "logic.stream_high", "logic.stream_low",
    "logic.stream_valid", "logic.stream_first", "logic.stream_last", "logic.stream_pair",
    "logic.test_busy", "logic.code", "logic.code_valid"};

  task automatic sample_unknowns;
    unknown_now = {
      $isunknown(`LOGIC_PATH.code_valid), $isunknown(`LOGIC_PATH.code), $isunknown(`LOGIC_PATH.test_busy),
      $isunknown(`LOGIC_PATH.stream_pair), $isunknown(`LOGIC_PATH.stream_last), $isunknown(`LOGIC_PATH.stream_first),
      $isunknown(`LOGIC_PATH.stream_valid), $isunknown(`LOGIC_PATH.stream_low), $isunknown(`LOGIC_PATH.stream_high),
      $isunknown(`LOGIC_PATH.force_low_n), $isunknown(`LOGIC_PATH.force_high_n), $isunknown(`LOGIC_PATH.force_n),
      $isunknown(`LOGIC_PATH.vin_select), $isunknown(`LOGIC_PATH.sel), $isunknown(`LOGIC_PATH.track),
      $isunknown(`LOGIC_PATH.ready),
      $isunknown(code_valid), $isunknown(code), $isunknown(stream_pair), $isunknown(stream_last), $isunknown(stream_first),
      $isunknown(stream_valid), $isunknown(stream_low), $isunknown(stream_high), $isunknown(test_busy), $isunknown(ready)};
    for (int i = 0; i < NOUT; i++) begin
      if (unknown_now[i] && !unknown_seen[i]) begin
        unknown_seen[i] = 1'b1;
        unknown_outputs++;
        $display("FAIL %.0f ns: output %s unknown after reset", $realtime, out_name[i]);
      end
    end
  endtask

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    #1 sample_unknowns();
  end
  always @(clk) if (reset_seen) #1 sample_unknowns();

  // STREAM MONITOR
  // The stream changes on the falling edge and the code on the rising edge; both are sampled 1 ns
  // after the rising edge. The program changes inputs 2 ns after it.
  bit   rec_open = 1'b0;
  int   rec_length;
  logic rec_pairs[1:32];
  logic rec_test;
  real  rec_vin;

  // the test pair requested last: its pair, side, and which record of the two comes next
  logic expect_pair = 1'b0, expect_side = 1'b0;
  int   test_index = 0;

  // normal conversions waiting for their code
  real  wait_vin[$];
  real  wait_x[$];
  real  wait_x_other[$];             // the same with the last decision on the other pair's weight
  int   last_weight_decides = 0;
  int   wait_cycle[$];

  int   normal_records = 0, test_records = 0, codes = 0;
  int   last_sdf_cycle = -1;
  int   sdf_spacing = 0;
  event record_started;

  task automatic clear_monitor;
    rec_open = 1'b0;
    wait_vin.delete();
    wait_x.delete();
    wait_x_other.delete();
    wait_cycle.delete();
    test_index     = 0;
    last_sdf_cycle = -1;
  endtask

  always @(negedge rst_n) clear_monitor();

  task automatic end_record;
    int length;
    int lower, first;
    real x;
    length = rec_test ? TEST_LENGTH : NORMAL_LENGTH;
    check(rec_length == length, $sformatf("%s record of %0d decisions, expected %0d",
          rec_test ? "test" : "normal", rec_length, length));
    for (int k = 2; k <= rec_length; k++)
      check(rec_pairs[k] == (k % 2 == 1 ? rec_pairs[1] : ~rec_pairs[1]),
            $sformatf("decision %0d streamed with pair %s, expected %s", k, rec_pairs[k] ? "B" : "A",
                      (k % 2 == 1 ? rec_pairs[1] : ~rec_pairs[1]) ? "B" : "A"));
    if (!rec_test) begin
      normal_records++;
      check(rec_pairs[1] == 1'b0, "normal conversion does not start on pair A");
      x = recombine_x(rec_length, 1'b0);
      wait_vin.push_back(rec_vin);
      wait_x.push_back(x);
      wait_x_other.push_back(recombine_x(rec_length, 1'b0, 1'b1));
      wait_cycle.push_back(cycle);
    end else begin
      test_records++;
      check(rec_pairs[1] == expect_pair, $sformatf("test record on pair %s, requested %s",
            rec_pairs[1] ? "B" : "A", expect_pair ? "B" : "A"));
      // D1 forced to the lower neighbour, then to the upper one
      lower = expect_side ? 0 : -1;
      first = lower + test_index;
      check(rec_dec[1] == first, $sformatf("test record %0d: forced D1 = %0d, expected %0d",
            test_index + 1, rec_dec[1], first));
      x = recombine_x(rec_length, expect_pair);
      check($abs(x - rec_vin / vref) < 1e-4, $sformatf("test record %0d recombines to x = %.7f, held input %.7f",
            test_index + 1, x, rec_vin / vref));
      test_index = (test_index + 1) % 2;
    end
  endtask

  task automatic check_code;
    real v, x, u;
    int ideal, low, high, started;
    if (wait_x.size() == 0) begin
      fail($sformatf("code_valid (code %0d) with no normal conversion waiting for it", code));
      return;
    end
    v       = wait_vin.pop_front();
    x       = wait_x.pop_front();
    started = wait_cycle.pop_front();
    codes++;
    check(cycle - started == CODE_LATENCY, $sformatf("code_valid %0d cycles after the last decision, expected %0d",
          cycle - started, CODE_LATENCY));
    // the adder against the real-number formula on the streamed decisions
    if (code_of_x(x) != code_of_x(wait_x_other.pop_front())) last_weight_decides++;
    low  = code_of_x(x - EDGE_X);
    high = code_of_x(x + EDGE_X);
    check(code == low || code == high, $sformatf("input %.6f V: code %0d, recombined decisions give %0d",
          v, code, code_of_x(x)));
    // the code against the input: exact within 0.2 LSB of a code centre and at the clamps
    u     = 512.0 * (1.0 + v / vref);
    ideal = clamp_code(u);
    if (u < 0.0 || u >= 1024.0 || (u - $floor(u) >= 0.3 && u - $floor(u) <= 0.7))
      check(code == ideal, $sformatf("input %.6f V: code %0d, ideal code %0d", v, code, ideal));
    else
      check(int'(code) >= ideal - 1 && int'(code) <= ideal + 1, $sformatf("input %.6f V: code %0d, ideal code %0d",
            v, code, ideal));
  endtask

  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      if (code_valid) check_code();
      if (stream_valid) begin
        if (stream_first) begin
          if (rec_open) fail("a record starts before the last one ended");
          rec_open   = 1'b1;
          rec_length = 0;
          rec_test    = test_busy;
          rec_vin    = vin;
          if (last_sdf_cycle >= 0) sdf_spacing = cycle - last_sdf_cycle;
          last_sdf_cycle = cycle;
          -> record_started;
        end
        if (!rec_open) fail("decision streamed outside a record");
        else if (rec_length >= 32) fail("record longer than 32 decisions");
        else begin
          rec_length++;
          check(!(stream_high && !stream_low), "comparator pair 10 streamed");
          rec_dec[rec_length]   = stream_high ? 1 : (stream_low ? 0 : -1);
          rec_pairs[rec_length] = stream_pair;
          if (stream_last) begin
            rec_open = 1'b0;
            end_record();
          end
        end
      end else if (rec_open) begin
        fail("gap in the decision stream");
        rec_open = 1'b0;
      end
      if (!stream_valid && (stream_first || stream_last)) fail("stream_first or stream_last without stream_valid");
    end
  end

  // PROGRAM STEPS
  task automatic step(input int n);
    repeat (n) @(posedge clk);
    #2;
  endtask

  task automatic reset_for(input int n);
    rst_n = 1'b0;
    step(n);
    rst_n = 1'b1;
  endtask

  task automatic wait_ready;
    int n;
    n = 0;
    while (!ready && n < READY_CYCLES + 4) begin
      step(1);
      n++;
    end
    check(ready === 1'b1, "ready never rose after reset");
    check(n >= READY_CYCLES - 1 && n <= READY_CYCLES + 1,
          $sformatf("ready rose %0d cycles after reset, expected %0d", n, READY_CYCLES));
  endtask

  // waits until the counts reach their targets or the cycles run out
  task automatic wait_counts(input int normal, input int test, input int code_count, input int cycles);
    int n;
    n = 0;
    while ((normal_records < normal || test_records < test || codes < code_count) && n < cycles) begin
      step(1);
      n++;
    end
    check(normal_records == normal && test_records == test && codes == code_count,
          $sformatf("after %0d cycles: %0d normal records, %0d test records, %0d codes; expected %0d, %0d, %0d",
                    n, normal_records, test_records, codes, normal, test, code_count));
  endtask

  // one normal conversion started by a one-cycle pulse, checked when its code is out
  task automatic convert(input real v);
    int normal, test, code_count;
    normal     = normal_records;
    test       = test_records;
    code_count = codes;
    vin        = v;
    start      = 1'b1;
    step(1);
    start = 1'b0;
    wait_counts(normal + 1, test, code_count + 1, 30);
    step(2);
  endtask

  // one test pair (pair 0 = A, side 1 = near +Vref/4)
  task automatic run_test_pair(input logic pair, input logic side, input real v);
    int normal, test, code_count;
    normal      = normal_records;
    test        = test_records;
    code_count  = codes;
    vin         = v;
    expect_pair = pair;
    expect_side = side;
    test_request = 1'b1;
    test_pair   = pair;
    test_side   = side;
    start       = 1'b1;
    step(1);
    start     = 1'b0;
    test_request = 1'b0;
    test_pair = ~pair;
    test_side = ~side;
    wait_counts(normal, test + 2, code_count, 70);
    check(test_busy === 1'b0, "test_busy still high after the test pair");
    step(2);
  endtask

  function automatic real centre(input int c);    // input at the centre of code c
    return vref * ((c + 0.5) / 512.0 - 1.0);
  endfunction

  function automatic real code_edge(input int c);      // input at the lower edge of code c
    return vref * (c / 512.0 - 1.0);
  endfunction

  // TESTS
  int n, normal, test, code_count;
  int seed = 12345;
  localparam int RAMP = 2000;
  int chosen[16] = '{512, 511, 0, 1, 1023, 1022, 255, 256, 257, 767, 768, 769, 100, 900, 383, 640};
  real v;
  initial begin
    #1;
    // reset with the clock running, then the power-up wait
    step(2);
    reset_for(3);
    wait_ready();

    // normal conversions at code centres, across both thresholds and the whole range
    foreach (chosen[i]) convert(centre(chosen[i]));
    for (int i = 0; i < 24; i++) convert(centre($unsigned($random(seed)) % 1024));

    // inputs just past code edges, both sides
    for (int i = 0; i < 24; i++) begin
      n = 1 + $unsigned($random(seed)) % 1023;
      convert(code_edge(n) + vref * 2e-6);
      convert(code_edge(n) - vref * 2e-6);
    end

    // a fine ramp over the range: the recombined x falls close to code edges often enough that
    // the weight of every decision, the last one too, decides some codes
    for (int i = 0; i < RAMP; i++) convert(vref * (-1.0 + (i + 0.37) * 2.0 / RAMP));
    check(last_weight_decides >= 3, $sformatf("only %0d conversions whose code depends on the last decision's pair",
          last_weight_decides));

    // beyond the range: clamping
    convert(1.5 * vref);
    convert(1.0001 * vref);
    convert(-1.0001 * vref);
    convert(-1.5 * vref);
    convert(vref * (1.0 - 0.25 / 512.0));
    convert(-vref * (1.0 - 0.75 / 512.0));

    // test mode: both pair orders, both sides
    run_test_pair(1'b0, 1'b1, vref / 4 + 0.013);
    run_test_pair(1'b1, 1'b1, vref / 4 - 0.007);
    run_test_pair(1'b0, 1'b0, -vref / 4 - 0.011);
    run_test_pair(1'b1, 1'b0, -vref / 4 + 0.017);
    convert(centre(600));

    // a test request during a conversion is taken at the next start only
    normal     = normal_records;
    test       = test_records;
    code_count = codes;
    vin        = centre(700);
    start      = 1'b1;
    step(1);
    start = 1'b0;
    step(5);
    test_request = 1'b1;
    test_pair   = 1'b1;
    test_side   = 1'b0;
    expect_pair = 1'b1;
    expect_side = 1'b0;
    wait_counts(normal + 1, test, code_count + 1, 30);
    step(10);
    check(normal_records == normal + 1 && test_records == test, "a test request started a conversion without start");
    vin   = -vref / 4 - 0.005;
    start = 1'b1;
    step(1);
    start = 1'b0;
    test_request = 1'b0;
    wait_counts(normal + 1, test + 2, code_count + 1, 70);

    // the same with start held high: the conversion in progress stays normal
    normal      = normal_records;
    test        = test_records;
    code_count  = codes;
    vin         = centre(300);
    expect_pair = 1'b0;
    expect_side = 1'b1;
    start       = 1'b1;
    step(8);
    test_request = 1'b1;
    test_pair = 1'b0;
    test_side = 1'b1;
    wait_counts(normal + 1, test, code_count + 1, 30);
    vin   = vref / 4 + 0.021;
    test_request = 1'b0;
    start = 1'b0;
    wait_counts(normal + 1, test + 2, code_count + 1, 70);
    step(30);
    check(normal_records == normal + 1 && test_records == test + 2 && codes == code_count + 1,
          "conversions after the test pair with start low");

    // start held high: back to back at 20 cycles each, then released during the fifth conversion
    normal     = normal_records;
    code_count = codes;
    vin        = centre(10);
    start      = 1'b1;
    for (int i = 1; i <= 5; i++) begin
      @(record_started);
      step(1);
      if (i > 1) check(sdf_spacing == 20, $sformatf("back-to-back conversions %0d cycles apart", sdf_spacing));
      vin = centre(10 + 200 * i);
      if (i == 5) start = 1'b0;
    end
    wait_counts(normal + 5, test_records, code_count + 5, 30);
    step(60);
    check(normal_records == normal + 5 && codes == code_count + 5, "the converter ran on after start fell");

    // reset during a conversion: nothing stale, the next conversion whole and right
    vin   = centre(800);
    start = 1'b1;
    step(1);
    start = 1'b0;
    step(14);
    normal     = normal_records;
    code_count = codes;
    reset_for(2);
    check(!ready, "ready high just after reset");
    wait_ready();
    check(normal_records == normal && codes == code_count, "records or codes during the power-up wait");
    convert(centre(123));
    convert(code_edge(456) + vref * 3e-7);

    // reset just after the last decision: its code must not appear
    normal     = normal_records;
    code_count = codes;
    vin        = centre(900);
    start      = 1'b1;
    step(1);
    start = 1'b0;
    n     = 0;
    while (normal_records == normal && n < 30) begin
      step(1);
      n++;
    end
    check(normal_records == normal + 1, "conversion before the reset did not end");
    reset_for(1);
    wait_ready();
    check(codes == code_count, "a code from before the reset appeared");
    convert(centre(901));

    // reset in the second conversion of a test pair: no test record after it
    test        = test_records;
    vin         = vref / 4 + 0.010;
    expect_pair = 1'b1;
    expect_side = 1'b1;
    test_request = 1'b1;
    test_pair   = 1'b1;
    test_side   = 1'b1;
    start       = 1'b1;
    step(1);
    start = 1'b0;
    test_request = 1'b0;
    step(31 + 15);
    check(test_records == test + 1, "first record of the test pair missing");
    check(test_busy === 1'b1, "test_busy low during the test pair");
    reset_for(2);
    check(test_busy === 1'b0, "test_busy high after reset");
    test = test_records;
    wait_ready();
    convert(centre(432));
    check(test_records == test, "a test record after the reset");
    run_test_pair(1'b0, 1'b0, -vref / 4 - 0.004);

    // end of run
    step(40);
    check(wait_x.size() == 0, "normal conversions left without a code");
    check(!rec_open, "a record left open");
    $display("conversions = %0d", normal_records);
    $display("test_records = %0d", test_records);
    $display("checks = %0d", checks);
    $display("codes_set_by_last_pair = %0d", last_weight_decides);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(PERIOD * 60000);
    fail("time-out");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
