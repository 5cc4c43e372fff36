// Offset trim on the data samples while the line is held quiet.
// Each measurement sets the DAC code, waits the settle words and counts the ones over the trim words. We
// measure both ends of the code range first, which gives the DAC polarity or a range error, then bisect to
// the pair of codes around 50 % and keep the nearer one. Last, the codes three either side of the result must
// read one-sided, the low one on the side of code 0 and the high one on the other, or the line was not quiet.
module snelim_offset_trim (
    input  logic        wclk,
    input  logic        reset_n,
    input  logic        start,
    input  logic        word_strobe,
    input  logic [63:0] word_data,
    input  logic [15:0] trim_words,
    input  logic [7:0]  settle_words,
    output logic [6:0]  code,
    output logic [6:0]  result,
    output logic        polarity,
    output logic        done,
    output logic        range_error,
    output logic        quiet_error
);
    typedef enum logic [2:0] {
        IDLE, LOW_END, HIGH_END, BISECT, BELOW, ABOVE
    } step_t;

    step_t       step;
    logic        measuring;
    logic [15:0] words;
    logic [21:0] ones;
    logic [6:0]  word_ones;
    logic        finished;

    // bracket of the bisection and its counts
    logic [6:0]  low_code, high_code, middle;
    logic [21:0] low_ones, high_ones;
    logic        below_side_ok;

    // thresholds for this measurement length
    logic [21:0] half, eighth, seven_eighths;
    logic        high, low_one_sided, high_one_sided;
    logic [21:0] low_distance, high_distance;

    always_comb begin
        word_ones = '0;
        for (int k = 0; k < 64; k++)
            word_ones = word_ones + {6'd0, word_data[k]};
    end

    assign half           = {1'b0, trim_words, 5'd0};
    assign eighth         = {3'b0, trim_words, 3'd0};
    assign seven_eighths  = {1'b0, trim_words, 5'd0} + {2'b0, trim_words, 4'd0} + {3'b0, trim_words, 3'd0};
    assign high           = ones > half;
    assign low_one_sided  = ones < eighth;
    assign high_one_sided = ones > seven_eighths;
    assign finished       = measuring && word_strobe && words == trim_words;

    // new bracket after the measurement at the middle code
    logic [6:0]  next_low, next_high;
    logic [21:0] next_low_ones, next_high_ones;

    always_comb begin
        next_low       = low_code;
        next_high      = high_code;
        next_low_ones  = low_ones;
        next_high_ones = high_ones;
        if (high == polarity) begin
            next_low      = code;
            next_low_ones = ones;
        end else begin
            next_high      = code;
            next_high_ones = ones;
        end
        middle        = 7'(({1'b0, next_low} + {1'b0, next_high}) >> 1);
        low_distance  = next_low_ones > half ? next_low_ones - half : half - next_low_ones;
        high_distance = next_high_ones > half ? next_high_ones - half : half - next_high_ones;
    end

    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n) begin
            step          <= IDLE;
            measuring     <= 1'b0;
            words         <= '0;
            ones          <= '0;
            code          <= 7'd64;
            result        <= 7'd64;
            polarity      <= 1'b0;
            done          <= 1'b0;
            range_error   <= 1'b0;
            quiet_error   <= 1'b0;
            low_code      <= '0;
            high_code     <= '0;
            low_ones      <= '0;
            high_ones     <= '0;
            below_side_ok <= 1'b0;
        end else begin
            done <= 1'b0;

            // one measurement: settle words, then trim words of counting
            if (word_strobe && step != IDLE) begin
                if (!measuring) begin
                    if (words >= {8'd0, settle_words}) begin
                        measuring <= 1'b1;
                        words     <= 16'd1;
                        ones      <= 22'(word_ones);
                    end else
                        words <= words + 16'd1;
                end else if (!finished) begin
                    words <= words + 16'd1;
                    ones  <= ones + 22'(word_ones);
                end
            end

            if (start) begin
                step        <= LOW_END;
                measuring   <= 1'b0;
                words       <= '0;
                code        <= 7'd0;
                range_error <= 1'b0;
                quiet_error <= 1'b0;
            end else if (finished) begin
                measuring <= 1'b0;
                words     <= '0;
                case (step)
                    LOW_END: begin
                        polarity <= high;
                        low_ones <= ones;
                        step     <= HIGH_END;
                        code     <= 7'd127;
                    end

                    HIGH_END:
                        if (high == polarity) begin
                            range_error <= 1'b1;
                            done        <= 1'b1;
                            step        <= IDLE;
                        end else begin
                            low_code  <= 7'd0;
                            high_code <= 7'd127;
                            high_ones <= ones;
                            step      <= BISECT;
                            code      <= 7'd63;
                        end

                    BISECT: begin
                        low_code  <= next_low;
                        high_code <= next_high;
                        low_ones  <= next_low_ones;
                        high_ones <= next_high_ones;
                        if (next_high - next_low == 7'd1) begin
                            result <= high_distance < low_distance ? next_high : next_low;
                            code   <= high_distance < low_distance
                                      ? (next_high < 7'd3 ? 7'd0 : next_high - 7'd3)
                                      : (next_low < 7'd3 ? 7'd0 : next_low - 7'd3);
                            step   <= BELOW;
                        end else
                            code <= middle;
                    end

                    BELOW: begin
                        below_side_ok <= polarity ? high_one_sided : low_one_sided;
                        code          <= result > 7'd124 ? 7'd127 : result + 7'd3;
                        step          <= ABOVE;
                    end

                    ABOVE: begin
                        quiet_error <= !(below_side_ok && (polarity ? low_one_sided : high_one_sided));
                        code        <= result;
                        done        <= 1'b1;
                        step        <= IDLE;
                    end

                    default:
                        step <= IDLE;
                endcase
            end
        end
endmodule
