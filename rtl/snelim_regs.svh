// Register map of snelim_logic: 6-bit word addresses, 16-bit data
// Included inside each module that needs it, so there is no include guard and unused names are expected.
/* verilator lint_off UNUSEDPARAM */

// addresses
localparam logic [5:0] REG_STATUS         = 6'h00;
localparam logic [5:0] REG_FAIL_CAUSE     = 6'h01;
localparam logic [5:0] REG_CONTROL        = 6'h02;
localparam logic [5:0] REG_DAC_SET        = 6'h03;
localparam logic [5:0] REG_PI_SET         = 6'h04;
localparam logic [5:0] REG_DAC_CODE       = 6'h05;
localparam logic [5:0] REG_PI_CODE        = 6'h06;
localparam logic [5:0] REG_PROP_GAIN      = 6'h07;
localparam logic [5:0] REG_INT_GAIN       = 6'h08;
localparam logic [5:0] REG_INTEGRAL       = 6'h09;
localparam logic [5:0] REG_TRIM_WORDS     = 6'h0a;
localparam logic [5:0] REG_SETTLE_WORDS   = 6'h0b;
localparam logic [5:0] REG_TRIM_TIMEOUT   = 6'h0c;
localparam logic [5:0] REG_LOCK_TIMEOUT   = 6'h0d;
localparam logic [5:0] REG_PRBS_TIMEOUT   = 6'h0e;
localparam logic [5:0] REG_LOCK_WINDOW    = 6'h0f;
localparam logic [5:0] REG_CHECKER        = 6'h10;
localparam logic [5:0] REG_SYNC_ERRORS    = 6'h11;
localparam logic [5:0] REG_ERROR_COUNT_LO = 6'h12;
localparam logic [5:0] REG_ERROR_COUNT_HI = 6'h13;
localparam logic [5:0] REG_TRACK_EDGES    = 6'h14;
localparam logic [5:0] REG_TRACK_DEADBAND = 6'h15;
localparam logic [5:0] REG_TRIM_CODE      = 6'h16;
localparam logic [5:0] REG_VOTES          = 6'h17;

// sequencer states, STATUS[2:0]
localparam logic [2:0] STATE_RESET = 3'd0;
localparam logic [2:0] STATE_TRIM  = 3'd1;
localparam logic [2:0] STATE_LOCK  = 3'd2;
localparam logic [2:0] STATE_CHECK = 3'd3;
localparam logic [2:0] STATE_RUN   = 3'd4;
localparam logic [2:0] STATE_FAIL  = 3'd5;

// FAIL_CAUSE[2:0]
localparam logic [2:0] CAUSE_NONE         = 3'd0;
localparam logic [2:0] CAUSE_TRIM_RANGE   = 3'd1;
localparam logic [2:0] CAUSE_NOT_QUIET    = 3'd2;
localparam logic [2:0] CAUSE_TRIM_TIMEOUT = 3'd3;
localparam logic [2:0] CAUSE_LOCK_TIMEOUT = 3'd4;
localparam logic [2:0] CAUSE_PRBS_TIMEOUT = 3'd5;

// CHECKER[1:0]
localparam logic [1:0] CHECKER_OFF    = 2'd0;
localparam logic [1:0] CHECKER_PRBS7  = 2'd1;
localparam logic [1:0] CHECKER_PRBS31 = 2'd2;

// CONTROL bits
localparam int CONTROL_RUN          = 0;
localparam int CONTROL_RESTART      = 1;
localparam int CONTROL_TRACK        = 2;
localparam int CONTROL_DAC_OVERRIDE = 3;
localparam int CONTROL_PI_OVERRIDE  = 4;
localparam int CONTROL_LOOP_HOLD    = 5;

// reset values
localparam logic [15:0] RESET_CONTROL        = 16'h0005;
localparam logic [15:0] RESET_DAC_SET        = 16'd64;
localparam logic [15:0] RESET_PI_SET         = 16'd0;
localparam logic [15:0] RESET_PROP_GAIN      = 16'd5;
localparam logic [15:0] RESET_INT_GAIN       = 16'd2;
localparam logic [15:0] RESET_TRIM_WORDS     = 16'd64;
localparam logic [15:0] RESET_SETTLE_WORDS   = 16'd8;
localparam logic [15:0] RESET_TRIM_TIMEOUT   = 16'd2048;
localparam logic [15:0] RESET_LOCK_TIMEOUT   = 16'd8192;
localparam logic [15:0] RESET_PRBS_TIMEOUT   = 16'd1024;
localparam logic [15:0] RESET_LOCK_WINDOW    = 16'd128;
localparam logic [15:0] RESET_CHECKER        = 16'd1;
localparam logic [15:0] RESET_SYNC_ERRORS    = 16'd8;
localparam logic [15:0] RESET_TRACK_EDGES    = 16'd4096;
localparam logic [15:0] RESET_TRACK_DEADBAND = 16'd256;

/* verilator lint_on UNUSEDPARAM */
