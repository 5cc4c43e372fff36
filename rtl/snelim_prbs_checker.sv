// Self-synchronising PRBS7 and PRBS31 checker on 64-bit words.
// Out of sync, each bit is predicted from the bits received before it, and four clean words that are not
// all zero bring the checker into sync. In sync, the prediction runs on its own history, so every wrong
// bit counts once, and a word with the set number of errors drops the sync again.
module snelim_prbs_checker (
    input  logic        wclk,
    input  logic        reset_n,
    input  logic        word_strobe,
    input  logic [63:0] word_data,
    input  logic [1:0]  select,
    input  logic [6:0]  sync_errors,
    input  logic        clear_count,
    output logic        sync,
    output logic        sync_lost,
    output logic [31:0] error_count
);
    `include "snelim_regs.svh"

    localparam logic [1:0] CLEAN_WORDS = 2'd3;

    // stream[30:0] is the history, stream[31 + i] the reference for word bit i
    logic [30:0] history;
    logic [94:0] stream;
    logic [63:0] predicted, errors;
    logic [6:0]  error_sum;
    logic [32:0] count_sum;
    logic [1:0]  clean_words, last_select;

    // b[n] = b[n-7] ^ b[n-6] for x^7 + x^6 + 1
    // b[n] = b[n-31] ^ b[n-28] for x^31 + x^28 + 1
    always_comb begin
        stream        = {64'd0, history};
        predicted     = '0;
        for (int i = 0; i < 64; i++) begin
            if (select == CHECKER_PRBS31)
                predicted[i] = stream[i] ^ stream[i + 3];
            else
                predicted[i] = stream[i + 24] ^ stream[i + 25];
            stream[31 + i] = sync ? predicted[i] : word_data[i];
        end
        errors    = word_data ^ predicted;
        error_sum = '0;
        for (int i = 0; i < 64; i++)
            error_sum = error_sum + {6'd0, errors[i]};
        count_sum = {1'b0, error_count} + 33'(error_sum);
    end

    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n) begin
            history     <= '0;
            sync        <= 1'b0;
            sync_lost   <= 1'b0;
            clean_words <= '0;
            last_select <= '0;
            error_count <= '0;
        end else begin
            sync_lost   <= 1'b0;
            last_select <= select;
            if (clear_count)
                error_count <= '0;

            if (select == CHECKER_OFF || select == 2'd3 || select != last_select) begin
                sync        <= 1'b0;
                clean_words <= '0;
            end else if (word_strobe) begin
                history <= stream[94:64];
                if (!sync) begin
                    if (error_sum == '0 && word_data != '0) begin
                        clean_words <= clean_words + 2'd1;
                        if (clean_words == CLEAN_WORDS)
                            sync <= 1'b1;
                    end else
                        clean_words <= '0;
                end else begin
                    if (!clear_count)
                        error_count <= count_sum[32] ? 32'hffff_ffff : count_sum[31:0];
                    if (error_sum != '0 && error_sum >= sync_errors) begin
                        sync        <= 1'b0;
                        sync_lost   <= 1'b1;
                        clean_words <= '0;
                    end
                end
            end
        end
endmodule
