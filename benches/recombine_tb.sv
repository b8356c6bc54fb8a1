// Testbench that turns the cv records of a file into codes with a given weight word.

`timescale 1ns / 1ps

module recombine_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] w = '0;
    logic        start = 1'b0, d_valid = 1'b0, d_hi = 1'b0, d_lo = 1'b0, d_pair = 1'b0;
    logic        last = 1'b0;
    logic [9:0]  code;
    logic        code_valid;

    recombine dut (.*);

    always #50 clk = ~clk;      // 10 MHz

    string fname, line, tok, label, mode, pair, frc;   // frc forced D1
    string toks[$];
    int    fd, lineno, n;
    byte   ch;
    logic  first_b;
    logic [1:0] hl [0:20];

    task automatic decide(input logic [1:0] b, input logic p, input logic is_last);
        @(negedge clk);
        d_valid = 1'b1; {d_hi, d_lo} = b; d_pair = p; last = is_last;
        @(negedge clk);
        d_valid = 1'b0; last = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("records=%s", fname))
            $fatal(1, "recombine_tb: no +records=FILE");
        if (!$value$plusargs("w=%h", w))
            $fatal(1, "recombine_tb: no +w=HEX weight word");
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "recombine_tb: cannot read %s", fname);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            lineno++;
            // tokens
            toks.delete();
            tok = "";
            for (int i = 0; i < line.len(); i++) begin
                ch = line[i];
                if (ch == 8'd32 || ch == 8'd9 || ch == 8'd10 || ch == 8'd13) begin
                    if (tok.len() > 0) toks.push_back(tok);
                    tok = "";
                end else begin
                    tok = {tok, string'(ch)};   // string'(line[i]) crashes vvp 13
                end
            end
            if (tok.len() > 0) toks.push_back(tok);
            if (toks.size() == 0) continue;
            tok = toks[0];
            if (tok[0] == "#") continue;
            if (toks.size() < 5)
                $fatal(1, "%s:%0d: malformed record: %0d fields", fname, lineno, toks.size());
            mode = toks[0]; label = toks[1]; pair = toks[2]; frc = toks[3];
            n = toks.size() - 4;
            if (mode != "cv" && mode != "tm")
                $fatal(1, "%s:%0d: malformed record: mode '%s'", fname, lineno, mode);
            if (pair != "A" && pair != "B")
                $fatal(1, "%s:%0d: malformed record: pair '%s'", fname, lineno, pair);
            if (mode == "cv" && (n != 10 || frc != "-"))
                $fatal(1, "%s:%0d: malformed cv record: %0d decisions, frc '%s'", fname, lineno,
                       n, frc);
            if (mode == "tm" && (n != 21 || !(frc == "-1" || frc == "0" || frc == "+1")))
                $fatal(1, "%s:%0d: malformed tm record: %0d decisions, frc '%s'", fname, lineno,
                       n, frc);
            for (int i = 0; i < n; i++) begin
                tok = toks[4 + i];
                if (tok == "11")      hl[i] = 2'b11;
                else if (tok == "01") hl[i] = 2'b01;
                else if (tok == "00") hl[i] = 2'b00;
                else $fatal(1, "%s:%0d: malformed decision %0d '%s'", fname, lineno, i + 1, tok);
            end
            // tm records are checked and skipped
            if (mode != "cv") continue;
            // odd decisions on the first pair
            first_b = (pair == "B");
            @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            for (int i = 0; i < n; i++)
                decide(hl[i], (i % 2 == 0) ? first_b : !first_b, i == n - 1);
            while (code_valid !== 1'b1) @(posedge clk or negedge clk);
            $display("code %s %0d", label, code);
        end
        $fclose(fd);
        $display("done");
        $finish(0);
    end

    // time-out
    initial begin
        #100ms;
        $fatal(1, "recombine_tb: time-out");
    end

endmodule
