// Reset test: every output of snelim_logic must be known once reset is released and a few wclk have run
`timescale 1ns / 1ps
module reset_tb;
    logic        wclk = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] d, e;
    logic [5:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;

    logic [6:0]  dac;
    logic [1:0]  pid_sign, pie_sign;
    logic [15:0] pid_unit, pie_unit, reg_rdata;
    logic        quiet, word_strobe, locked, fail;
    logic [63:0] word;

    snelim_logic logic_under_test (
        .wclk, .rst_n, .d, .e, .dac, .pid_sign, .pid_unit, .pie_sign, .pie_unit, .quiet,
        .word, .word_strobe, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .locked, .fail
    );

    always #1.6 wclk = !wclk;

    // the lane changes d and e just after the rising wclk
    always @(posedge wclk) begin
        #0.2;
        d <= $urandom;
        e <= $urandom;
    end

    function automatic int unknown_outputs();
        unknown_outputs = 0;
        unknown_outputs += int'($isunknown(dac));
        unknown_outputs += int'($isunknown(pid_sign));
        unknown_outputs += int'($isunknown(pid_unit));
        unknown_outputs += int'($isunknown(pie_sign));
        unknown_outputs += int'($isunknown(pie_unit));
        unknown_outputs += int'($isunknown(quiet));
        unknown_outputs += int'($isunknown(word));
        unknown_outputs += int'($isunknown(word_strobe));
        unknown_outputs += int'($isunknown(reg_rdata));
        unknown_outputs += int'($isunknown(locked));
        unknown_outputs += int'($isunknown(fail));
    endfunction

    int during_reset, after_release, worst;

    initial begin
        d = 'x;
        e = 'x;
        repeat (4) @(negedge wclk);
        during_reset = unknown_outputs();
        rst_n = 1'b1;

        // walk the read address over the whole map while the logic runs
        worst = 0;
        for (int cycle = 0; cycle < 64; cycle++) begin
            @(negedge wclk);
            reg_addr = 6'(cycle);
            if (cycle >= 8 && unknown_outputs() > worst)
                worst = unknown_outputs();
        end
        after_release = unknown_outputs();
        if (after_release > worst)
            worst = after_release;

        $display("unknown_during_reset = %0d", during_reset);
        $display("unknown_outputs = %0d", worst);
        $finish;
    end
endmodule
