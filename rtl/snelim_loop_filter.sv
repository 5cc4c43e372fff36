// Second-order loop filter for the bang-bang detector.
// Each lane word the majority of the votes gives a direction, which adds the proportional step
// (PROP_GAIN thirty-seconds of a code) and feeds the integral register. The phase accumulator holds the
// code with 10 fractional bits, and the interpolator code follows its rounded value by at most one step a lane word.
// The decoders take code_next, so the interpolator lines change on the same wclk edge as the code register.
module snelim_loop_filter (
    input  logic               wclk,
    input  logic               reset_n,
    input  logic               clear,
    input  logic               enable,
    input  logic               override,
    input  logic [5:0]         override_code,
    input  logic               votes_valid,
    input  logic [6:0]         late,
    input  logic [6:0]         early,
    input  logic [3:0]         prop_gain,
    input  logic [7:0]         int_gain,
    output logic [5:0]         code,
    output logic [5:0]         code_next,
    output logic signed [11:0] integral
);
    localparam int FRACTION = 10;
    // 5/16 code a lane word (305 ppm): with the 5/32 proportional step a boundary step is never followed by
    // another the same way on the next wclk, and a dead line cannot wind the loop far off frequency.
    localparam logic signed [13:0] INTEGRAL_LIMIT = 14'sd320;
    localparam logic signed [13:0] STEP_LIMIT     = 14'sd1024;

    // phase in codes, 6.10 bits, wrapping once a period
    logic [15:0] phase;

    // direction: +1 when the edge clock is early, -1 when late
    logic signed [13:0] integral_wide, direction_step, integral_sum, integral_next, proportional, step_sum, step;
    logic [15:0] phase_next;
    logic [5:0]  target, difference;
    logic        code_move;

    assign integral_wide = {{2{integral[11]}}, integral};

    always_comb begin
        if (early > late)
            direction_step = 14'sd1;
        else if (late > early)
            direction_step = -14'sd1;
        else
            direction_step = 14'sd0;

        integral_sum = integral_wide + direction_step * $signed({6'd0, int_gain});
        if (integral_sum > INTEGRAL_LIMIT)
            integral_next = INTEGRAL_LIMIT;
        else if (integral_sum < -INTEGRAL_LIMIT)
            integral_next = -INTEGRAL_LIMIT;
        else
            integral_next = integral_sum;

        proportional = direction_step * $signed({5'd0, prop_gain, 5'd0});
        step_sum     = proportional + integral_next;
        if (step_sum > STEP_LIMIT)
            step = STEP_LIMIT;
        else if (step_sum < -STEP_LIMIT)
            step = -STEP_LIMIT;
        else
            step = step_sum;

        phase_next = phase + 16'(step);
        if (override)
            target = override_code;
        else
            target = 6'((phase_next + 16'(1 << (FRACTION - 1))) >> FRACTION);
        difference = target - code;
    end

    // one code a lane word at most, the shorter way round
    assign code_move = !clear && votes_valid && (enable || override) && difference != 6'd0;
    assign code_next = !code_move ? code : difference[5] ? code - 6'd1 : code + 6'd1;

    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n) begin
            phase    <= '0;
            integral <= '0;
            code     <= '0;
        end else if (clear) begin
            phase    <= {code, 10'd0};
            integral <= '0;
        end else if (votes_valid && (enable || override)) begin
            if (override)
                phase <= {override_code, 10'd0};
            else begin
                phase    <= phase_next;
                integral <= 12'(integral_next);
            end
            code <= code_next;
        end
endmodule
