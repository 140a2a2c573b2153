`default_nettype none

module trim_ctrl (
    input  wire       CLK,
    input  wire       RESET_N,
    input  wire       EN,
    input  wire       CMP_TAIL,
    // read only once the offset search is built
    /* verilator lint_off UNUSEDSIGNAL */
    input  wire       CMP_OFS,
    /* verilator lint_on UNUSEDSIGNAL */
    input  wire       GAIN_REQ,
    output reg  [5:0] TAIL,
    output wire       STROBE,
    output wire [4:0] OFS,
    output wire       OFS_HALF,
    output wire       GAIN,
    output reg        TAIL_FAIL,
    output reg        TAIL_DONE
);

    // the first trial code (32) is set at the third rising edge after the release, once the
    // release synchronizer has passed it, and its STROBE rises START_PERIODS periods after the
    // release, so the block's bias settles from EN with the first trial code already in place;
    // each later trial code is held SETTLE_PERIODS whole periods before its STROBE, because a
    // code step disturbs S and the replica for several periods
    localparam [6:0] START_PERIODS = 7'd36;
    localparam [6:0] SETTLE_PERIODS = 7'd3;
    localparam [6:0] FIRST_HOLD = START_PERIODS - 7'd3;

    reg [1:0] ready_sync;
    reg [6:0] hold;
    reg       started;
    reg       searching;
    reg [5:0] trial_bit;
    reg       strobe_gate;

    // EN low stops the search at once like a reset, so no decision is made with the block
    // off; TAIL and the flags are cleared by RESET_N only and keep the last search's values
    // until the next search starts
    wire run_n = RESET_N & EN;
    wire ready = ready_sync[1];
    wire start = ready & ~started;
    wire decide = searching & strobe_gate;
    wire [6:0] target = trial_bit[5] ? FIRST_HOLD : SETTLE_PERIODS;

    // STROBE is high in the low half of CLK. The decision is sampled at the rising edge where
    // STROBE falls; it holds past that edge because STROBE lags CLK through this gate and the
    // comparator takes its own delay to reset. strobe_gate changes just after a rising edge,
    // when ~CLK is already low; at synthesis this gate goes to a clock-gating cell
    // (sg13g2_lgcp_1 on the inverted CLK) so that the order holds and STROBE cannot glitch.
    assign STROBE = strobe_gate & ~CLK;

    // release synchronizer
    always @(posedge CLK or negedge run_n)
        if (!run_n)
            ready_sync <= 2'b00;
        else
            ready_sync <= {ready_sync[0], 1'b1};

    // search sequence
    always @(posedge CLK or negedge run_n)
        if (!run_n) begin
            hold <= 7'd0;
            started <= 1'b0;
            searching <= 1'b0;
            trial_bit <= 6'd0;
            strobe_gate <= 1'b0;
        end else if (start) begin
            started <= 1'b1;
            searching <= 1'b1;
            trial_bit <= 6'b100000;
            hold <= 7'd0;
        end else if (decide) begin
            strobe_gate <= 1'b0;
            hold <= 7'd0;
            trial_bit <= trial_bit >> 1;
            if (trial_bit[0])
                searching <= 1'b0;
        end else if (searching) begin
            hold <= hold + 7'd1;
            if (hold + 7'd1 == target)
                strobe_gate <= 1'b1;
        end

    // tail code and flags
    always @(posedge CLK or negedge RESET_N)
        if (!RESET_N) begin
            TAIL <= 6'd0;
            TAIL_DONE <= 1'b0;
            TAIL_FAIL <= 1'b0;
        end else if (start) begin
            TAIL <= 6'b100000;
            TAIL_DONE <= 1'b0;
            TAIL_FAIL <= 1'b0;
        end else if (decide) begin
            // anything but a clean 1 (X in simulation) clears the bit under trial
            if (CMP_TAIL == 1'b1) begin
                TAIL <= TAIL | (trial_bit >> 1);
                if (trial_bit[0])
                    TAIL_FAIL <= &TAIL;
            end else begin
                TAIL <= (TAIL & ~trial_bit) | (trial_bit >> 1);
                if (trial_bit[0])
                    TAIL_FAIL <= ~|TAIL[5:1];
            end
            if (trial_bit[0])
                TAIL_DONE <= 1'b1;
        end

    // offset search goes here; until it is built OFS rests at mid code and the half-LSB current is off
    assign OFS = 5'd16;
    assign OFS_HALF = 1'b0;
    assign GAIN = GAIN_REQ;

endmodule

`default_nettype wire
