// Bring-up of snelim_logic on a behavioural lane: trim, lock and PRBS check, and each FAIL cause.
// The lane is crude on purpose. Codes are its unit of both time and offset: the data clock sits some codes
// from the eye centre, the offset is some DAC codes, and both see Gaussian noise of their own.
`timescale 1ns / 1ps
module bring_up_tb;
    `include "snelim_regs.svh"

    logic        wclk = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] d = '0, e = '0;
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

    int passed = 0, failed = 0;

    task automatic check(input logic ok, input string name);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // lane settings of a case
    real    offset;          // input offset in DAC codes at code 64
    int     dac_sign;        // +1: a higher code lowers the offset
    logic   ignores_quiet;
    logic   dead_line;
    logic   prbs31;
    real    centre;          // eye centre of the data clock, in codes
    real    start_centre = 9.5;
    real    drift;           // codes a wclk
    real    timing_noise = 1.5;
    real    offset_noise = 0.6;
    real    amplitude = 20.0;  // data swing at the samplers, in DAC codes
    int     seed = 7;

    // interpolator codes seen by the lane, decoded from its lines
    logic [17:0] table_lines [0:127];
    int          data_code = 0, edge_code = 16;
    logic        lines_known;

    function automatic int code_of(input logic [17:0] lines);
        code_of = -1;
        for (int c = 0; c < 64; c++)
            if (table_lines[c] == lines)
                code_of = c;
    endfunction

    always @(posedge wclk) begin
        if (code_of({pid_sign, pid_unit}) >= 0)
            data_code <= code_of({pid_sign, pid_unit});
        if (code_of({pie_sign, pie_unit}) >= 0)
            edge_code <= code_of({pie_sign, pie_unit});
    end

    // The decoders register the next code, so the lines must show the filter's code on the same wclk edge.
    int line_checks = 0, lagging_lines = 0;

    always @(posedge wclk) begin
        #0.1;
        if (rst_n && code_of({pid_sign, pid_unit}) >= 0) begin
            line_checks++;
            if (code_of({pid_sign, pid_unit}) != int'(logic_under_test.data_code))
                lagging_lines++;
        end
    end

    // sent bits
    logic [30:0] state = '1;
    logic        previous_bit = 1'b0;

    function automatic logic next_bit();
        logic out;
        if (prbs31) begin
            out   = state[30];
            state = {state[29:0], state[30] ^ state[27]};
        end else begin
            out   = state[6];
            state = {24'd0, state[5:0], state[6] ^ state[5]};
        end
        return out;
    endfunction

    function automatic real gauss(input real sigma);
        return sigma * $dist_normal(seed, 0, 1000) / 1000.0;
    endfunction

    real residual, error;

    // the lane loads a new word just after the rising wclk
    always @(posedge wclk) begin
        #0.2;
        residual = offset - dac_sign * (int'(dac) - 64);
        error = data_code - centre;
        while (error >= 16.0) error -= 32.0;
        while (error < -16.0) error += 32.0;
        centre += drift;
        if (centre >= 64.0) centre -= 64.0;
        if (centre < 0.0) centre += 64.0;
        for (int i = 0; i < 32; i++) begin
            logic bit_now, late_sample;
            bit_now = next_bit();
            if (dead_line && !quiet) begin
                d[i] = 1'b0;
                e[i] = 1'b0;
            end else if (quiet && !ignores_quiet) begin
                d[i] = residual + gauss(offset_noise) > 0.0;
                e[i] = residual + gauss(offset_noise) > 0.0;
            end else begin
                // an upward offset moves a rising crossing earlier and a falling one later
                late_sample = error + (bit_now ? residual : -residual) + gauss(timing_noise) > 0.0;
                if (error > -12.0 && error < 12.0)
                    d[i] = (bit_now ? amplitude : -amplitude) + residual + gauss(offset_noise) > 0.0;
                else
                    d[i] = 1'($urandom);
                e[i] = bit_now == previous_bit || late_sample ? bit_now : previous_bit;
            end
            previous_bit = bit_now;
        end
    end

    // register bus
    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge wclk);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge wclk);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [5:0] address, output logic [15:0] value);
        @(negedge wclk);
        reg_addr = address;
        @(negedge wclk);
        value = reg_rdata;
    endtask

    task automatic wait_words(input int words);
        repeat (2 * words) @(posedge wclk);
    endtask

    // starts a case from reset and waits until RUN or FAIL
    task automatic bring_up(input string name, input real start_offset, input int sign, output int words);
        offset        = start_offset;
        dac_sign      = sign;
        centre        = start_centre;
        rst_n         = 1'b0;
        repeat (4) @(negedge wclk);
        rst_n = 1'b1;
        words = 0;
        while (!locked && !fail && words < 20000) begin
            wait_words(1);
            words++;
        end
        $display("%s: %0s after %0d words, DAC %0d, data code %0d", name,
                 locked ? "locked" : fail ? "failed" : "neither", words, dac, data_code);
    endtask

    function automatic int wrapped(input int difference);
        return ((difference % 64) + 96) % 64 - 32;
    endfunction

    logic [15:0] value, errors_low;
    int          words;
    string       table_file;

    initial begin
        if (!$value$plusargs("table=%s", table_file))
            $fatal(1, "no +table= given");
        $readmemh(table_file, table_lines);
        if ($isunknown(table_lines[63]))
            $fatal(1, "table %s is short", table_file);
        ignores_quiet = 1'b0;
        dead_line     = 1'b0;
        prbs31        = 1'b0;
        drift         = 0.05;

        // normal bring-up, DAC lowering the offset
        bring_up("bring-up", 7.3, 1, words);
        check(locked && !fail, "bring-up ends in RUN");
        read_register(REG_TRIM_CODE, value);
        check(value == 16'd71 || value == 16'd72, $sformatf("bring-up trim code %0d, null at 71.3", value));
        read_register(REG_DAC_SET, value);
        check(value == 16'd64, $sformatf("DAC_SET %0d at reset", value));
        read_register(REG_STATUS, value);
        check(value[2:0] == STATE_RUN && value[6] && value[7], $sformatf("bring-up status %04x", value));
        write_register(REG_ERROR_COUNT_LO, 16'd0);
        wait_words(400);
        read_register(REG_ERROR_COUNT_LO, errors_low);
        check(errors_low == 0, $sformatf("bring-up: %0d PRBS7 errors in 400 words", errors_low));
        error = data_code - centre;
        while (error >= 16.0) error -= 32.0;
        while (error < -16.0) error += 32.0;
        check(error > -4.0 && error < 4.0, $sformatf("bring-up: data clock %0.1f codes from the centre", error));
        check(edge_code == (data_code + 16) % 64, $sformatf("edge code %0d with data code %0d", edge_code, data_code));

        // offset drifting by four codes in RUN is followed by the DAC
        value = 16'(dac);
        for (int step = 0; step < 40; step++) begin
            offset += 0.1;
            wait_words(100);
        end
        wait_words(1000);
        check(locked && int'(dac) - int'(value) >= 3 && int'(dac) - int'(value) <= 5,
              $sformatf("tracking: DAC from %0d to %0d for 4 codes of drift", value, dac));

        // the code override walks one code a word and both decoders follow
        write_register(REG_PI_SET, 16'd20);
        write_register(REG_CONTROL, RESET_CONTROL | 16'(1 << CONTROL_PI_OVERRIDE));
        wait_words(80);
        check(data_code == 20 && edge_code == 36 && {pid_sign, pid_unit} == table_lines[20]
              && {pie_sign, pie_unit} == table_lines[36], $sformatf("override: codes %0d and %0d", data_code, edge_code));
        write_register(REG_CONTROL, RESET_CONTROL);

        // the DAC override reaches codes above 63 and reads back
        write_register(REG_DAC_SET, 16'd100);
        write_register(REG_CONTROL, RESET_CONTROL | 16'(1 << CONTROL_DAC_OVERRIDE));
        wait_words(2);
        read_register(REG_DAC_CODE, value);
        check(dac == 7'd100 && value == 16'd100, $sformatf("DAC override: code %0d, read back %0d", dac, value));
        write_register(REG_CONTROL, RESET_CONTROL);

        // nulls near both ends need the top bit set and cleared
        bring_up("high null", 50.6, 1, words);
        read_register(REG_TRIM_CODE, value);
        check(locked && (value == 16'd114 || value == 16'd115), $sformatf("high null: trim code %0d, null at 114.6", value));
        bring_up("low null", -50.6, 1, words);
        read_register(REG_TRIM_CODE, value);
        check(locked && (value == 16'd13 || value == 16'd14), $sformatf("low null: trim code %0d, null at 13.4", value));
        bring_up("high null, reversed DAC", -50.6, -1, words);
        read_register(REG_TRIM_CODE, value);
        check(locked && (value == 16'd114 || value == 16'd115),
              $sformatf("high null, reversed DAC: trim code %0d, null at 114.6", value));

        // the other DAC polarity
        bring_up("reversed DAC", 7.3, -1, words);
        read_register(REG_TRIM_CODE, value);
        check(locked && (value == 16'd56 || value == 16'd57), $sformatf("reversed DAC: trim code %0d, null at 56.7", value));
        read_register(REG_STATUS, value);
        check(!value[7], "reversed DAC: polarity bit clear");

        // PRBS31
        prbs31 = 1'b1;
        write_register(REG_CHECKER, 16'(CHECKER_PRBS31));
        write_register(REG_CONTROL, RESET_CONTROL | 16'(1 << CONTROL_RESTART));
        wait_words(2);
        check(!locked && !fail, "restart leaves RUN");
        words = 0;
        while (!locked && !fail && words < 20000) begin
            wait_words(1);
            words++;
        end
        write_register(REG_ERROR_COUNT_LO, 16'd0);
        wait_words(400);
        read_register(REG_ERROR_COUNT_LO, errors_low);
        check(locked && errors_low == 0, $sformatf("PRBS31 after restart: locked %0d, %0d errors", locked, errors_low));

        // 200 ppm, 0.205 code a lane word, held by the integral path
        prbs31 = 1'b0;
        drift  = 0.205;
        bring_up("200 ppm", 7.3, 1, words);
        line_checks   = 0;
        lagging_lines = 0;
        wait_words(1000);
        check(line_checks > 1000 && lagging_lines == 0,
              $sformatf("200 ppm: lines behind the code register on %0d of %0d edges", lagging_lines, line_checks));
        write_register(REG_ERROR_COUNT_LO, 16'd0);
        wait_words(1000);
        read_register(REG_ERROR_COUNT_LO, errors_low);
        read_register(REG_INTEGRAL, value);
        check(locked && errors_low == 0, $sformatf("200 ppm: locked %0d, %0d errors in 1000 words", locked, errors_low));
        check($signed(value) > 190 && $signed(value) < 230, $sformatf("200 ppm: integral %0d, 210 expected", $signed(value)));
        drift = 0.05;

        // A clean line puts the crossings between two codes, nearer the lower one. The settled loop dithers
        // between the two, and the upper code votes late almost every time.
        drift        = 0.0;
        timing_noise = 0.2;
        start_centre = 9.2;
        bring_up("clean line", 7.3, 1, words);
        check(locked && !fail, "clean line ends in RUN");
        error = data_code - centre;
        check(error > -1.0 && error < 1.0, $sformatf("clean line: data clock %0.2f codes from the centre", error));

        // A loop held 9 codes off the centre votes one way, so LOCK must time out.
        fork
            bring_up("held loop", 7.3, 1, words);
            begin
                wait (rst_n);
                wait_words(20);
                write_register(REG_CONTROL, RESET_CONTROL | 16'(1 << CONTROL_LOOP_HOLD));
            end
        join
        read_register(REG_FAIL_CAUSE, value);
        check(fail && value == 16'(CAUSE_LOCK_TIMEOUT), $sformatf("held loop: cause %0d", value));
        timing_noise = 1.5;
        start_centre = 9.5;
        drift        = 0.05;

        // offset beyond the DAC range
        prbs31 = 1'b0;
        bring_up("beyond range", 72.0, 1, words);
        read_register(REG_FAIL_CAUSE, value);
        check(fail && value == 16'(CAUSE_TRIM_RANGE), $sformatf("beyond range: cause %0d", value));

        // a line with data during trim
        ignores_quiet = 1'b1;
        bring_up("not quiet", 7.3, 1, words);
        read_register(REG_FAIL_CAUSE, value);
        check(fail && value == 16'(CAUSE_NOT_QUIET), $sformatf("not quiet: cause %0d", value));
        ignores_quiet = 1'b0;

        // a line stuck low after trim
        dead_line = 1'b1;
        bring_up("dead line", 7.3, 1, words);
        read_register(REG_FAIL_CAUSE, value);
        check(fail && value == 16'(CAUSE_LOCK_TIMEOUT), $sformatf("dead line: cause %0d", value));
        dead_line = 1'b0;

        // PRBS7 on the PRBS31 checker
        bring_up("wrong pattern", 7.3, 1, words);
        check(locked, "PRBS7 checker still set at reset");
        write_register(REG_CHECKER, 16'(CHECKER_PRBS31));
        write_register(REG_CONTROL, RESET_CONTROL | 16'(1 << CONTROL_RESTART));
        wait_words(2);
        check(!locked && !fail, "restart leaves RUN");
        words = 0;
        while (!locked && !fail && words < 20000) begin
            wait_words(1);
            words++;
        end
        read_register(REG_FAIL_CAUSE, value);
        check(fail && value == 16'(CAUSE_PRBS_TIMEOUT), $sformatf("wrong pattern: cause %0d", value));

        $display("bring_up: %0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
