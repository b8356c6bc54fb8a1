// Self-checking testbench of the recombination adder against a real-number model.

`timescale 1ns / 1ps

module recombine_check;

    localparam int NRAND = 4000;    // random conversions
    localparam int FW = 28;         // fraction bits of the adder's x

    logic        clk = 1'b0;
    logic        rst_n;
    logic [31:0] w;
    logic        start, d_valid, d_hi, d_lo, d_pair, last;
    logic [9:0]  code;
    logic        code_valid;

    recombine dut (.*);

    always #50 clk = ~clk;

    int passed = 0, failed = 0, edges = 0;
    int seed = 20240611;

    // decisions, 2 for the pair (1,0)
    int dec [0:20];

    function automatic real weight(input logic [15:0] g16);
        return g16 / 65536.0;
    endfunction

    // REFERENCE
    function automatic real x_ref(input logic [31:0] wd, input logic first_b, input int n);
        real wacc, wn, g, x;
        int d;
        wacc = 1.0; x = 0.0;
        for (int i = 0; i < n; i++) begin
            // odd decisions on the first pair
            g = (((i % 2) == 0) ? first_b : !first_b) ? weight(wd[31:16]) : weight(wd[15:0]);
            wn = g * wacc;
            d = (dec[i] == 2) ? 0 : dec[i];
            x = x + d * (wacc - wn);
            wacc = wn;
        end
        return x;
    endfunction

    function automatic int code_of(input real x);
        real s;
        int c;
        s = 512.0 * (1.0 + x);
        c = $floor(s);
        if (c < 0) c = 0;
        if (c > 1023) c = 1023;
        return c;
    endfunction

    task automatic fail(input string what);
        failed++;
        $display("FAIL %s", what);
    endtask

    // one conversion
    task automatic convert(input logic [31:0] wd, input logic first_b, input int n,
                           input bit start_with_first, output int c, output real xd);
        int width;
        w = wd;
        @(negedge clk);
        start = 1'b1;
        if (!start_with_first) begin
            @(negedge clk);
            start = 1'b0;
        end
        for (int i = 0; i < n; i++) begin
            if (i > 0 || !start_with_first) @(negedge clk);
            if (i == 0 && start_with_first) start = 1'b1;
            else start = 1'b0;
            d_valid = 1'b1;
            d_pair = ((i % 2) == 0) ? first_b : !first_b;
            case (dec[i])
                1:       {d_hi, d_lo} = 2'b11;
                0:       {d_hi, d_lo} = 2'b01;
                -1:      {d_hi, d_lo} = 2'b00;
                default: {d_hi, d_lo} = 2'b10;
            endcase
            last = (i == n - 1);
        end
        @(negedge clk);
        start = 1'b0; d_valid = 1'b0; last = 1'b0; {d_hi, d_lo} = 2'b01;
        @(posedge clk);
        #1;
        if (code_valid !== 1'b1) fail($sformatf("code_valid not high one cycle after last"));
        c = code;
        xd = $signed(dut.x) / (2.0 ** FW);
        width = 0;
        while (code_valid === 1'b1 && width < 5) begin
            width++;
            @(posedge clk);
            #1;
        end
        if (width != 1) fail($sformatf("code_valid high for %0d cycles", width));
    endtask

    // known answer
    task automatic known(input string name, input logic [31:0] wd, input logic first_b,
                         input int n, input int expect_code);
        int c;
        real xd, xr;
        xr = x_ref(wd, first_b, n);
        convert(wd, first_b, n, 0, c, xd);
        if (c == expect_code && code_of(xr) == expect_code) begin
            passed++;
        end else begin
            fail($sformatf("known %s: adder %0d, formula %0d, expected %0d", name, c,
                           code_of(xr), expect_code));
        end
    endtask

    // decisions "+0-" and x for (1,0)
    task automatic set_dec(input string a);
        byte ch;
        for (int i = 0; i < a.len(); i++) begin
            ch = a[i];
            case (ch)
                "+":     dec[i] = 1;
                "0":     dec[i] = 0;
                "-":     dec[i] = -1;
                default: dec[i] = 2;
            endcase
        end
    endtask

    // Conversions back to back. Each start comes with its first decision in the cycle after the
    // previous last one, while the previous code is still being formed.
    int exp_codes[$];
    real exp_x[$];
    task automatic stream(input int nconv);
        int got, ncodes;
        logic [31:0] wd;
        logic fb;
        int n;
        real xr, s, b;
        got = 0;
        fork
            begin
                for (int k = 0; k < nconv; k++) begin
                    wd[15:0]  = 16'h8000 + ($random(seed) % 700);
                    wd[31:16] = 16'h8000 + ($random(seed) % 700);
                    fb = $random(seed) & 1;
                    n = (k % 2) ? 21 : 10;
                    for (int i = 0; i < n; i++) dec[i] = ($unsigned($random(seed)) % 3) - 1;
                    exp_x.push_back(x_ref(wd, fb, n));
                    for (int i = 0; i < n; i++) begin
                        @(negedge clk);
                        w = wd; start = (i == 0); d_valid = 1'b1; last = (i == n - 1);
                        d_pair = ((i % 2) == 0) ? fb : !fb;
                        case (dec[i])
                            1:       {d_hi, d_lo} = 2'b11;
                            0:       {d_hi, d_lo} = 2'b01;
                            default: {d_hi, d_lo} = 2'b00;
                        endcase
                    end
                end
                @(negedge clk);
                start = 1'b0; d_valid = 1'b0; last = 1'b0;
            end
            begin
                ncodes = 0;
                while (ncodes < nconv) begin
                    @(posedge clk);
                    #1;
                    if (code_valid === 1'b1 && exp_x.size() == 0) begin
                        fail("back to back: a code with no conversion pending");
                        ncodes++;
                    end else if (code_valid === 1'b1) begin
                        xr = exp_x.pop_front();
                        s = 512.0 * (1.0 + xr);
                        b = 512.0 * 441 * (2.0 ** -FW);
                        if (code == code_of(xr) ||
                            ((s - $floor(s) < b || $ceil(s) - s < b) &&
                             (code == code_of(xr - b / 512.0) || code == code_of(xr + b / 512.0))))
                            passed++;
                        else
                            fail($sformatf("back to back %0d: code %0d, formula %0d", ncodes,
                                           code, code_of(xr)));
                        ncodes++;
                    end
                end
            end
        join
    endtask

    int c;
    real xd, xr, s, bound;
    logic [31:0] wd;
    logic first_b;
    int n;
    bit unknown;

    initial begin
        // RESET
        // Call $isunknown once per output, because on a concatenation it reads 1 in Icarus 13.
        // Reset is asserted between clock edges with every input unknown.
        rst_n = 1'bx;
        w = 'x; start = 1'bx; d_valid = 1'bx; d_hi = 1'bx; d_lo = 1'bx; d_pair = 1'bx;
        last = 1'bx;
        #10;
        rst_n = 1'b0;
        #1;
        unknown = ($isunknown(code) || $isunknown(code_valid)) || code_valid !== 1'b0 || code !== 10'd0;
        repeat (3) @(posedge clk);
        #1;
        unknown |= ($isunknown(code) || $isunknown(code_valid));
        @(negedge clk);
        start = 1'b0; d_valid = 1'b0; d_hi = 1'b0; d_lo = 1'b1; d_pair = 1'b0; last = 1'b0;
        w = 32'h8000_8000;
        rst_n = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1;
            unknown |= ($isunknown(code) || $isunknown(code_valid)) || code_valid !== 1'b0 || code !== 10'd0;
        end
        if (unknown) fail("reset: an output unknown or not 0 after reset");
        else passed++;

        // KNOWN ANSWERS
        // x = 0.0100110011b = 0.2998046875 gives code 665, negated 358, and 819 or 588 with x
        // doubled or halved
        set_dec("0+00++00++");
        known("x=+0.2998 nominal", 32'h8000_8000, 1'b0, 10, 665);
        set_dec("0-00--00--");
        known("x=-0.2998 nominal", 32'h8000_8000, 1'b0, 10, 358);
        set_dec("++++++++++");
        known("all +1: x = 1 - 2^-10", 32'h8000_8000, 1'b0, 10, 1023);
        set_dec("----------");
        known("all -1: x = 2^-10 - 1", 32'h8000_8000, 1'b0, 10, 0);
        // pair order, x = 1 - g_first
        set_dec("+000000000");
        known("D1 only, A first: x = 0.75", 32'h8000_4000, 1'b0, 10, 896);
        known("D1 only, B first: x = 0.5", 32'h8000_4000, 1'b1, 10, 768);
        // g_A = 0.25, g_B = 0.75: x = 0.6875 A first, -0.3125 B first
        set_dec("+-00000000");
        known("+1 -1, A first", 32'hC000_4000, 1'b0, 10, 864);
        known("+1 -1, B first", 32'hC000_4000, 1'b1, 10, 352);
        // pair (1,0) as D = 0
        set_dec("0+x0++00++");
        known("(1,0) as D = 0", 32'h8000_8000, 1'b0, 10, 665);
        // clamps
        set_dec("+000000000");
        known("clamp high", 32'h0000_0000, 1'b0, 10, 1023);
        set_dec("-+++++++++");
        known("clamp low", 32'h0000_0000, 1'b0, 10, 0);

        // RANDOM DECISIONS AND WEIGHTS
        // Codes within the adder's bound N^2 2^-28 of a code edge may take either neighbour.
        for (int k = 0; k < NRAND; k++) begin
            case (k % 4)
                0, 1: begin      // G within 2 %
                    wd[15:0]  = 16'h8000 + ($random(seed) % 700);
                    wd[31:16] = 16'h8000 + ($random(seed) % 700);
                end
                2: wd = $random(seed);
                3: begin                              // pairs 0.16 % apart
                    wd[15:0]  = 16'h8000 + ($random(seed) % 200);
                    wd[31:16] = ($random(seed) & 1) ? wd[15:0] + 16'd52 : wd[15:0] - 16'd52;
                end
            endcase
            first_b = $random(seed) & 1;
            n = ((k % 5) == 4) ? 21 : 10;             // some test-mode records
            for (int i = 0; i < n; i++) begin
                dec[i] = ($unsigned($random(seed)) % 3) - 1;
                if (($unsigned($random(seed)) % 64) == 0) dec[i] = 2;
            end
            xr = x_ref(wd, first_b, n);
            convert(wd, first_b, n, k % 3 == 0, c, xd);
            bound = n * n * (2.0 ** -FW);
            s = 512.0 * (1.0 + xr);
            if ((xd - xr > bound) || (xr - xd > bound)) begin
                fail($sformatf("random %0d: w %h, x adder %.10f, formula %.10f", k, wd, xd, xr));
            end else if (c == code_of(xr)) begin
                passed++;
            end else if ((s - $floor(s) < 512.0 * bound || $ceil(s) - s < 512.0 * bound) &&
                         (c == code_of(xr - bound) || c == code_of(xr + bound))) begin
                passed++;
                edges++;
            end else begin
                fail($sformatf("random %0d: w %h, code adder %0d, formula %0d (x %.10f)", k, wd,
                               c, code_of(xr), xr));
            end
        end

        stream(400);

        $display("%0d edge cases within the error bound of a code edge", edges);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "recombine_check: %0d failed", failed);
        $finish(0);
    end

    // time-out
    initial begin
        #50ms;
        $fatal(1, "recombine_check: time-out, %0d passed, %0d failed", passed, failed);
    end

endmodule
