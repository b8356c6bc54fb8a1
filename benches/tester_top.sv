// Production tester around the sequencer, run inside ngspice through d_cosim.
`timescale 1ns/1ps
// The d_cosim bridges connect by position, inputs first, so the port order must not change.
module tester_top #(
  parameter int unsigned READY_CYCLES = 60
) (
  input  logic clk,
  input  logic rst_n,
  input  logic decision_high,
  input  logic decision_low,
  output logic track,
  output logic sel,
  output logic vin_select,
  output logic force_n,
  output logic force_high_n,
  output logic force_low_n,
  output logic ready
);
  logic start = 1'b0, test = 1'b0, test_pair = 1'b0, test_side = 1'b0;
  logic stream_high, stream_low, stream_valid, stream_first, stream_last, stream_pair, test_busy;

  // The sequencer resets on an edge only. A resumed deck starts with rst_n already low, so this
  // copy starts high and falls at time 0.
  logic seq_rst_n = 1'b1;
  always_comb seq_rst_n = rst_n;

  sequencer #(.READY_CYCLES(READY_CYCLES)) u_seq (
    .clk, .rst_n(seq_rst_n), .start, .test, .test_pair, .test_side, .decision_high, .decision_low,
    .ready, .track, .sel, .vin_select, .force_n, .force_high_n, .force_low_n,
    .stream_high, .stream_low, .stream_valid, .stream_first, .stream_last, .stream_pair, .test_busy
  );

  // PROGRAM
  // One command a line: "cv LABEL", or "tp LABEL PAIR SIDE" with the forced pair and side + or -.
  localparam int MAXTOK = 64;
  string  kind [MAXTOK];
  string  label[MAXTOK];
  logic   tpair[MAXTOK];
  logic   tside[MAXTOK];
  int     ntok = 0;
  int     k = 0;

  // conversions in flight
  string  qlabel[$];
  string  rec_mode, rec_label, rec_pair, rec_force, rec_bits;
  int     fprog, frec, flog, n;
  string  a, b, c, d, line;
  bit     done_logged = 0;
  logic [5:0] prev_cur = 6'd0;

  // Plusargs take a colon, because ngspice reads "=" in sim_args as a parameter.
  string  fn_prog, fn_rec, fn_log;
  initial begin
    if (!$value$plusargs("prog:%s", fn_prog)) fn_prog = "tester.prog";
    if (!$value$plusargs("rec:%s", fn_rec)) fn_rec = "tester.rec";
    if (!$value$plusargs("log:%s", fn_log)) fn_log = "tester.log";

    // read the program
    fprog = $fopen(fn_prog, "r");
    if (fprog == 0) $fatal(1, "tester_top: cannot read %s", fn_prog);
    while (!$feof(fprog)) begin
      line = "";
      n    = $fgets(line, fprog);
      if (n <= 0) break;
      a = "";
      n = $sscanf(line, "%s", a);
      if (n != 1 || a.len() == 0 || a.substr(0, 0) == "#") continue;
      if (ntok >= MAXTOK) $fatal(1, "tester_top: more than %0d commands", MAXTOK);
      if (a == "cv") begin
        n = $sscanf(line, "%s %s", a, b);
        if (n != 2) $fatal(1, "tester_top: cv without a label: %s", line);
        kind[ntok] = "cv"; label[ntok] = b; tpair[ntok] = 0; tside[ntok] = 0;
      end else if (a == "tp") begin
        n = $sscanf(line, "%s %s %s %s", a, b, c, d);
        if (n != 4) $fatal(1, "tester_top: tp needs LABEL PAIR SIDE: %s", line);
        if (c != "A" && c != "B") $fatal(1, "tester_top: pair must be A or B: %s", c);
        if (d != "+" && d != "-") $fatal(1, "tester_top: side must be + or -: %s", d);
        kind[ntok] = "tp"; label[ntok] = b; tpair[ntok] = (c == "B"); tside[ntok] = (d == "+");
      end else begin
        $fatal(1, "tester_top: unknown command %s", a);
      end
      ntok = ntok + 1;
    end
    if (ntok == 0) $fatal(1, "tester_top: %s holds no command", fn_prog);
    $fclose(fprog);

    // open records and log
    frec = $fopen(fn_rec, "w");
    flog = $fopen(fn_log, "w");
    $fdisplay(frec, "# raw decision records written by benches/tester_top.sv in an ngspice run");
  end

  // COMMANDS
  // Commands change on the rising edge, half a period before the sequencer takes them.
  always @(posedge clk) begin
    if (ready && k < ntok) begin
      start     <= 1'b1;
      test      <= (kind[k] == "tp");
      test_pair <= tpair[k];
      test_side <= tside[k];
    end else begin
      start <= 1'b0;
      test  <= 1'b0;
    end
  end

  // RECORDS AND LOG
  always @(negedge clk) begin
    #0.2;
    if (ready && $time > 0 && flog != 0) begin
      // decision stream
      if (u_seq.stream_valid) begin
        if (u_seq.stream_first) begin
          rec_mode = u_seq.conv_tm ? "tm" : "cv";
          rec_pair = u_seq.conv_p ? "B" : "A";
          if (!u_seq.conv_tm) rec_force = "-";
          else if (u_seq.pair_side) rec_force = u_seq.pair_second ? "+1" : "0";
          else rec_force = u_seq.pair_second ? "0" : "-1";
          rec_bits  = "";
        end
        rec_bits = {rec_bits, " ", u_seq.stream_high ? "1" : "0", u_seq.stream_low ? "1" : "0"};
        if (u_seq.stream_last) begin
          rec_label = qlabel.pop_front();
          $fdisplay(frec, "%s %s %s %s%s", rec_mode, rec_label, rec_pair, rec_force, rec_bits);
          $fflush(frec);
        end
      end

      // conversion start
      if (u_seq.cur == 6'd1 && prev_cur != 6'd1) begin
        if (!u_seq.pair_second) begin
          if (k >= ntok) $fatal(1, "tester_top: a conversion started with no command left");
          qlabel.push_back(label[k]);
          if (kind[k] == "tp") qlabel.push_back(label[k]);
          k = k + 1;
        end
        $fdisplay(flog, "start %s %s %s %.3f", qlabel[qlabel.size() - 1],
                  u_seq.conv_tm ? "tm" : "cv", u_seq.conv_p ? "B" : "A", $realtime);
        $fflush(flog);
      end

      // program done
      if (!done_logged && ntok > 0 && k >= ntok && qlabel.size() == 0) begin
        $fdisplay(flog, "done %.3f", $realtime);
        $fflush(flog);
        done_logged = 1;
      end
    end
    prev_cur = u_seq.cur;
  end

  always @(posedge ready) if (flog != 0) begin
    $fdisplay(flog, "ready %.3f", $realtime);
    $fflush(flog);
  end
endmodule
