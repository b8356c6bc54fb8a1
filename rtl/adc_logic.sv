// Converter logic: the sequencer and the recombination adder, with the code of each normal conversion.
`timescale 1ns/1ps
module adc_logic #(
  parameter int unsigned READY_CYCLES = 60
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        test,
  input  logic        test_pair,
  input  logic        test_side,
  input  logic [31:0] w,              // weight word {g_B, g_A} from the tester
  input  logic        decision_high,
  input  logic        decision_low,
  output logic        ready,
  output logic        track,
  output logic        sel,
  output logic        vin_select,
  output logic        force_n,
  output logic        force_high_n,
  output logic        force_low_n,
  output logic        stream_high,
  output logic        stream_low,
  output logic        stream_valid,
  output logic        stream_first,
  output logic        stream_last,
  output logic        stream_pair,
  output logic        test_busy,
  output logic [9:0]  code,
  output logic        code_valid      // one-cycle pulse, normal conversions only
);
  logic       sum_valid;
  logic [9:0] sum_code;
  logic       test_conv;           // the conversion being recombined is a test conversion

  sequencer #(.READY_CYCLES(READY_CYCLES)) u_sequencer (
    .clk, .rst_n, .start, .test, .test_pair, .test_side, .decision_high, .decision_low,
    .ready, .track, .sel, .vin_select, .force_n, .force_high_n, .force_low_n,
    .stream_high, .stream_low, .stream_valid, .stream_first, .stream_last, .stream_pair, .test_busy
  );

  // The stream changes on the falling edge, so the adder takes it half a period later.
  recombine u_recombine (
    .clk, .rst_n, .w,
    .start(stream_valid & stream_first), .d_valid(stream_valid), .d_hi(stream_high), .d_lo(stream_low), .d_pair(stream_pair), .last(stream_last),
    .code(sum_code), .code_valid(sum_valid)
  );

  // Test records leave on the stream only. test_busy already names the next conversion when the last
  // decision is streamed, so it is taken with the first one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_conv  <= 1'b0;
      code       <= '0;
      code_valid <= 1'b0;
    end else begin
      if (stream_valid & stream_first) test_conv <= test_busy;
      code_valid <= sum_valid & ~test_conv;
      if (sum_valid & ~test_conv) code <= sum_code;
    end
  end
endmodule
