// 2:1 stage, two lane words to one 64-bit word with bit 0 first in time
module snelim_pack (
    input  logic        wclk,
    input  logic        reset_n,
    input  logic [31:0] lane_data,
    input  logic [31:0] lane_edge,
    output logic [63:0] word_data,
    output logic [63:0] word_edge,
    output logic        word_strobe
);
    logic        second;
    logic [31:0] first_data, first_edge;

    // Either start phase pairs consecutive lane words, so it only rotates the stream by 32 bits.
    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n) begin
            second      <= 1'b0;
            first_data  <= '0;
            first_edge  <= '0;
            word_data   <= '0;
            word_edge   <= '0;
            word_strobe <= 1'b0;
        end else begin
            second      <= !second;
            word_strobe <= second;
            if (second) begin
                word_data <= {lane_data, first_data};
                word_edge <= {lane_edge, first_edge};
            end else begin
                first_data <= lane_data;
                first_edge <= lane_edge;
            end
        end
endmodule
