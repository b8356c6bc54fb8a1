// sequencer: phase sequencing, power-up wait, test mode and raw-decision stream of the
// paced-cyclic-adc cyclic converter.
//
// Timing. One phase is one period of the 10 MHz clock. The sequencer acts on the falling clock
// edge, in the middle of a phase: there it reads the decision captured at the start of the phase,
// and works out the levels (trk, sel) of the NEXT phase. Two output registers on the rising edge,
// which is the phase boundary, drive them; they change inside clockgen's gap, and clockgen makes
// every switch edge from that rising edge. The comparator input select (msel) and the forced
// decision (nfrc, fh_n, fm_n) act directly, half a period after they change.
//
// A conversion: phases 1-10 track (pair P samples VIN, the other pair holds around the op-amp),
// phases 11..10+NA amplify (NA = 9, or 20 in test mode; residue k is amplified by P for odd k and
// by the other pair for even k), then one capture phase in which the last decision is read and
// the pairs return to tracking for the next conversion. A normal conversion is 20 phases (2 us),
// a test conversion 31.
//
// Test mode: a request (tm) taken when a conversion starts runs a test pair: two conversions of
// the held input with the first decision forced to the lower and then the upper of its two
// neighbouring values (tm_side: 1 near +Vref/4 forces 0 then +1; 0 near -Vref/4 forces -1 then 0),
// with pair tm_pair taking D1, and 20 decisions after the forced one. The raw decisions of every
// conversion stream out as they are read (sdo_h, sdo_l, sdv; sdf marks D1, sdl the last one, sdp
// names the pair whose weight applies to the decision), which the tester records.
//
// Decision code: d_h = 1 when the input was above +Vref/4, d_m = 1 when below -Vref/4 (after the
// forced-decision mux of the decision block, i.e. the value that drove the DAC). The stream gives
// the two comparator bits "hl": sdo_h = d_h, sdo_l = !d_m (11 = +1, 01 = 0, 00 = -1, 10 = invalid).
//
// Power-up: after reset the sequencer counts READY_CYCLES clock cycles before it raises ready and
// accepts start; clockgen runs the CMFB refresh from the free-running clock meanwhile.
`timescale 1ns/1ps
module sequencer #(
  parameter int unsigned READY_CYCLES = 60  // 6 us: twice the bias start-up plus CMFB settling
) (
  input  logic clk,
  input  logic rst_n,      // asynchronous, active low
  input  logic start,      // convert back to back while high (taken once ready)
  input  logic tm,         // test-pair request, taken when a conversion starts
  input  logic tm_pair,    // 0: pair A takes the forced D1, 1: pair B
  input  logic tm_side,    // 1: held input near +Vref/4; 0: near -Vref/4
  input  logic d_h,        // captured decision: input above +Vref/4
  input  logic d_m,        // captured decision: input below -Vref/4
  output logic ready,
  output logic trk,        // this phase tracks (changes at the rising edge)
  output logic sel,        // this phase: 1 = pair A is around the op-amp, 0 = pair B
  output logic msel,       // comparator inputs on VIN (1) or on the op-amp output (0)
  output logic nfrc,       // 0: the decision captured at the next phase boundary is forced
  output logic fh_n,       // forced decision is +1 (active low)
  output logic fm_n,       // forced decision is -1 (active low)
  output logic sdo_h,      // raw decision stream: high comparator bit
  output logic sdo_l,      // raw decision stream: low comparator bit
  output logic sdv,        // stream bit valid this cycle
  output logic sdf,        // first decision (D1) of a conversion
  output logic sdl,        // last decision of a conversion
  output logic sdp,        // pair whose weight applies to this decision: 0 = A, 1 = B
  output logic tmb         // a test pair is in progress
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
      nxt_tm     = tm;
      nxt_p      = tm ? tm_pair : 1'b0;
      nxt_side   = tm ? tm_side : 1'b0;
      nxt_second = 1'b0;
      nxt_open   = tm;
    end else begin
      nxt        = 6'd0;                // idle: tracking configuration, no conversion
      nxt_tm     = 1'b0;
      nxt_p      = 1'b0;
      nxt_open   = 1'b0;
    end
  end

  // Pair that tracks in the next phase if it is a tracking, capture or idle phase: the pair that
  // will take D1 (for capture and idle phases: as the test request stands now).
  logic trk_pair;
  always_comb begin
    if (nxt == 6'd0 || (cur != 6'd0 && nxt == last_ph))
      trk_pair = pair_open ? conv_p : (tm ? tm_pair : 1'b0);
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
      trk <= 1'b1;
      sel <= 1'b0;
    end else begin
      trk <= trk_next;
      sel <= sel_next;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_cnt    <= '0;
      ready       <= 1'b0;
      cur         <= 6'd0;
      conv_tm     <= 1'b0;
      conv_p      <= 1'b0;
      pair_side   <= 1'b0;
      pair_second <= 1'b0;
      pair_open   <= 1'b0;
      trk_next    <= 1'b1;
      sel_next    <= 1'b0;
      msel        <= 1'b1;
      nfrc        <= 1'b1;
      fh_n        <= 1'b1;
      fm_n        <= 1'b1;
      sdo_h       <= 1'b0;
      sdo_l       <= 1'b0;
      sdv         <= 1'b0;
      sdf         <= 1'b0;
      sdl         <= 1'b0;
      sdp         <= 1'b0;
      tmb         <= 1'b0;
    end else begin
      // power-up wait
      if (!ready) begin
        if (wait_cnt == 8'(READY_CYCLES - 1)) ready <= 1'b1;
        wait_cnt <= wait_cnt + 1'b1;
      end

      // stream the decision captured at the start of this phase
      sdv   <= reading;
      sdo_h <= reading & d_h;
      sdo_l <= reading & ~d_m;
      sdf   <= reading && (cur == 6'(NTRK + 1));
      sdl   <= reading && (cur == last_ph);
      // decision k uses the weight of the pair that amplifies residue k (k odd: the first pair)
      sdp   <= (cur - 6'(NTRK)) % 2 == 1 ? conv_p : ~conv_p;

      // comparator inputs: on VIN from the capture phase through the D1 strobe (end of phase 10)
      // until the middle of phase 11; on the op-amp output for D2 onwards
      // (set here for the half period to come: 1 up to and including the middle of phase 10)
      msel  <= (nxt == 6'd0) || (nxt <= phase_t'(NTRK + 1));

      // forced first decision of a test conversion
      nfrc  <= ~force_now;
      fh_n  <= ~(force_now && fv_up && nxt_side);              // +1: upper neighbour near +Vref/4
      fm_n  <= ~(force_now && !fv_up && !nxt_side);            // -1: lower neighbour near -Vref/4

      // levels of the next phase, and the move to it
      trk_next    <= nxt_trk;
      sel_next    <= nxt_sel;
      cur         <= nxt;
      conv_tm     <= nxt_tm;
      conv_p      <= nxt_p;
      pair_side   <= nxt_side;
      pair_second <= nxt_second;
      pair_open   <= nxt_open;
      tmb         <= nxt_tm;
    end
  end
endmodule
