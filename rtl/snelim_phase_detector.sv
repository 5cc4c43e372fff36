// Alexander phase detector over the edges of a word
module snelim_phase_detector #(
    parameter int WIDTH = 64
) (
    input  logic             wclk,
    input  logic             reset_n,
    input  logic             word_strobe,
    input  logic [WIDTH-1:0] word_data,
    input  logic [WIDTH-1:0] word_edge,
    output logic             votes_valid,
    output logic [6:0]       late,
    output logic [6:0]       early,
    output logic [6:0]       transitions,
    output logic [6:0]       edge_ones
);
    // e[k] lies between d[k-1] and d[k], and edge 0 looks back to the last bit of the previous word
    logic           last_bit;
    logic [WIDTH:0] data_history;
    logic [6:0]     late_sum, early_sum, transition_sum, ones_sum;

    assign data_history = {word_data, last_bit};

    always_comb begin
        late_sum       = '0;
        early_sum      = '0;
        transition_sum = '0;
        ones_sum       = '0;
        for (int k = 0; k < WIDTH; k++) begin
            if (data_history[k] != data_history[k + 1]) begin
                transition_sum = transition_sum + 7'd1;
                if (word_edge[k] == data_history[k + 1])
                    late_sum = late_sum + 7'd1;
                else
                    early_sum = early_sum + 7'd1;
                if (word_edge[k])
                    ones_sum = ones_sum + 7'd1;
            end
        end
    end

    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n) begin
            last_bit    <= 1'b0;
            votes_valid <= 1'b0;
            late        <= '0;
            early       <= '0;
            transitions <= '0;
            edge_ones   <= '0;
        end else begin
            votes_valid <= word_strobe;
            if (word_strobe) begin
                last_bit    <= word_data[WIDTH-1];
                late        <= late_sum;
                early       <= early_sum;
                transitions <= transition_sum;
                edge_ones   <= ones_sum;
            end
        end
endmodule
