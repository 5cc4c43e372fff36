// Decoder against the lane's code table, with the order of lines at every quadrant boundary
`timescale 1ns / 1ps
module pi_decoder_tb;
    logic        wclk = 1'b0;
    logic        reset_n = 1'b0;
    logic [5:0]  code = 6'd0;
    logic [1:0]  sign;
    logic [15:0] unit;
    logic [17:0] table_lines [0:127];
    logic [17:0] lines, previous;
    int passed = 0, failed = 0;
    string table_file;

    snelim_pi_decoder #(.RESET_CODE(6'd0)) decoder (.wclk, .reset_n, .code, .sign, .unit);

    always #1.6 wclk = !wclk;

    assign lines = {sign, unit};

    function automatic int changed_lines(input logic [17:0] a, input logic [17:0] b);
        changed_lines = 0;
        for (int j = 0; j < 18; j++)
            changed_lines += int'(a[j] != b[j]);
    endfunction

    task automatic check(input logic ok, input string name);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // One code step, then four wclk edges. Between edges at most one line may move, sign0 (I) only with
    // the thermometer all on Q and sign1 (Q) only with it all on I.
    task automatic step_to(input logic [5:0] next);
        int moves;
        logic [5:0] from;
        moves = 0;
        from = code;
        @(negedge wclk) code = next;
        repeat (4) begin
            previous = lines;
            @(posedge wclk) #0.1;
            if (lines != previous) begin
                moves++;
                check(changed_lines(lines, previous) == 1, $sformatf("one line per edge, code %0d, %05x to %05x", next, previous, lines));
                if (lines[16] != previous[16])
                    check(previous[15:0] == 16'hffff && lines[15:0] == 16'hffff,
                          $sformatf("sign0 flips with no I current, code %0d", next));
                if (lines[17] != previous[17])
                    check(previous[15:0] == 16'h0000 && lines[15:0] == 16'h0000,
                          $sformatf("sign1 flips with no Q current, code %0d", next));
            end
        end
        check(lines == table_lines[next], $sformatf("lines of code %0d: %05x, table %05x", next, lines, table_lines[next]));
        check(moves == (next[5:4] != from[5:4] ? 2 : 1), $sformatf("%0d edges from code %0d to %0d", moves, from, next));
    endtask

    initial begin
        if (!$value$plusargs("table=%s", table_file))
            $fatal(1, "no +table= given");
        $readmemh(table_file, table_lines);
        if ($isunknown(table_lines[63]))
            $fatal(1, "table %s is short", table_file);

        repeat (2) @(posedge wclk);
        #0.1 check(lines == table_lines[0], "lines at reset");
        reset_n = 1'b1;

        // up through every code twice, through 63 to 0
        for (int k = 1; k <= 128; k++)
            step_to(6'(k));

        // down through every code, through 0 to 63
        for (int k = 127; k >= 0; k--)
            step_to(6'(k));
        $display("pi_decoder: %0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
