// Phase sequencer of the cyclic converter, with its power-up wait, test mode and decision stream.
`timescale 1ns/1ps
module sequencer #(
  parameter int unsigned READY_CYCLES = 60  // 6 us: twice the bias start-up plus CMFB settling
) (
  input  logic clk,
  input  logic rst_n,          // asynchronous, active low
  input  logic start,          // convert back to back while high (taken once ready)
  input  logic test,           // test-pair request, taken when a conversion starts
  input  logic test_pair,      // 0: pair A takes the forced D1, 1: pair B
  input  logic test_side,      // 1: held input near +Vref/4; 0: near -Vref/4
  input  logic decision_high,  // captured decision: input above +Vref/4
  input  logic decision_low,   // captured decision: input below -Vref/4
  output logic ready,
  output logic track,          // this phase tracks (changes at the rising edge)
  output logic sel,            // this phase: 1 = pair A is around the op-amp, 0 = pair B
  output logic vin_select,     // comparator inputs on VIN (1) or on the op-amp output (0)
  output logic force_n,        // 0: the decision captured at the next phase boundary is forced
  output logic force_high_n,   // forced decision is +1 (active low)
  output logic force_low_n,    // forced decision is -1 (active low)
  output logic stream_high,    // raw decision stream: high comparator bit
  output logic stream_low,     // raw decision stream: low comparator bit
  output logic stream_valid,   // stream bit valid this cycle
  output logic stream_first,   // first decision (D1) of a conversion
  output logic stream_last,    // last decision of a conversion
  output logic stream_pair,    // pair whose weight applies to this decision: 0 = A, 1 = B
  output logic test_busy       // a test pair is in progress
);
  localparam int unsigned NTRK = 10;   // tracking phases
  localparam int unsigned NA_CV = 9;   // amplifications, normal conversion
  localparam int unsigned NA_TM = 20;  // amplifications, test conversion

  typedef logic [5:0] phase_t;         // 0 = idle, 1..31

  logic [7:0] wait_cnt;                // READY_CYCLES < 256
  phase_t cur;                         // phase in progress (set at the last falling edge)
  logic   conv_tm;                     // the conversion in progress is a test conversion
  logic   conv_p;                      // its first pair: 0 = A, 1 = B
  logic   pair_side;                   // test pair: held input side
  logic   pair_second;                 // test pair: 0 = first (lower) conversion, 1 = second
  logic   pair_open;                   // a test pair has its second conversion still to run

  // Phases of the conversion in progress.
  phase_t last_ph;                     // capture phase: 20 or 31
  assign last_ph = conv_tm ? phase_t'(NTRK + NA_TM + 1) : phase_t'(NTRK + NA_CV + 1);

  // Decision k = cur - 10 is read in phase cur (11 .. last_ph).
  logic reading;
  assign reading = (cur > phase_t'(NTRK)) && (cur <= last_ph);

  // Next phase and the conversion it belongs to.
  logic   begin_conv;                  // the next phase is phase 1 of a new conversion
  phase_t nxt;
  logic   nxt_tm, nxt_p, nxt_side, nxt_second, nxt_open;

  always_comb begin
    begin_conv = 1'b0;
    nxt        = cur;
    nxt_tm     = conv_tm;
    nxt_p      = conv_p;
    nxt_side   = pair_side;
    nxt_second = pair_second;
    nxt_open   = pair_open;
    if (cur != 6'd0 && cur != last_ph) begin
      nxt = cur + 6'd1;
    end else if (pair_open) begin       // second conversion of a test pair: always runs
      begin_conv = 1'b1;
      nxt        = 6'd1;
      nxt_tm     = 1'b1;
      nxt_second = 1'b1;
      nxt_open   = 1'b0;
    end else if (ready && start) begin
      begin_conv = 1'b1;
      nxt        = 6'd1;
      nxt_tm     = test;
      nxt_p      = test ? test_pair : 1'b0;
      nxt_side   = test ? test_side : 1'b0;
      nxt_second = 1'b0;
      nxt_open   = test;
    end else begin
      nxt      = 6'd0;                // idle: tracking configuration, no conversion
      nxt_tm   = 1'b0;
      nxt_p    = 1'b0;
      nxt_open = 1'b0;
    end
  end

  // Pair that tracks in the next phase if it is a tracking, capture or idle phase: the pair that
  // will take D1 (for capture and idle phases: as the test request stands now).
  logic trk_pair;
  always_comb begin
    if (nxt == 6'd0 || (cur != 6'd0 && nxt == last_ph))
      trk_pair = pair_open ? conv_p : (test ? test_pair : 1'b0);
    else
      trk_pair = nxt_p;
  end

  // Levels of the next phase.
  logic   nxt_trk, nxt_sel;
  phase_t nxt_last;
  logic [5:0] k_next;                  // residue index amplified in the next phase
  assign nxt_last = nxt_tm ? phase_t'(NTRK + NA_TM + 1) : phase_t'(NTRK + NA_CV + 1);
  assign k_next   = nxt - 6'(NTRK);
  logic   k_odd;                       // residue index of the next phase is odd
  assign k_odd    = k_next[0];
  always_comb begin
    if (nxt == 6'd0 || nxt <= phase_t'(NTRK) || nxt == nxt_last) begin
      nxt_trk = 1'b1;
      nxt_sel = trk_pair;              // the other pair (not the tracking one) holds: sel = 1 is A
    end else begin
      nxt_trk = 1'b0;
      // residue k amplified by the first pair for odd k, the other pair for even k
      nxt_sel = k_odd ? ~nxt_p : nxt_p;
    end
  end

  // Forced decision for the strobe at the end of phase 10 of a test conversion.
  logic force_now;
  logic fv_up;                         // forced value: the upper neighbour (1) or the lower (0)
  assign force_now = nxt_tm && (nxt == 6'(NTRK + 1));
  assign fv_up     = nxt_second;

  logic trk_next, sel_next;           // levels of the next phase

  // Levels at the phase boundary: these registers take the place of latches in clockgen.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track <= 1'b1;
      sel   <= 1'b0;
    end else begin
      track <= trk_next;
      sel   <= sel_next;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_cnt     <= '0;
      ready        <= 1'b0;
      cur          <= 6'd0;
      conv_tm      <= 1'b0;
      conv_p       <= 1'b0;
      pair_side    <= 1'b0;
      pair_second  <= 1'b0;
      pair_open    <= 1'b0;
      trk_next     <= 1'b1;
      sel_next     <= 1'b0;
      vin_select   <= 1'b1;
      force_n      <= 1'b1;
      force_high_n <= 1'b1;
      force_low_n  <= 1'b1;
      stream_high  <= 1'b0;
      stream_low   <= 1'b0;
      stream_valid <= 1'b0;
      stream_first <= 1'b0;
      stream_last  <= 1'b0;
      stream_pair  <= 1'b0;
      test_busy    <= 1'b0;
    end else begin
      // power-up wait
      if (!ready) begin
        if (wait_cnt == 8'(READY_CYCLES - 1)) ready <= 1'b1;
        wait_cnt <= wait_cnt + 1'b1;
      end

      // stream the decision captured at the start of this phase
      stream_valid <= reading;
      stream_high  <= reading & decision_high;
      stream_low   <= reading & ~decision_low;
      stream_first <= reading && (cur == 6'(NTRK + 1));
      stream_last  <= reading && (cur == last_ph);
      // decision k uses the weight of the pair that amplifies residue k (k odd: the first pair)
      stream_pair  <= (cur - 6'(NTRK)) % 2 == 1 ? conv_p : ~conv_p;

      // comparator inputs: on VIN from the capture phase through the D1 strobe (end of phase 10)
      // until the middle of phase 11; on the op-amp output for D2 onwards
      // (set here for the half period to come: 1 up to and including the middle of phase 10)
      vin_select <= (nxt == 6'd0) || (nxt <= phase_t'(NTRK + 1));

      // forced first decision of a test conversion
      force_n      <= ~force_now;
      force_high_n <= ~(force_now && fv_up && nxt_side);    // +1: upper neighbour near +Vref/4
      force_low_n  <= ~(force_now && !fv_up && !nxt_side);  // -1: lower neighbour near -Vref/4

      // levels of the next phase, and the move to it
      trk_next    <= nxt_trk;
      sel_next    <= nxt_sel;
      cur         <= nxt;
      conv_tm     <= nxt_tm;
      conv_p      <= nxt_p;
      pair_side   <= nxt_side;
      pair_second <= nxt_second;
      pair_open   <= nxt_open;
      test_busy   <= nxt_tm;
    end
  end
endmodule
