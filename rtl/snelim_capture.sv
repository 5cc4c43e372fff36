// Lane capture on the falling wclk
module snelim_capture (
    input  logic        wclk,
    input  logic        reset_n,
    input  logic [31:0] d,
    input  logic [31:0] e,
    output logic [31:0] lane_data,
    output logic [31:0] lane_edge
);
    // The lane loads d and e just after the rising wclk, so we sample half a period later.
    always_ff @(negedge wclk or negedge reset_n)
        if (!reset_n) begin
            lane_data <= '0;
            lane_edge <= '0;
        end else begin
            lane_data <= d;
            lane_edge <= e;
        end
endmodule
