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

    // the first trial code is set on the 16th rising edge after the release; the two
    // synchronizer stages and the start edge itself take three of those periods
    localparam [4:0] START_PERIODS = 5'd16;
    localparam [4:0] WAIT_COUNT = START_PERIODS - 5'd3;

    reg [1:0] ready_sync;
    reg [4:0] wait_count;
    reg       started;
    reg       searching;
    reg [5:0] trial_bit;
    reg       strobe_gate;

    // EN low stops the search at once like a reset, so no decision is made with the block
    // off; TAIL and the flags are cleared by RESET_N only and keep the last search's values
    wire run_n = RESET_N & EN;
    wire ready = ready_sync[1];
    wire start = ready & ~started & (wait_count == WAIT_COUNT);

    // STROBE is high in the low half of CLK. A trial code set at a rising edge settles for
    // half a period until STROBE rises, and the decision is sampled at the next rising edge,
    // where STROBE falls; it holds past that edge because STROBE lags CLK through this gate
    // and the comparator takes its own delay to reset. strobe_gate changes just after a rising
    // edge, when ~CLK is already low; at synthesis this gate goes to a clock-gating cell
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
            wait_count <= 5'd0;
            started <= 1'b0;
            searching <= 1'b0;
            trial_bit <= 6'd0;
            strobe_gate <= 1'b0;
        end else if (start) begin
            started <= 1'b1;
            searching <= 1'b1;
            trial_bit <= 6'b100000;
            strobe_gate <= 1'b1;
        end else if (ready & ~started) begin
            wait_count <= wait_count + 5'd1;
        end else if (searching) begin
            trial_bit <= trial_bit >> 1;
            if (trial_bit[0]) begin
                searching <= 1'b0;
                strobe_gate <= 1'b0;
            end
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
        end else if (searching) begin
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
