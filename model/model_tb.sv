// Tester around the converter model: held inputs, test pairs, raw records and codes.
`timescale 1ns/1ps
module model_tb;
  // PROGRAM
  // one command a line:  cv LABEL VIN               a conversion of a held input (V)
  //                      tp LABEL PAIR SIDE VIN     a test pair, PAIR A or B, SIDE + or -
  string  kinds[$], labels[$];
  bit     pairs[$], sides[$];
  real    inputs[$];

  string  prog_file, rec_file, codes_file, line, kind, label, pair_text, side_text;
  real    period = 100.0, value;
  logic [31:0] word = 32'h8000_8000;
  integer fd, frec, fcodes, n;

  initial begin
    if (!$value$plusargs("prog:%s", prog_file)) $fatal(1, "model_tb: no +prog:FILE");
    if (!$value$plusargs("rec:%s", rec_file)) $fatal(1, "model_tb: no +rec:FILE");
    if (!$value$plusargs("codes:%s", codes_file)) $fatal(1, "model_tb: no +codes:FILE");
    if ($value$plusargs("period_ns:%g", period) && !(period > 0.0))
      $fatal(1, "model_tb: bad clock period");
    if ($value$plusargs("w:%h", word)) ;
    fd = $fopen(prog_file, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot read %s", prog_file);
    while (!$feof(fd)) begin
      line = "";
      n    = $fgets(line, fd);
      if (n <= 0) break;
      kind = "";
      n    = $sscanf(line, "%s", kind);
      if (n != 1 || kind.substr(0, 0) == "#") continue;
      if (kind == "cv") begin
        n = $sscanf(line, "%s %s %g", kind, label, value);
        if (n != 3) $fatal(1, "model_tb: cv needs LABEL VIN: %s", line);
        pair_text = "A";
        side_text = "+";
      end else if (kind == "tp") begin
        n = $sscanf(line, "%s %s %s %s %g", kind, label, pair_text, side_text, value);
        if (n != 5) $fatal(1, "model_tb: tp needs LABEL PAIR SIDE VIN: %s", line);
        if (pair_text != "A" && pair_text != "B") $fatal(1, "model_tb: pair must be A or B: %s", line);
        if (side_text != "+" && side_text != "-") $fatal(1, "model_tb: side must be + or -: %s", line);
      end else begin
        $fatal(1, "model_tb: unknown command %s", kind);
      end
      kinds.push_back(kind);
      labels.push_back(label);
      pairs.push_back(pair_text == "B");
      sides.push_back(side_text == "+");
      inputs.push_back(value);
    end
    $fclose(fd);
    if (kinds.size() == 0) $fatal(1, "model_tb: %s holds no command", prog_file);
    frec   = $fopen(rec_file, "w");
    fcodes = $fopen(codes_file, "w");
    if (frec == 0 || fcodes == 0) $fatal(1, "model_tb: cannot write the outputs");
    $fdisplay(frec, "# raw decision records of the converter model");
  end

  // CONVERTER
  logic clk = 1'b0, rst_n = 1'b0;
  logic start = 1'b0, test = 1'b0, test_pair = 1'b0, test_side = 1'b0;
  real  vin = 0.0;
  logic ready, test_busy, stream_high, stream_low, stream_valid, stream_first, stream_last, stream_pair, code_valid;
  logic [9:0] code;

  adc_model u_model (
    .clk, .rst_n, .start, .test, .test_pair, .test_side, .w(word), .vin,
    .ready, .test_busy, .stream_high, .stream_low, .stream_valid, .stream_first, .stream_last, .stream_pair, .code, .code_valid
  );

  always #(period / 2.0) clk = ~clk;
  initial #(3.2 * period) rst_n = 1'b1;

  // COMMANDS
  // They change on the rising edge, half a period before the sequencer takes them.
  int issued = 0;                      // commands taken by the sequencer
  always @(posedge clk) begin
    if (ready && issued < kinds.size()) begin
      start     <= 1'b1;
      test      <= kinds[issued] == "tp";
      test_pair <= pairs[issued];
      test_side <= sides[issued];
    end else begin
      start <= 1'b0;
      test  <= 1'b0;
    end
  end

  // A conversion starts when the phase counter enters phase 1; the held input follows its command.
  // Records are expected in the order the conversions run.
  string  record_labels[$], record_heads[$], code_labels[$];
  logic [5:0] previous = 6'd0;
  string  bits;
  int     done_records = 0, done_codes = 0, want_codes = 0, want_records = 0;
  always @(negedge clk) begin
    #(period / 100.0);
    if (u_model.u_logic.u_sequencer.cur == 6'd1 && previous != 6'd1
        && !u_model.u_logic.u_sequencer.pair_second) begin
      if (issued >= kinds.size()) $fatal(1, "model_tb: a conversion started with no command left");
      vin = inputs[issued];
      if (kinds[issued] == "tp") begin
        // the lower neighbour first, then the upper
        pair_text = pairs[issued] ? "B" : "A";
        side_text = sides[issued] ? "0" : "-1";
        record_heads.push_back($sformatf("tm %s %s %s", labels[issued], pair_text, side_text));
        side_text = sides[issued] ? "+1" : "0";
        record_heads.push_back($sformatf("tm %s %s %s", labels[issued], pair_text, side_text));
        want_records += 2;
      end else begin
        record_heads.push_back($sformatf("cv %s A -", labels[issued]));
        code_labels.push_back(labels[issued]);
        want_records += 1;
        want_codes += 1;
      end
      issued++;
    end
    previous = u_model.u_logic.u_sequencer.cur;

    // raw decision stream
    if (stream_valid) begin
      if (stream_first) bits = "";
      bits = {bits, " ", stream_high ? "1" : "0", stream_low ? "1" : "0"};
      if (stream_last) begin
        if (record_heads.size() == 0) $fatal(1, "model_tb: a record with no conversion");
        $fdisplay(frec, "%s%s", record_heads.pop_front(), bits);
        done_records++;
      end
    end
  end

  always @(posedge clk) begin
    if (code_valid) begin
      if (code_labels.size() == 0) $fatal(1, "model_tb: a code with no conversion");
      $fdisplay(fcodes, "%s %0d", code_labels.pop_front(), code);
      done_codes++;
    end
    if (issued == kinds.size() && done_records == want_records && done_codes == want_codes
        && record_heads.size() == 0 && code_labels.size() == 0) begin
      $fclose(frec);
      $fclose(fcodes);
      $display("model_tb: %0d commands, %0d records, %0d codes", kinds.size(), done_records, done_codes);
      $finish;
    end
  end

  // a run that stops converting is a failure
  initial begin
    #1;
    #(period * (100.0 + 70.0 * kinds.size()));
    $fatal(1, "model_tb: timed out after %0d of %0d commands", issued, kinds.size());
  end
endmodule
