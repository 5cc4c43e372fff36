// Interpolator code to two sign lines and a 16-line thermometer, registered
module snelim_pi_decoder #(
    parameter logic [5:0] RESET_CODE = 6'd0
) (
    input  logic        wclk,
    input  logic        reset_n,
    input  logic [5:0]  code,
    output logic [1:0]  sign,
    output logic [15:0] unit
);
    // sign[0] is +I, sign[1] is +Q, unit j on Q when set, filling in even quadrants and emptying in odd ones
    function automatic logic [1:0] sign_lines(input logic [1:0] quadrant);
        return {quadrant == 2'd0 || quadrant == 2'd1, quadrant == 2'd0 || quadrant == 2'd3};
    endfunction

    // position is the low five bits of the code, bit 4 marking an odd quadrant
    function automatic logic [15:0] unit_lines(input logic [4:0] position);
        logic [4:0] filled;
        filled = position[4] ? 5'd16 - {1'b0, position[3:0]} : {1'b0, position[3:0]};
        for (int j = 0; j < 16; j++)
            unit_lines[j] = 5'(j) < filled;
    endfunction

    logic [1:0]  target_sign;
    logic [15:0] target_unit;

    assign target_sign = sign_lines(code[5:4]);
    assign target_unit = unit_lines(code[4:0]);

    // At a quadrant boundary the sign may only flip while its own phase carries no current, which is
    // when the thermometer is all on I (all clear) or all on Q (all set). So we move the unit line first
    // and the sign on the next wclk, or the sign first when the thermometer is already there.
    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n) begin
            sign <= sign_lines(RESET_CODE[5:4]);
            unit <= unit_lines(RESET_CODE[4:0]);
        end else if (target_sign != sign && target_unit != unit) begin
            if (unit == 16'h0000 || unit == 16'hffff)
                sign <= target_sign;
            else
                unit <= target_unit;
        end else begin
            sign <= target_sign;
            unit <= target_unit;
        end
endmodule
