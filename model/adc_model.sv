// The converter as a model: the same logic around the real-number analog stage.
`timescale 1ns/1ps
module adc_model #(
  parameter int unsigned READY_CYCLES = 60
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        test,
  input  logic        test_pair,
  input  logic        test_side,
  input  logic [31:0] w,
  input  real         vin,           // VINP - VINN (V)
  output logic        ready,
  output logic        test_busy,
  output logic        stream_high,
  output logic        stream_low,
  output logic        stream_valid,
  output logic        stream_first,
  output logic        stream_last,
  output logic        stream_pair,
  output logic [9:0]  code,
  output logic        code_valid
);
  logic track, sel, vin_select, force_n, force_high_n, force_low_n, decision_high, decision_low;

  adc_logic #(.READY_CYCLES(READY_CYCLES)) u_logic (
    .clk, .rst_n, .start, .test, .test_pair, .test_side, .w, .decision_high, .decision_low,
    .ready, .track, .sel, .vin_select, .force_n, .force_high_n, .force_low_n,
    .stream_high, .stream_low, .stream_valid, .stream_first, .stream_last, .stream_pair, .test_busy, .code, .code_valid
  );

  mdac_model u_stage (
    .clk, .track, .sel, .vin_select, .force_n, .force_high_n, .force_low_n, .vin, .decision_high, .decision_low
  );
endmodule
