// Detector sign on late and early edge clocks, the edge across words, and the loop filter's direction and rate
`timescale 1ns / 1ps
module phase_detector_tb;
    logic        wclk = 1'b0;
    logic        reset_n = 1'b0;
    logic        word_strobe = 1'b0;
    logic [63:0] word_data = '0, word_edge = '0;
    logic        votes_valid;
    logic [6:0]  late, early, transitions, edge_ones;
    logic [5:0]  code;
    logic signed [11:0] integral;
    logic        enable = 1'b0;
    int passed = 0, failed = 0;
    logic        last_bit = 1'b0;

    snelim_phase_detector detector (
        .wclk, .reset_n, .word_strobe, .word_data, .word_edge,
        .votes_valid, .late, .early, .transitions, .edge_ones
    );

    snelim_loop_filter filter (
        .wclk, .reset_n, .clear(1'b0), .enable, .override(1'b0), .override_code(6'd0),
        .votes_valid, .late, .early, .prop_gain(4'd5), .int_gain(8'd2), .code, .integral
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

    // lateness: 1 puts every edge sample after the crossing (e[k] = d[k]), 0 before it (e[k] = d[k-1])
    task automatic send(input logic [63:0] data, input logic late_clock, output int changes);
        logic [64:0] history;
        history = {data, last_bit};
        changes = 0;
        for (int k = 0; k < 64; k++) begin
            word_edge[k] = late_clock ? history[k + 1] : history[k];
            changes += int'(history[k] != history[k + 1]);
        end
        @(negedge wclk);
        word_data   = data;
        word_strobe = 1'b1;
        @(negedge wclk);
        word_strobe = 1'b0;
        last_bit    = data[63];
    endtask

    int changes, ones;
    logic [63:0] data;
    logic [5:0]  previous_code;

    initial begin
        repeat (2) @(negedge wclk);
        reset_n = 1'b1;

        // late and early clocks on random words
        for (int n = 0; n < 20; n++) begin
            data = {$urandom, $urandom};
            send(data, n % 2 == 0, changes);
            ones = 0;
            for (int k = 0; k < 64; k++)
                ones += int'(word_edge[k] && ((k == 0 ? detector.last_bit : data[k - 1]) != data[k]));
            check(transitions == 7'(changes), $sformatf("word %0d: %0d transitions, counted %0d", n, changes, transitions));
            if (n % 2 == 0)
                check(late == 7'(changes) && early == 0, $sformatf("late clock: late %0d early %0d of %0d", late, early, changes));
            else
                check(early == 7'(changes) && late == 0, $sformatf("early clock: late %0d early %0d of %0d", late, early, changes));
        end

        // the first edge of a word looks back to bit 63 of the one before
        send(64'h8000_0000_0000_0000, 1'b1, changes);
        send(64'h0000_0000_0000_0000, 1'b1, changes);
        check(transitions == 1 && late == 1 && early == 0, "edge 0 after a falling step, late clock");
        send(64'h8000_0000_0000_0000, 1'b0, changes);
        send(64'h0000_0000_0000_0000, 1'b0, changes);
        check(transitions == 1 && late == 0 && early == 1 && edge_ones == 1, "edge 0 after a falling step, early clock");

        // one vote of each kind in a word that is known by hand
        word_edge = 64'h0000_0000_0000_1010;
        @(negedge wclk);
        word_data   = 64'h0000_0000_0000_0ff0;
        word_strobe = 1'b1;
        @(negedge wclk);
        word_strobe = 1'b0;
        check(transitions == 2 && late == 1 && early == 1 && edge_ones == 2, "rising edge late, falling edge early");
        last_bit = 1'b0;

        // filter: a late clock walks the code down, one step a word at most
        enable = 1'b1;
        previous_code = code;
        for (int n = 0; n < 12; n++) begin
            send({$urandom, $urandom} | 64'h1, 1'b1, changes);
            check(code == previous_code || code == previous_code - 6'd1, $sformatf("late clock: code %0d after %0d", code, previous_code));
            previous_code = code;
        end
        check(code != 6'd0 && code >= 6'd52, $sformatf("late clock moved the code down to %0d", code));
        check(integral < 0, $sformatf("late clock: integral %0d below zero", integral));

        for (int n = 0; n < 40; n++) begin
            send({$urandom, $urandom} | 64'h1, 1'b0, changes);
            check(code == previous_code || code == previous_code + 6'd1, $sformatf("early clock: code %0d after %0d", code, previous_code));
            previous_code = code;
        end
        check(code >= 6'd4 && code < 6'd40, $sformatf("early clock moved the code up to %0d", code));
        check(integral > 0, $sformatf("early clock: integral %0d above zero", integral));

        $display("phase_detector: %0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
