`timescale 1ns / 1ns

module ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       trim_ovr,
    input  logic [4:0] trim_in,
    input  logic       imon_en,
    input  logic       comp_ok,
    input  logic       bias_ok,
    input  logic       done,
    input  logic       por_n,
    output logic       rst_n,
    output logic       ready,
    output logic [4:0] trim_out,
    output logic       cal,
    output logic       eq,
    output logic       hyst_en,
    output logic       rel,
    output logic       start,
    output logic       en_a,
    output logic       imon_a
);

    typedef enum logic [2:0] {
        SLEEP  = 3'd0,
        WAIT   = 3'd1,
        SEARCH = 3'd2,
        DELAY  = 3'd3,
        RUN    = 3'd4,
        WAKE   = 3'd5
    } state_t;

    // longest wait for the comparator on wake, 2.0 us
    localparam logic [4:0] WAKE_CLOCKS = 5'd20;

    logic       asleep, clk_run, gclk_gated, gclk;
    logic       reset_n;
    logic [1:0] reset_sync;
    logic [1:0] ok_sync, bias_sync, done_sync, en_sync, ovr_sync;
    logic       ok_s, bias_s, done_s, en_s, ovr_s;

    state_t     state, state_next;
    logic [4:0] count, count_next;
    logic [4:0] trial, trial_next;
    logic [4:0] code, code_next;
    logic       calibrated, calibrated_next;
    logic       cal_next, eq_next;
    logic       cal_late, cal_mask;
    logic       hyst, hyst_next;
    logic       hold, hold_next;
    logic       hold_active, hold_active_next;
    logic       ready_q, ready_next;
    logic       intact, intact_next;
    logic [1:0] intact_sync;
    logic       intact_s;
    logic       rel_q, rel_next, start_q, start_next;
    logic       drop_n;
    logic       ok_or_hold, ok_hold_or_cal, hold_or_live;
    logic       trimmed;
    logic       idle, gate;

    // reset release
    always_ff @(posedge gclk or negedge por_n)
        if (!por_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // input synchronisers
    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) begin
            ok_sync   <= 2'b00;
            bias_sync <= 2'b00;
            done_sync <= 2'b00;
            en_sync   <= 2'b00;
            ovr_sync  <= 2'b00;
        end else begin
            ok_sync   <= {ok_sync[0], comp_ok};
            bias_sync <= {bias_sync[0], bias_ok};
            done_sync <= {done_sync[0], done};
            en_sync   <= {en_sync[0], en};
            ovr_sync  <= {ovr_sync[0], trim_ovr};
        end

    assign ok_s   = ok_sync[1];
    assign bias_s = bias_sync[1];
    assign done_s = done_sync[1];
    assign en_s   = en_sync[1];
    assign ovr_s  = ovr_sync[1];

    // clock stop in sleep
    // The clock is held high ahead of the gate cell while en and en_a are
    // both low, because the cell's own clock inverters would toggle at
    // 10 MHz in power-down. Held high, a restart can only shorten a low
    // phase, never cut a high one.
    sg13g2_nor2_1 sleep_detect (
        .Y(asleep),
        .A(en),
        .B(en_a)
    );

    sg13g2_or2_1 clock_stop (
        .X(clk_run),
        .A(clk),
        .B(asleep)
    );

    // clock gate
    // The raw inputs reach the gate latch unsynchronised, so that a stopped
    // clock can restart. The latch only passes them while clk is low.
    assign idle = (state == RUN && en_s && intact && intact_s && trimmed) ||
                  (state == SLEEP && !en_s && !en_a);
    assign gate = !reset_n || !idle ||
                  (comp_ok ^ ok_s) || (en ^ en_s) || (bias_ok ^ bias_s) ||
                  (trim_ovr ^ ovr_s);

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gclk_gated),
        .CLK (clk_run),
        .GATE(gate)
    );

    // The gate cell alone drives the flops with an edge over 1 ns long, which
    // is slow enough for the count flops to race through.
    sg13g2_buf_4 clock_buffer (
        .X(gclk),
        .A(gclk_gated)
    );

    assign trimmed = calibrated || ovr_s;

    // sequence
    always_comb begin
        state_next       = state;
        count_next       = count;
        trial_next       = trial;
        code_next        = code;
        calibrated_next  = calibrated;
        cal_next         = 1'b0;
        eq_next          = 1'b0;
        hyst_next        = hyst;
        hold_next        = hold;
        intact_next      = intact;
        rel_next         = rel_q;
        start_next       = start_q;

        case (state)
            SLEEP: begin
                count_next = 5'd0;
                if (en_s && trimmed) state_next = WAKE;
                else if (en_s) state_next = WAIT;
            end

            // After a short sleep bias_ok comes back within nanoseconds, long
            // before comp_ok is valid, so the hold is handed over only once
            // comp_ok reads high with the bias up. The first clocks of WAKE are
            // skipped because ok_s may still carry a sample from before the
            // sleep. Where comp_ok never reads high, as for a rail that is low
            // at wake, the hold is handed over after WAKE_CLOCKS, which asserts
            // reset. After a long sleep the divider's tap starts near the rail,
            // so a low rail reads high at first and asserts reset only once the
            // tap has settled.
            WAKE: begin
                if (!en_s) begin
                    state_next = SLEEP;
                end else if ((count >= 5'd4 && bias_s && ok_s) || count == WAKE_CLOCKS) begin
                    state_next = WAIT;
                    if (rel_q) state_next = RUN;
                    count_next = 5'd0;
                    hyst_next  = 1'b1;
                end else begin
                    count_next = count + 5'd1;
                end
            end

            // The qualification reads the first stage of intact's synchroniser,
            // a flop like ok_sync[0] with a whole clock to settle, so that it
            // takes no more clocks than ok_s does.
            WAIT: begin
                intact_next = 1'b1;
                if (!en_s) begin
                    state_next = SLEEP;
                end else if (!(ok_s && bias_s && intact_sync[0])) begin
                    count_next = 5'd0;
                end else if (count == 5'd1) begin
                    count_next = 5'd0;
                    if (trimmed) begin
                        state_next = DELAY;
                        hyst_next  = 1'b1;
                    end else begin
                        state_next = SEARCH;
                        trial_next = 5'b10000;
                        code_next  = 5'b10000;
                        cal_next   = 1'b1;
                        eq_next    = 1'b1;
                        hyst_next  = 1'b0;
                    end
                end else begin
                    count_next = count + 5'd1;
                end
            end

            SEARCH: begin
                intact_next = 1'b1;
                cal_next    = 1'b1;
                if (!en_s || !bias_s) begin
                    state_next = SLEEP;
                    if (en_s) state_next = WAIT;
                    count_next = 5'd0;
                    code_next  = 5'd0;
                    cal_next   = 1'b0;
                end else if (count == 5'd4) begin
                    count_next = 5'd0;
                    // Take the bit from the first synchroniser stage, so that the
                    // comparator has all three resolve clocks. It has settled by then.
                    code_next  = (code & ~trial) | (ok_sync[0] ? trial : 5'd0) | (trial >> 1);
                    trial_next = trial >> 1;
                    if (trial == 5'b00001) begin
                        state_next      = DELAY;
                        calibrated_next = 1'b1;
                        cal_next        = 1'b0;
                        hyst_next       = 1'b1;
                    end else begin
                        eq_next = 1'b1;
                    end
                end else begin
                    count_next = count + 5'd1;
                end
            end

            // The delay starts one clock after DELAY is entered, without
            // waiting for comp_ok to come back through its synchroniser after
            // a last search bit of 0: WAIT has qualified the rail already, and
            // a rail that stays low clears intact once the capture mask ends,
            // which stops the delay at once. done is read from the first stage
            // of its synchroniser, a flop with a whole clock to settle. Both
            // keep the release after a 1 us ramp inside its 8 us at slow_cold.
            DELAY: begin
                if (!en_s) begin
                    state_next = SLEEP;
                    start_next = 1'b0;
                end else if (!intact_s || !trimmed) begin
                    state_next = WAIT;
                    start_next = 1'b0;
                end else if (start_q && done_sync[0] && ok_s) begin
                    state_next = RUN;
                    rel_next   = 1'b1;
                end else if (!done_s) begin
                    start_next = 1'b1;
                end
            end

            // an override dropped before any search completed sends the
            // monitor back through reset and the search
            RUN: begin
                if (!en_s) begin
                    state_next = SLEEP;
                end else if (!intact_s || !trimmed) begin
                    state_next = WAIT;
                    rel_next   = 1'b0;
                    start_next = 1'b0;
                end
            end

            default: state_next = SLEEP;
        endcase

        // a drop seen through the synchroniser, or a new pass through WAIT
        // (also from SLEEP when an override went away), clears rel and start
        if (!intact_s || state_next == WAIT || state_next == SEARCH) begin
            rel_next   = 1'b0;
            start_next = 1'b0;
        end

        hold_active_next = (state_next == SLEEP) || (state_next == WAKE);
        if (!hold_active) hold_next = ok_s && intact_s;
        if (state_next == SLEEP) hyst_next = 1'b0;
        ready_next = (calibrated_next || ovr_s) &&
                     (state_next == WAIT || state_next == DELAY || state_next == RUN);
    end

    // state registers
    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) begin
            state       <= SLEEP;
            count       <= 5'd0;
            trial       <= 5'd0;
            code        <= 5'd0;
            calibrated  <= 1'b0;
            cal         <= 1'b0;
            eq          <= 1'b0;
            hyst        <= 1'b0;
            hold        <= 1'b0;
            hold_active <= 1'b1;
            ready_q     <= 1'b0;
            en_a        <= 1'b0;
            cal_late    <= 1'b0;
            cal_mask    <= 1'b0;
            intact_sync <= 2'b00;
            rel_q       <= 1'b0;
            start_q     <= 1'b0;
        end else begin
            state       <= state_next;
            count       <= count_next;
            trial       <= trial_next;
            code        <= code_next;
            calibrated  <= calibrated_next;
            cal         <= cal_next;
            eq          <= eq_next;
            hyst        <= hyst_next;
            hold        <= hold_next;
            hold_active <= hold_active_next;
            ready_q     <= ready_next;
            en_a        <= (state_next != SLEEP);
            cal_late    <= cal;
            cal_mask    <= cal_next || cal || cal_late;
            intact_sync <= {intact_sync[0], intact};
            rel_q       <= rel_next;
            start_q     <= start_next;
        end

    assign intact_s = intact_sync[1];

    // brown-out capture
    // A low comp_ok clears intact at once, so a pulse shorter than a clock
    // period is still caught. The sequence reads intact only through its
    // own two-flop synchroniser: a drop just before a clock edge would
    // otherwise reach some state flops and not others, and leave the state
    // in a code it never leaves. rel and start are registered with the
    // sequence and gated by intact, so they still fall at once. The gate
    // cannot raise them: intact is set again only from WAIT or SEARCH, one
    // edge after rel_q and start_q were cleared on the way in.
    // The hold flop masks the comparator while it is powered down.
    always_ff @(posedge gclk or negedge drop_n)
        if (!drop_n) intact <= 1'b0;
        else         intact <= intact_next;

    sg13g2_and2_1 rel_gate (
        .X(rel),
        .A(rel_q),
        .B(intact)
    );

    sg13g2_and2_1 start_gate (
        .X(start),
        .A(start_q),
        .B(intact)
    );

    // reset output
    // rst_n and drop_n are built from kit cells so that synthesis cannot
    // turn them into a mux. In this product form neither glitches while
    // hold_active changes, because hold is already high whenever rel is.
    sg13g2_or2_1 rail_mask (
        .X(ok_or_hold),
        .A(comp_ok),
        .B(hold_active)
    );

    sg13g2_nand2b_1 hold_mask (
        .Y(hold_or_live),
        .A_N(hold),
        .B(hold_active)
    );

    sg13g2_and3_1 reset_out (
        .X(rst_n),
        .A(rel),
        .B(ok_or_hold),
        .C(hold_or_live)
    );

    // comp_ok carries the search's trial decisions while cal is high, and
    // needs up to 150 ns to settle after a last bit of 0, so the capture is
    // masked then and for two clocks after, from one flop to avoid a glitch
    sg13g2_or2_1 search_mask (
        .X(ok_hold_or_cal),
        .A(ok_or_hold),
        .B(cal_mask)
    );

    sg13g2_and2_1 drop_gate (
        .X(drop_n),
        .A(reset_n),
        .B(ok_hold_or_cal)
    );

    // trim_out follows trim_ovr at once, so ready must fall with it where no search
    // has completed, not two clocks later through the synchroniser
    assign ready    = ready_q & (calibrated | trim_ovr);
    assign trim_out = trim_ovr ? trim_in : code;
    assign hyst_en  = hyst;
    assign imon_a   = imon_en && en_a;

endmodule
