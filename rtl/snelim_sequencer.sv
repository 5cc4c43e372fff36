// Bring-up sequencer: RESET, TRIM, LOCK, CHECK, RUN, FAIL.
// TRIM, LOCK and CHECK each run under a time-out in words. LOCK ends after two windows in a row
// whose early and late loop steps balance, CHECK when the PRBS checker synchronises, and FAIL holds its cause
// until a restart.
module snelim_sequencer (
    input  logic        wclk,
    input  logic        reset_n,
    input  logic        word_strobe,
    input  logic        run,
    input  logic        restart,
    input  logic        checker_on,
    input  logic        trim_done,
    input  logic        trim_range_error,
    input  logic        trim_quiet_error,
    input  logic        votes_valid,
    input  logic [6:0]  late,
    input  logic [6:0]  early,
    input  logic        loop_votes_valid,
    input  logic [6:0]  loop_late,
    input  logic [6:0]  loop_early,
    input  logic        prbs_sync,
    input  logic [15:0] trim_timeout,
    input  logic [15:0] lock_timeout,
    input  logic [15:0] prbs_timeout,
    input  logic [15:0] lock_window,
    output logic [2:0]  state,
    output logic [2:0]  fail_cause,
    output logic        trim_start,
    output logic        quiet,
    output logic        locked,
    output logic        fail
);
    `include "snelim_regs.svh"

    localparam logic [15:0] RESET_WORDS = 16'd16;

    logic [2:0]  next_state, next_cause;
    logic [15:0] words;
    logic        timed_out;

    // lock detector
    // We balance the loop's own steps, one a lane word, and not the 64-bit votes. A settled loop dithers
    // between the two codes around the crossings and nulls its steps, but on a clean line one of the two
    // codes votes almost one way, so the votes of a settled loop can stay a quarter apart.
    logic [15:0] window_words;
    logic [22:0] vote_total;
    logic [16:0] early_steps, late_steps, step_balance;
    logic [17:0] step_total;
    logic [1:0]  good_windows;
    logic        window_end, window_good;

    assign window_end   = window_words >= lock_window;
    assign step_total   = 18'(early_steps) + 18'(late_steps);
    assign step_balance = early_steps > late_steps ? early_steps - late_steps : late_steps - early_steps;
    // A window is good with at least 8 votes a word and a step imbalance under a quarter of the steps.
    assign window_good  = vote_total >= {4'd0, lock_window, 3'd0} && step_total != '0
                          && {step_balance, 2'b00} <= {1'b0, step_total};

    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n) begin
            window_words <= '0;
            vote_total   <= '0;
            early_steps  <= '0;
            late_steps   <= '0;
            good_windows <= '0;
        end else if (state != STATE_LOCK) begin
            window_words <= '0;
            vote_total   <= '0;
            early_steps  <= '0;
            late_steps   <= '0;
            good_windows <= '0;
        end else if (window_end) begin
            window_words <= '0;
            vote_total   <= '0;
            early_steps  <= '0;
            late_steps   <= '0;
            if (window_good)
                good_windows <= good_windows == 2'd2 ? 2'd2 : good_windows + 2'd1;
            else
                good_windows <= '0;
        end else begin
            if (votes_valid) begin
                window_words <= window_words + 16'd1;
                vote_total   <= vote_total + 23'(late) + 23'(early);
            end
            if (loop_votes_valid && loop_early > loop_late)
                early_steps <= early_steps + 17'd1;
            if (loop_votes_valid && loop_late > loop_early)
                late_steps <= late_steps + 17'd1;
        end

    // phase time-out
    always_comb
        case (state)
            STATE_RESET: timed_out = words >= RESET_WORDS;
            STATE_TRIM:  timed_out = words >= trim_timeout;
            STATE_LOCK:  timed_out = words >= lock_timeout;
            STATE_CHECK: timed_out = words >= prbs_timeout;
            default:     timed_out = 1'b0;
        endcase

    // transitions
    always_comb begin
        next_state = state;
        next_cause = fail_cause;
        if (restart) begin
            next_state = STATE_RESET;
            next_cause = CAUSE_NONE;
        end else
            case (state)
                STATE_RESET:
                    if (run && timed_out)
                        next_state = STATE_TRIM;
                STATE_TRIM:
                    if (trim_done && trim_range_error) begin
                        next_state = STATE_FAIL;
                        next_cause = CAUSE_TRIM_RANGE;
                    end else if (trim_done && trim_quiet_error) begin
                        next_state = STATE_FAIL;
                        next_cause = CAUSE_NOT_QUIET;
                    end else if (trim_done)
                        next_state = STATE_LOCK;
                    else if (timed_out) begin
                        next_state = STATE_FAIL;
                        next_cause = CAUSE_TRIM_TIMEOUT;
                    end
                STATE_LOCK:
                    if (good_windows == 2'd2)
                        next_state = checker_on ? STATE_CHECK : STATE_RUN;
                    else if (timed_out) begin
                        next_state = STATE_FAIL;
                        next_cause = CAUSE_LOCK_TIMEOUT;
                    end
                STATE_CHECK:
                    if (!checker_on || prbs_sync)
                        next_state = STATE_RUN;
                    else if (timed_out) begin
                        next_state = STATE_FAIL;
                        next_cause = CAUSE_PRBS_TIMEOUT;
                    end
                STATE_RUN, STATE_FAIL: ;
                default:
                    next_state = STATE_RESET;
            endcase
    end

    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n) begin
            state      <= STATE_RESET;
            fail_cause <= CAUSE_NONE;
            words      <= '0;
            trim_start <= 1'b0;
            quiet      <= 1'b0;
            locked     <= 1'b0;
            fail       <= 1'b0;
        end else begin
            state      <= next_state;
            fail_cause <= next_cause;
            if (next_state != state)
                words <= '0;
            else if (word_strobe && words != 16'hffff)
                words <= words + 16'd1;
            trim_start <= state == STATE_RESET && next_state == STATE_TRIM;
            quiet      <= next_state == STATE_TRIM;
            locked     <= next_state == STATE_RUN;
            fail       <= next_state == STATE_FAIL;
        end
endmodule
