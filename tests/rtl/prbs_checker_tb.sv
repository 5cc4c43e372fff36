// PRBS checkers: lock from any start, no error on a clean stream, a planted error counted once, loss of sync
`timescale 1ns / 1ps
module prbs_checker_tb;
    `include "snelim_regs.svh"

    logic        wclk = 1'b0;
    logic        reset_n = 1'b0;
    logic        word_strobe = 1'b0;
    logic [63:0] word_data = '0;
    logic [1:0]  select = CHECKER_OFF;
    logic [6:0]  sync_errors = 7'd8;
    logic        clear_count = 1'b0;
    logic        sync, sync_lost;
    logic [31:0] error_count;
    int passed = 0, failed = 0;

    // generator as in the link model: out = s[top], feedback from the two taps
    logic [30:0] state;
    int          length, tap;

    snelim_prbs_checker checker_under_test (
        .wclk, .reset_n, .word_strobe, .word_data, .select, .sync_errors, .clear_count,
        .sync, .sync_lost, .error_count
    );

    always #1.6 wclk = !wclk;

    task automatic check(input logic ok, input string name);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    function automatic logic next_bit();
        logic out;
        out   = state[length - 1];
        state = {state[29:0], state[length - 1] ^ state[tap - 1]};
        if (length == 7)
            state[30:7] = '0;
        return out;
    endfunction

    // one word every second wclk, bit 0 first; flip gives the bits to invert
    task automatic send(input logic [63:0] flip);
        logic [63:0] bits;
        for (int i = 0; i < 64; i++)
            bits[i] = next_bit();
        @(negedge wclk);
        word_data   = bits ^ flip;
        word_strobe = 1'b1;
        @(negedge wclk);
        word_strobe = 1'b0;
    endtask

    task automatic run_pattern(input logic [1:0] pattern, input int start, input string name);
        int words_to_sync;
        select = CHECKER_OFF;
        repeat (2) @(negedge wclk);
        check(!sync, $sformatf("%s checker off drops the sync", name));
        select = pattern;
        length = pattern == CHECKER_PRBS31 ? 31 : 7;
        tap    = pattern == CHECKER_PRBS31 ? 28 : 6;
        state  = '1;
        if (length == 7)
            state[30:7] = '0;
        for (int i = 0; i < start; i++)
            void'(next_bit());
        repeat (2) @(negedge wclk);

        // lock
        words_to_sync = 0;
        while (!sync && words_to_sync < 20) begin
            send('0);
            words_to_sync++;
        end
        check(sync && words_to_sync <= 6, $sformatf("%s start %0d in sync after %0d words", name, start, words_to_sync));

        @(negedge wclk) clear_count = 1'b1;
        @(negedge wclk) clear_count = 1'b0;
        repeat (50) send('0);
        check(error_count == 0, $sformatf("%s clean stream, %0d errors", name, error_count));

        // one planted error in the middle of a word, one on its first bit
        send(64'h0000_0000_0010_0000);
        repeat (3) send('0);
        check(error_count == 1, $sformatf("%s one planted error counted %0d times", name, error_count));
        send(64'h0000_0000_0000_0001);
        repeat (3) send('0);
        check(error_count == 2 && sync, $sformatf("%s second planted error, count %0d", name, error_count));

        // a burst of errors drops the sync and the checker finds it again
        send(64'h0f0f_00ff_1234_8001);
        @(negedge wclk);
        check(!sync, $sformatf("%s burst drops the sync", name));
        repeat (8) send('0);
        check(sync, $sformatf("%s back in sync after the burst", name));
    endtask

    initial begin
        repeat (2) @(negedge wclk);
        reset_n = 1'b1;

        run_pattern(CHECKER_PRBS7, 0, "prbs7");
        run_pattern(CHECKER_PRBS7, 45, "prbs7");
        run_pattern(CHECKER_PRBS31, 0, "prbs31");
        run_pattern(CHECKER_PRBS31, 1000003, "prbs31");

        // the wrong pattern never synchronises
        select = CHECKER_PRBS31;
        length = 7;
        tap    = 6;
        state  = 31'h7f;
        repeat (2) @(negedge wclk);
        repeat (40) send('0);
        check(!sync, "prbs7 stream on the prbs31 checker stays out of sync");

        // nor does a line stuck at zero
        select = CHECKER_PRBS7;
        repeat (2) @(negedge wclk);
        for (int k = 0; k < 40; k++) begin
            @(negedge wclk);
            word_data   = '0;
            word_strobe = 1'b1;
            @(negedge wclk);
            word_strobe = 1'b0;
        end
        check(!sync, "stuck line stays out of sync");

        $display("prbs_checker: %0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
