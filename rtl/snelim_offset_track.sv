// Background offset tracking from the edge samples at transitions.
// With the edge clock on the crossings, the ones among those samples lean towards the sign of the residual
// offset. The first window after RUN starts is kept as the reference, which holds the data-sampler trim, and
// every later window that leans further than the deadband from it steps the DAC one code back.
module snelim_offset_track (
    input  logic        wclk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        votes_valid,
    input  logic [6:0]  transitions,
    input  logic [6:0]  edge_ones,
    input  logic [15:0] track_edges,
    input  logic [15:0] deadband,
    input  logic        polarity,
    output logic        step_up,
    output logic        step_down
);
    // balance is ones minus zeros among the edge samples at transitions
    logic [16:0]        counted;
    logic signed [19:0] balance, reference, difference;
    logic               have_reference, window_end, too_many_ones, too_few_ones;

    assign window_end    = counted >= {1'b0, track_edges} && track_edges != '0;
    assign difference    = balance - reference;
    assign too_many_ones = difference > $signed({4'd0, deadband});
    assign too_few_ones  = difference < -$signed({4'd0, deadband});

    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n) begin
            counted        <= '0;
            balance        <= '0;
            reference      <= '0;
            have_reference <= 1'b0;
            step_up        <= 1'b0;
            step_down      <= 1'b0;
        end else begin
            step_up   <= 1'b0;
            step_down <= 1'b0;
            if (!enable) begin
                counted        <= '0;
                balance        <= '0;
                have_reference <= 1'b0;
            end else if (window_end) begin
                counted <= '0;
                balance <= '0;
                if (!have_reference) begin
                    reference      <= balance;
                    have_reference <= 1'b1;
                end else begin
                    // polarity set: the ones density falls as the code rises
                    step_up   <= too_many_ones ? polarity : too_few_ones && !polarity;
                    step_down <= too_many_ones ? !polarity : too_few_ones && polarity;
                end
            end else if (votes_valid) begin
                counted <= counted + 17'(transitions);
                balance <= balance + 20'({edge_ones, 1'b0}) - 20'(transitions);
            end
        end
endmodule
