// Recombination adder: raw 1.5-bit decisions and the weight word in, the 10-bit code out.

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
