// Register block on a synchronous bus: write on the rising wclk with reg_we, read data one wclk after the address
module snelim_registers (
    input  logic               wclk,
    input  logic               reset_n,
    input  logic [5:0]         reg_addr,
    input  logic [15:0]        reg_wdata,
    input  logic               reg_we,
    output logic [15:0]        reg_rdata,

    output logic [15:0]        control,
    output logic               restart,
    output logic               clear_errors,
    output logic [6:0]         dac_set,
    output logic [5:0]         pi_set,
    output logic [3:0]         prop_gain,
    output logic [7:0]         int_gain,
    output logic [15:0]        trim_words,
    output logic [7:0]         settle_words,
    output logic [15:0]        trim_timeout,
    output logic [15:0]        lock_timeout,
    output logic [15:0]        prbs_timeout,
    output logic [15:0]        lock_window,
    output logic [1:0]         checker_select,
    output logic [6:0]         sync_errors,
    output logic [15:0]        track_edges,
    output logic [15:0]        track_deadband,

    input  logic [2:0]         state,
    input  logic [2:0]         fail_cause,
    input  logic               locked,
    input  logic               fail,
    input  logic               quiet,
    input  logic               prbs_sync,
    input  logic               sync_lost,
    input  logic               polarity,
    input  logic [6:0]         dac,
    input  logic [5:0]         data_code,
    input  logic [5:0]         edge_code,
    input  logic signed [11:0] integral,
    input  logic [31:0]        error_count,
    input  logic [6:0]         trim_result,
    input  logic [6:0]         late,
    input  logic [6:0]         early
);
    `include "snelim_regs.svh"

    logic        sync_lost_seen;
    logic [15:0] read_value, integral_read, errors_low, errors_high;

    assign integral_read = {{4{integral[11]}}, integral};
    assign errors_low    = error_count[15:0];

    // Reading the low half holds the high half, so that the two halves belong to one count.
    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n)
            errors_high <= '0;
        else if (reg_addr == REG_ERROR_COUNT_LO)
            errors_high <= error_count[31:16];

    // writes
    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n) begin
            control        <= RESET_CONTROL;
            restart        <= 1'b0;
            clear_errors   <= 1'b0;
            dac_set        <= RESET_DAC_SET[6:0];
            pi_set         <= RESET_PI_SET[5:0];
            prop_gain      <= RESET_PROP_GAIN[3:0];
            int_gain       <= RESET_INT_GAIN[7:0];
            trim_words     <= RESET_TRIM_WORDS;
            settle_words   <= RESET_SETTLE_WORDS[7:0];
            trim_timeout   <= RESET_TRIM_TIMEOUT;
            lock_timeout   <= RESET_LOCK_TIMEOUT;
            prbs_timeout   <= RESET_PRBS_TIMEOUT;
            lock_window    <= RESET_LOCK_WINDOW;
            checker_select        <= RESET_CHECKER[1:0];
            sync_errors    <= RESET_SYNC_ERRORS[6:0];
            track_edges    <= RESET_TRACK_EDGES;
            track_deadband <= RESET_TRACK_DEADBAND;
            sync_lost_seen <= 1'b0;
        end else begin
            restart      <= reg_we && reg_addr == REG_CONTROL && reg_wdata[CONTROL_RESTART];
            clear_errors <= reg_we && reg_addr == REG_ERROR_COUNT_LO;
            if (reg_we && reg_addr == REG_ERROR_COUNT_LO)
                sync_lost_seen <= 1'b0;
            else if (sync_lost)
                sync_lost_seen <= 1'b1;

            if (reg_we)
                case (reg_addr)
                    REG_CONTROL:        control        <= {10'd0, reg_wdata[5:2], 1'b0, reg_wdata[0]};
                    REG_DAC_SET:        dac_set        <= reg_wdata[6:0];
                    REG_PI_SET:         pi_set         <= reg_wdata[5:0];
                    REG_PROP_GAIN:      prop_gain      <= reg_wdata[3:0];
                    REG_INT_GAIN:       int_gain       <= reg_wdata[7:0];
                    REG_TRIM_WORDS:     trim_words     <= reg_wdata;
                    REG_SETTLE_WORDS:   settle_words   <= reg_wdata[7:0];
                    REG_TRIM_TIMEOUT:   trim_timeout   <= reg_wdata;
                    REG_LOCK_TIMEOUT:   lock_timeout   <= reg_wdata;
                    REG_PRBS_TIMEOUT:   prbs_timeout   <= reg_wdata;
                    REG_LOCK_WINDOW:    lock_window    <= reg_wdata;
                    REG_CHECKER:        checker_select        <= reg_wdata[1:0];
                    REG_SYNC_ERRORS:    sync_errors    <= reg_wdata[6:0];
                    REG_TRACK_EDGES:    track_edges    <= reg_wdata;
                    REG_TRACK_DEADBAND: track_deadband <= reg_wdata;
                    default: ;
                endcase
        end

    // reads
    always_comb
        case (reg_addr)
            REG_STATUS:         read_value = {7'd0, sync_lost_seen, polarity, prbs_sync, quiet, fail, locked, state};
            REG_FAIL_CAUSE:     read_value = {13'd0, fail_cause};
            REG_CONTROL:        read_value = control;
            REG_DAC_SET:        read_value = {9'd0, dac_set};
            REG_PI_SET:         read_value = {10'd0, pi_set};
            REG_DAC_CODE:       read_value = {9'd0, dac};
            REG_PI_CODE:        read_value = {2'd0, edge_code, 2'd0, data_code};
            REG_PROP_GAIN:      read_value = {12'd0, prop_gain};
            REG_INT_GAIN:       read_value = {8'd0, int_gain};
            REG_INTEGRAL:       read_value = integral_read;
            REG_TRIM_WORDS:     read_value = trim_words;
            REG_SETTLE_WORDS:   read_value = {8'd0, settle_words};
            REG_TRIM_TIMEOUT:   read_value = trim_timeout;
            REG_LOCK_TIMEOUT:   read_value = lock_timeout;
            REG_PRBS_TIMEOUT:   read_value = prbs_timeout;
            REG_LOCK_WINDOW:    read_value = lock_window;
            REG_CHECKER:        read_value = {14'd0, checker_select};
            REG_SYNC_ERRORS:    read_value = {9'd0, sync_errors};
            REG_ERROR_COUNT_LO: read_value = errors_low;
            REG_ERROR_COUNT_HI: read_value = errors_high;
            REG_TRACK_EDGES:    read_value = track_edges;
            REG_TRACK_DEADBAND: read_value = track_deadband;
            REG_TRIM_CODE:      read_value = {9'd0, trim_result};
            REG_VOTES:          read_value = {1'b0, early, 1'b0, late};
            default:            read_value = '0;
        endcase

    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n)
            reg_rdata <= '0;
        else
            reg_rdata <= read_value;
endmodule
