// Receive slice logic: trim, clock recovery, PRBS check and registers on wclk.
// We capture the lane on the falling wclk, pack two lane words into one 64-bit word, and run the sequencer,
// offset trim, phase detector, loop filter, interpolator decode and checkers on the rising wclk.
module snelim_logic (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [31:0] d,
    input  logic [31:0] e,
    output logic [6:0]  dac,
    output logic [1:0]  pid_sign,
    output logic [15:0] pid_unit,
    output logic [1:0]  pie_sign,
    output logic [15:0] pie_unit,
    output logic        quiet,
    output logic [63:0] word,
    output logic        word_strobe,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        locked,
    output logic        fail
);
    `include "snelim_regs.svh"

    // reset release on wclk
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // capture and 2:1
    logic [31:0] lane_data, lane_edge;
    logic [63:0] word_edge;

    snelim_capture capture (
        .wclk, .reset_n, .d, .e, .lane_data, .lane_edge
    );

    snelim_pack pack (
        .wclk, .reset_n, .lane_data, .lane_edge,
        .word_data(word), .word_edge, .word_strobe
    );

    // registers
    logic [15:0] control;
    logic        restart, clear_errors;
    logic [6:0]  dac_set;
    logic [5:0]  pi_set;
    logic [3:0]  prop_gain;
    logic [7:0]  int_gain;
    logic [15:0] trim_words, trim_timeout, lock_timeout, prbs_timeout, lock_window;
    logic [7:0]  settle_words;
    logic [1:0]  checker_select;
    logic [6:0]  sync_errors;
    logic [15:0] track_edges, track_deadband;

    logic [2:0]  state, fail_cause;
    logic        prbs_sync, sync_lost, polarity;
    logic [5:0]  data_code, edge_code;
    logic [6:0]  trim_code, trim_result;
    logic [5:0]  data_code_next, edge_code_next;
    logic signed [11:0] integral;
    logic [31:0] error_count;
    logic        votes_valid;
    logic [6:0]  late, early, transitions, edge_ones;

    snelim_registers registers (
        .wclk, .reset_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .control, .restart, .clear_errors, .dac_set, .pi_set, .prop_gain, .int_gain,
        .trim_words, .settle_words, .trim_timeout, .lock_timeout, .prbs_timeout, .lock_window,
        .checker_select, .sync_errors, .track_edges, .track_deadband,
        .state, .fail_cause, .locked, .fail, .quiet, .prbs_sync, .sync_lost, .polarity,
        .dac, .data_code, .edge_code, .integral, .error_count, .trim_result, .late, .early
    );

    // sequencer
    logic       trim_start, trim_done, trim_range_error, trim_quiet_error;
    logic       loop_clear, loop_enable;
    logic       loop_votes_valid;
    logic [6:0] loop_late, loop_early;

    snelim_sequencer sequencer (
        .wclk, .reset_n, .word_strobe,
        .run(control[CONTROL_RUN]), .restart, .checker_on(checker_select == CHECKER_PRBS7 || checker_select == CHECKER_PRBS31),
        .trim_done, .trim_range_error, .trim_quiet_error,
        .votes_valid, .late, .early, .loop_votes_valid, .loop_late, .loop_early, .prbs_sync,
        .trim_timeout, .lock_timeout, .prbs_timeout, .lock_window,
        .state, .fail_cause, .trim_start, .quiet, .locked, .fail
    );

    assign loop_clear  = state == STATE_RESET;
    assign loop_enable = (state == STATE_LOCK || state == STATE_CHECK || state == STATE_RUN)
                         && !control[CONTROL_LOOP_HOLD];

    // offset trim and tracking
    logic track_enable, step_up, step_down;

    snelim_offset_trim offset_trim (
        .wclk, .reset_n, .start(trim_start), .word_strobe, .word_data(word),
        .trim_words, .settle_words,
        .code(trim_code), .result(trim_result), .polarity, .done(trim_done),
        .range_error(trim_range_error), .quiet_error(trim_quiet_error)
    );

    assign track_enable = state == STATE_RUN && control[CONTROL_TRACK] && !control[CONTROL_DAC_OVERRIDE];

    snelim_offset_track offset_track (
        .wclk, .reset_n, .enable(track_enable), .votes_valid, .transitions, .edge_ones,
        .track_edges, .deadband(track_deadband), .polarity, .step_up, .step_down
    );

    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n)
            dac <= 7'd64;
        else if (control[CONTROL_DAC_OVERRIDE])
            dac <= dac_set;
        else if (state == STATE_TRIM)
            dac <= trim_code;
        else if (step_up && dac != 7'd127)
            dac <= dac + 7'd1;
        else if (step_down && dac != 7'd0)
            dac <= dac - 7'd1;

    // clock recovery
    snelim_phase_detector phase_detector (
        .wclk, .reset_n, .word_strobe, .word_data(word), .word_edge,
        .votes_valid, .late, .early, .transitions, .edge_ones
    );

    // The loop votes on each lane word straight from the capture, a wclk earlier than the 2:1 stage and
    // twice as often, because the 64-bit votes left too much loop delay for the 1 MHz jitter.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [6:0] loop_transitions, loop_edge_ones;
    /* verilator lint_on UNUSEDSIGNAL */

    snelim_phase_detector #(.WIDTH(32)) loop_detector (
        .wclk, .reset_n, .word_strobe(1'b1), .word_data(lane_data), .word_edge(lane_edge),
        .votes_valid(loop_votes_valid), .late(loop_late), .early(loop_early),
        .transitions(loop_transitions), .edge_ones(loop_edge_ones)
    );

    snelim_loop_filter loop_filter (
        .wclk, .reset_n, .clear(loop_clear), .enable(loop_enable),
        .override(control[CONTROL_PI_OVERRIDE]), .override_code(pi_set),
        .votes_valid(loop_votes_valid), .late(loop_late), .early(loop_early), .prop_gain, .int_gain,
        .code(data_code), .code_next(data_code_next), .integral
    );

    // The decoders register the filter's next code rather than its code register, which takes a wclk
    // out of the loop delay.
    assign edge_code = data_code + 6'd16;
    assign edge_code_next = data_code_next + 6'd16;

    snelim_pi_decoder #(.RESET_CODE(6'd0)) data_decoder (
        .wclk, .reset_n, .code(data_code_next), .sign(pid_sign), .unit(pid_unit)
    );

    snelim_pi_decoder #(.RESET_CODE(6'd16)) edge_decoder (
        .wclk, .reset_n, .code(edge_code_next), .sign(pie_sign), .unit(pie_unit)
    );

    // PRBS check
    snelim_prbs_checker prbs_checker (
        .wclk, .reset_n, .word_strobe, .word_data(word), .select(checker_select), .sync_errors,
        .clear_count(clear_errors), .sync(prbs_sync), .sync_lost, .error_count
    );
endmodule
