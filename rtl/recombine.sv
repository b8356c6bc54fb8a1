// Recombination adder: raw 1.5-bit decisions and the tester's weight word in, a 10-bit code out.
//
// Each capacitor pair p has interstage gain G_p and weight g_p = 1/G_p; the weight word is
// w = {g_B, g_A}, each unsigned Q0.16 (nominal 0x8000_8000 = G 2.0). MSB first, one multiply per
// decision (one per 100 ns phase), so nothing chains after the last decision:
//     w_acc = 1; x = 0; per decision: w' = g_p w_acc; x = x + D (w_acc - w'); w_acc = w'
//     code  = clamp(floor(512 (1 + x)), 0, 1023)
// x ~ VIN/Vref; with g = 0.5 exactly x = sum D_i 2^-i.
//
// Fixed point (FW = 28 fraction bits):
//   w_acc  unsigned Q1.28 (29 bits), 1.0 after start, non-increasing since g < 1;
//   g      unsigned Q0.16, exact: the real-number formula uses g = w/2^16;
//   w'     = floor(g * w_acc / 2^16): the 45-bit product truncated back to Q1.28, error < 2^-28;
//   x      signed Q3.28 (32 bits): |x| <= 1 - w_acc <= 1 at every step, so it never overflows.
// Error bound: w_acc after decision i is at most i*2^-28 below the exact product (each earlier
// error is scaled by g < 1), so x after N decisions is within sum_i (2i - 1) 2^-28 = N^2 2^-28 of
// the real-number x: 100 * 2^-28 = 3.7e-7 (< 2^-21) for a 10-decision conversion, 1.6e-6 for a
// 21-decision test record. The code equals the real-number formula's code except where the exact
// x lies within that bound of a code edge (edges at multiples of 2^-9).
//
// Decisions: {d_hi, d_lo} = 11 is +1, 01 is 0, 00 is -1. The impossible comparator pair 10 (high
// above +Vref/4 while low below -Vref/4) is taken as 0, the middle value; the tester's records
// flag it, the adder cannot.
//
// Timing: start (a pulse before the first decision, or in the same cycle as it) begins a
// conversion: w_acc = 1, and x starts from 0 at its first decision. Each d_valid cycle does one
// multiply (stage 1); the next cycle adds D (w - w') into x (stage 2) and, after the last
// decision, loads code and raises code_valid for one cycle: the code is valid from the second
// rising edge after the one that took the last decision. Decisions may come every cycle and
// conversions back to back. Active-low asynchronous reset: code = 0, code_valid = 0, w_acc = 1,
// x = 0; no output is unknown after reset.

`timescale 1ns / 1ps

module recombine (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] w,          // weight word {g_B, g_A}, unsigned Q0.16 each
    input  logic        start,      // pulse before the first decision: w_acc <- 1, x <- 0
    input  logic        d_valid,    // a decision this cycle
    input  logic        d_hi,       // high comparator: input above +Vref/4
    input  logic        d_lo,       // low comparator: input above -Vref/4
    input  logic        d_pair,     // 0: g_A applies to this decision, 1: g_B
    input  logic        last,       // with d_valid: the last decision; the code follows
    output logic [9:0]  code,
    output logic        code_valid  // one-cycle pulse with a new code
);

    localparam int FW = 28;                     // fraction bits of w_acc and x
    localparam int WW = FW + 1;                 // w_acc width, Q1.28
    localparam int XW = FW + 4;                 // x width, signed Q3.28
    localparam logic [WW-1:0] ONE = WW'(1) << FW;

    // Stage 1, the cycle of a decision: one multiply, w_acc <- g_p w.
    // Stage 2, the next cycle: x <- x + D (w_prev - w_acc), and the code when it was the last.
    // The register between the multiply and the subtraction keeps each cycle to one arithmetic
    // operation; it also keeps w - g w out of one combinational cone, on which ABC stalls.
    logic [WW-1:0]        w_acc;                // product of the weights so far
    logic [WW-1:0]        w_prev;               // w_acc before the latest decision
    logic signed [XW-1:0] x;                    // recombined value, Vref units
    logic                 fresh;                // start seen, no decision taken since
    logic                 v1, first1, last1;    // stage 2 has a decision; first; last
    logic                 up1, dn1;             // its value: D = +1, D = -1

    // Stage 1
    logic [WW-1:0]  w_cur;
    logic [15:0]    g;
    logic [WW+15:0] prod;
    assign w_cur = start ? ONE : w_acc;
    assign g     = d_pair ? w[31:16] : w[15:0];
    assign prod  = w_cur * g;                   // w' = floor(g w / 2^16): prod[WW+15:16]

    // Stage 2: x_next = x_base + D step
    logic [WW-1:0]        step;                 // w_prev - w_acc >= 0
    logic signed [XW-1:0] step_s, x_base, x_next;
    assign step   = w_prev - w_acc;
    assign step_s = signed'(XW'(step));
    assign x_base = first1 ? '0 : x;
    always_comb begin
        if (up1)      x_next = x_base + step_s;   // D = +1
        else if (dn1) x_next = x_base - step_s;   // D = -1
        else          x_next = x_base;            // D = 0 (and the impossible 10)
    end

    // code = clamp(floor(512 (1 + x)), 0, 1023): 512 (1 + x) = (2^FW + x) >> (FW - 9)
    logic signed [XW:0]      biased;
    logic signed [XW-FW+9:0] scaled;
    logic [9:0]              code_next;
    logic [9:0]              scaled_lo;
    assign biased    = (XW+1)'(x_next) + (XW+1)'(ONE);
    assign scaled    = biased >>> (FW - 9);                  // arithmetic shift: floor
    assign scaled_lo = scaled[9:0];
    always_comb begin
        if (scaled < 0)         code_next = 10'd0;
        else if (scaled > 1023) code_next = 10'd1023;
        else                    code_next = scaled_lo;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            w_acc      <= ONE;
            w_prev     <= ONE;
            x          <= '0;
            fresh      <= 1'b1;
            v1         <= 1'b0;
            first1     <= 1'b0;
            last1      <= 1'b0;
            up1        <= 1'b0;
            dn1        <= 1'b0;
            code       <= '0;
            code_valid <= 1'b0;
        end else begin
            // stage 1
            v1 <= d_valid;
            if (d_valid) begin
                w_prev <= w_cur;
                w_acc  <= prod[WW+15:16];
                first1 <= start | fresh;
                last1  <= last;
                up1    <= d_hi & d_lo;
                dn1    <= ~d_hi & ~d_lo;
                fresh  <= 1'b0;
            end else if (start) begin
                w_acc  <= ONE;
                fresh  <= 1'b1;
            end
            // stage 2
            code_valid <= v1 & last1;
            if (v1) begin
                x <= x_next;
                if (last1) code <= code_next;
            end
        end
    end

endmodule
