`timescale 1ns / 1ps
`default_nettype none

module tb_trim_ctrl;

    localparam real PERIOD = 20.0;
    localparam real HALF = PERIOD / 2.0;
    localparam real DECIDE_DELAY = 2.0;
    localparam real RESET_DELAY = 0.5;
    localparam integer START_PERIODS = 36;
    localparam integer SETTLE_PERIODS = 3;
    localparam integer PRESET_EDGE = 3;
    localparam integer DECISIONS = 6;
    localparam integer HOLD_PERIODS = 12;

    localparam integer PLANT_THRESHOLD = 0;
    localparam integer PLANT_ONE = 1;
    localparam integer PLANT_ZERO = 2;
    localparam integer PLANT_UNKNOWN = 3;

    reg CLK = 1'b0;
    reg RESET_N = 1'b0;
    reg EN = 1'b0;
    reg CMP_OFS = 1'b0;
    reg GAIN_REQ = 1'b0;
    wire CMP_TAIL;
    wire [5:0] TAIL;
    wire STROBE;
    wire [4:0] OFS;
    wire OFS_HALF;
    wire GAIN;
    wire TAIL_FAIL;
    wire TAIL_DONE;

    trim_ctrl dut (
        .CLK(CLK), .RESET_N(RESET_N), .EN(EN), .CMP_TAIL(CMP_TAIL), .CMP_OFS(CMP_OFS),
        .GAIN_REQ(GAIN_REQ), .TAIL(TAIL), .STROBE(STROBE), .OFS(OFS), .OFS_HALF(OFS_HALF),
        .GAIN(GAIN), .TAIL_FAIL(TAIL_FAIL), .TAIL_DONE(TAIL_DONE)
    );

    always #(HALF) CLK = ~CLK;

    // comparator plant
    integer plant_mode = PLANT_THRESHOLD;
    integer threshold = 0;
    integer mismatch = 0;
    reg comparator = 1'bx;

    assign CMP_TAIL = comparator;

    function decide(input [5:0] code);
        case (plant_mode)
            PLANT_ONE: decide = 1'b1;
            PLANT_ZERO: decide = 1'b0;
            PLANT_UNKNOWN: decide = 1'bx;
            default: decide = code <= threshold + mismatch;
        endcase
    endfunction

    // decided on the code at the rising edge, valid after DECIDE_DELAY, X while reset
    always @(posedge STROBE) comparator <= #(DECIDE_DELAY) decide(TAIL);
    always @(negedge STROBE) comparator <= #(RESET_DELAY) 1'bx;

    // monitors
    integer strobe_rises = 0;
    integer runt_pulses = 0;
    integer timing_errors = 0;
    integer settle_errors = 0;
    integer sample_errors = 0;
    integer port_errors = 0;
    realtime strobe_rise_time = -1000.0;
    realtime strobe_fall_time = -1000.0;
    realtime tail_change_time = -1000.0;
    realtime first_strobe_time = 0.0;
    reg decision_pending = 1'b0;

    always @(posedge STROBE) begin
        decision_pending = 1'b1;
        if (strobe_rises == 0)
            first_strobe_time = $realtime;
        strobe_rises = strobe_rises + 1;
        if ($realtime - strobe_fall_time < HALF || EN !== 1'b1 || RESET_N !== 1'b1)
            timing_errors = timing_errors + 1;
        if ($realtime - tail_change_time < SETTLE_PERIODS * PERIOD + HALF)
            settle_errors = settle_errors + 1;
        strobe_rise_time = $realtime;
    end

    // a pulse cut short is allowed only where EN or RESET_N fell and ended the search
    always @(negedge STROBE) begin
        if ($realtime - strobe_rise_time != HALF) begin
            if (EN === 1'b1 && RESET_N === 1'b1)
                timing_errors = timing_errors + 1;
            else
                runt_pulses = runt_pulses + 1;
            decision_pending = 1'b0;
        end
        strobe_fall_time = $realtime;
    end

    // the controller samples at every rising edge; one that follows a decision must see it valid
    always @(posedge CLK) begin
        if (decision_pending && plant_mode != PLANT_UNKNOWN && CMP_TAIL !== 1'b0 && CMP_TAIL !== 1'b1)
            sample_errors = sample_errors + 1;
        decision_pending = 1'b0;
    end

    always @(TAIL) begin
        if (STROBE === 1'b1)
            settle_errors = settle_errors + 1;
        tail_change_time = $realtime;
    end

    always @(posedge CLK or negedge CLK or GAIN_REQ) #0.1
        if (GAIN !== GAIN_REQ || OFS !== 5'd16 || OFS_HALF !== 1'b0)
            port_errors = port_errors + 1;

    // checks
    integer passed = 0;
    integer failed = 0;
    reg [8*400-1:0] text;

    task check(input ok);
        if (ok) begin
            passed = passed + 1;
            $display("PASS %0s", text);
        end else begin
            failed = failed + 1;
            $display("FAIL %0s", text);
        end
    endtask

    task clear_monitors;
        begin
            runt_pulses = 0;
            timing_errors = 0;
            settle_errors = 0;
            sample_errors = 0;
            port_errors = 0;
        end
    endtask

    task check_monitors(input [8*40-1:0] label, input integer runts);
        begin
            $sformat(text, "%0s: STROBE pulses 10 ns, no STROBE with EN or RESET_N low, codes settled %0.1f ns before each decision and still while STROBE high, CMP_TAIL 0 or 1 when sampled, GAIN = GAIN_REQ, OFS = 16, OFS_HALF = 0 (timing %0d, runt %0d of %0d, settle %0d, sample %0d, ports %0d)",
                label, SETTLE_PERIODS * PERIOD + HALF, timing_errors, runt_pulses, runts, settle_errors, sample_errors, port_errors);
            check(timing_errors == 0 && runt_pulses == runts && settle_errors == 0 && sample_errors == 0 && port_errors == 0);
            clear_monitors;
        end
    endtask

    // start from a falling edge with RESET_N low
    task reset_low;
        begin
            @(posedge CLK);
            #(HALF / 2.0) RESET_N = 1'b0;
            @(negedge CLK);
        end
    endtask

    // called on the falling edge at which RESET_N or EN rose
    task search(input [8*40-1:0] label, input integer expected, input expected_fail);
        realtime released_at;
        reg [5:0] tail_before;
        reg done_before;
        reg fail_before;
        reg early;
        reg moved;
        reg late;
        reg preset_right;
        reg started_right;
        reg held;
        integer edges;
        integer last_edge;
        begin
            released_at = $realtime;
            strobe_rises = 0;
            tail_before = TAIL;
            done_before = TAIL_DONE;
            fail_before = TAIL_FAIL;
            early = 1'b0;
            moved = 1'b0;
            late = 1'b0;
            for (edges = 1; edges < PRESET_EDGE; edges = edges + 1) begin
                @(posedge CLK);
                #1;
                if (TAIL !== tail_before || TAIL_DONE !== done_before || TAIL_FAIL !== fail_before || strobe_rises != 0)
                    early = 1'b1;
            end
            @(posedge CLK);
            #1;
            preset_right = !early && TAIL === 6'd32 && TAIL_DONE === 1'b0 && TAIL_FAIL === 1'b0 && strobe_rises == 0;
            $sformat(text, "%0s: first trial code 32 set on rising edge %0d after the release (TAIL %0d, flags %b%b there, %0s)",
                label, PRESET_EDGE, TAIL, TAIL_DONE, TAIL_FAIL, early ? "code or flags moved early" : "nothing earlier");
            check(preset_right);
            for (edges = PRESET_EDGE + 1; edges <= START_PERIODS; edges = edges + 1) begin
                @(posedge CLK);
                #1;
                if (TAIL !== 6'd32 || TAIL_DONE !== 1'b0 || strobe_rises != 0)
                    moved = 1'b1;
            end
            last_edge = START_PERIODS + 1 + (DECISIONS - 1) * (SETTLE_PERIODS + 1);
            for (edges = START_PERIODS + 1; edges < last_edge; edges = edges + 1) begin
                @(posedge CLK);
                #1;
                if (TAIL_DONE !== 1'b0)
                    late = 1'b1;
            end
            @(posedge CLK);
            #1;
            started_right = !moved && strobe_rises == DECISIONS && first_strobe_time == released_at + START_PERIODS * PERIOD;
            $sformat(text, "%0s: code 32 held until the first STROBE %0.1f ns after the release, %0d decisions by rising edge %0d (%0s)",
                label, first_strobe_time - released_at, strobe_rises, last_edge, moved ? "code, flags or STROBE moved in the wait" : "nothing in the wait");
            check(started_right);
            $sformat(text, "%0s: TAIL %0d TAIL_FAIL %b TAIL_DONE %b after %0d decisions, expected TAIL %0d TAIL_FAIL %b",
                label, TAIL, TAIL_FAIL, TAIL_DONE, DECISIONS, expected, expected_fail);
            check(!late && TAIL === expected && TAIL_FAIL === expected_fail && TAIL_DONE === 1'b1);
            held = 1'b1;
            repeat (HOLD_PERIODS) begin
                @(posedge CLK);
                #1;
                if (TAIL !== expected || TAIL_FAIL !== expected_fail || TAIL_DONE !== 1'b1 || strobe_rises != DECISIONS)
                    held = 1'b0;
            end
            $sformat(text, "%0s: code and flags held %0d periods after the search, no further STROBE", label, HOLD_PERIODS);
            check(held);
        end
    endtask

    // one search after reset with EN high
    task after_reset(input [8*40-1:0] label, input integer mode, input integer value, input integer expected, input expected_fail);
        begin
            reset_low;
            plant_mode = mode;
            threshold = value;
            EN = 1'b1;
            RESET_N = 1'b1;
            search(label, expected, expected_fail);
        end
    endtask

    task wait_low(input [8*40-1:0] label, input integer periods, input [5:0] tail, input done, input fail);
        reg quiet;
        begin
            strobe_rises = 0;
            quiet = 1'b1;
            repeat (periods) begin
                @(posedge CLK);
                #1;
                if (TAIL !== tail || TAIL_DONE !== done || TAIL_FAIL !== fail)
                    quiet = 1'b0;
            end
            $sformat(text, "%0s: %0d periods with no STROBE (%0d rises), TAIL %0d TAIL_DONE %b TAIL_FAIL %b held (at the end TAIL %0d TAIL_DONE %b TAIL_FAIL %b)",
                label, periods, strobe_rises, tail, done, fail, TAIL, TAIL_DONE, TAIL_FAIL);
            check(quiet && strobe_rises == 0);
        end
    endtask

    integer value;
    integer cut;
    reg [5:0] tail_at_cut;
    reg done_at_cut;

    initial begin
        if ($test$plusargs("break"))
            mismatch = 1;

        // ports while reset
        #(PERIOD * 2.25);
        GAIN_REQ = 1'b1;
        #1;
        $sformat(text, "reset: TAIL %0d, STROBE %b, flags %b%b, GAIN %b with GAIN_REQ 1, OFS %0d, OFS_HALF %b",
            TAIL, STROBE, TAIL_DONE, TAIL_FAIL, GAIN, OFS, OFS_HALF);
        check(TAIL === 6'd0 && STROBE === 1'b0 && TAIL_DONE === 1'b0 && TAIL_FAIL === 1'b0 && GAIN === 1'b1 && OFS === 5'd16 && OFS_HALF === 1'b0);
        clear_monitors;

        // every threshold after reset
        for (value = 0; value < 64; value = value + 1) begin
            GAIN_REQ = value[0];
            $sformat(text, "threshold %0d", value);
            after_reset(text, PLANT_THRESHOLD, value, value, value == 0 || value == 63);
        end
        check_monitors("threshold sweep", 0);

        // comparator stuck or garbled
        after_reset("comparator stuck at 1", PLANT_ONE, 0, 63, 1'b1);
        after_reset("comparator stuck at 0", PLANT_ZERO, 0, 0, 1'b1);
        after_reset("comparator X", PLANT_UNKNOWN, 0, 0, 1'b1);
        check_monitors("stuck and garbled comparator", 0);

        // late EN: released with EN low, then raised, then dropped and raised again
        reset_low;
        plant_mode = PLANT_THRESHOLD;
        threshold = 21;
        EN = 1'b0;
        RESET_N = 1'b1;
        wait_low("late EN, released with EN low", 40, 6'd0, 1'b0, 1'b0);
        @(negedge CLK) EN = 1'b1;
        search("late EN, first rise", 21, 1'b0);
        @(posedge CLK) #(HALF / 2.0) EN = 1'b0;
        GAIN_REQ = ~GAIN_REQ;
        wait_low("late EN, dropped", 30, 6'd21, 1'b1, 1'b0);
        threshold = 44;
        @(negedge CLK) EN = 1'b1;
        search("late EN, raised again", 44, 1'b0);
        check_monitors("late EN", 0);

        // a failed search's flag stays up through the wait of the next one
        after_reset("flag kept, stuck at 1", PLANT_ONE, 0, 63, 1'b1);
        @(posedge CLK) #(HALF / 2.0) EN = 1'b0;
        wait_low("flag kept, EN low", 10, 6'd63, 1'b1, 1'b1);
        plant_mode = PLANT_THRESHOLD;
        threshold = 30;
        @(negedge CLK) EN = 1'b1;
        search("flag kept, raised again", 30, 1'b0);
        check_monitors("flag kept", 0);

        // EN dropped during a search, in the low and in the high half of CLK
        for (cut = 0; cut < 2; cut = cut + 1) begin
            reset_low;
            plant_mode = PLANT_THRESHOLD;
            threshold = 50;
            EN = 1'b1;
            RESET_N = 1'b1;
            repeat (START_PERIODS + 1 + SETTLE_PERIODS) @(posedge CLK);
            if (cut == 0)
                #(HALF / 2.0) EN = 1'b0;
            else
                #(HALF * 1.5) EN = 1'b0;
            tail_at_cut = TAIL;
            done_at_cut = TAIL_DONE;
            $sformat(text, "EN cut %0d: STROBE low at once, search left unfinished (TAIL %0d, TAIL_DONE %b)", cut, TAIL, TAIL_DONE);
            #0.1 check(STROBE === 1'b0 && done_at_cut === 1'b0);
            $sformat(text, "EN cut %0d, low", cut);
            wait_low(text, 20, tail_at_cut, 1'b0, 1'b0);
            threshold = 9;
            @(negedge CLK) EN = 1'b1;
            $sformat(text, "EN cut %0d, raised again", cut);
            search(text, 9, 1'b0);
        end
        check_monitors("EN cut during a search", 1);

        // reset asserted during a search clears at once
        reset_low;
        threshold = 40;
        EN = 1'b1;
        RESET_N = 1'b1;
        repeat (START_PERIODS + 3) @(posedge CLK);
        #(HALF / 2.0) RESET_N = 1'b0;
        #0.1;
        $sformat(text, "reset during a search: TAIL %0d, STROBE %b, TAIL_DONE %b, TAIL_FAIL %b at once", TAIL, STROBE, TAIL_DONE, TAIL_FAIL);
        check(TAIL === 6'd0 && STROBE === 1'b0 && TAIL_DONE === 1'b0 && TAIL_FAIL === 1'b0);
        @(negedge CLK) RESET_N = 1'b1;
        search("reset during a search, released", 40, 1'b0);
        check_monitors("reset during a search", 0);

        $display("tb_trim_ctrl: %0d checks, %0d passed, %0d failed", passed + failed, passed, failed);
        if (failed != 0)
            $fatal(1, "tb_trim_ctrl: %0d checks failed", failed);
        $finish;
    end

    // watchdog
    initial begin
        #(PERIOD * 10000.0);
        $fatal(1, "tb_trim_ctrl: watchdog, the run did not finish");
    end

endmodule

`default_nettype wire
