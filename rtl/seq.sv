// negpump sequencer

module seq (
    input  logic clk,
    input  logic en,        // low resets every flop at once, with or without a clock
    input  logic deep,
    input  logic comp_q,    // 1: VNEG above the selected trip, keep pumping
    input  logic ref_ok,    // 1: VREF is present
    output logic pump_en,
    output logic b_en,
    output logic ser_on,
    output logic par_on,
    output logic par_off,   // complement of par_on, for the parallel switches' level shifter
    output logic dis_en,
    output logic lift_en,
    output logic sense_en,
    output logic tap_w,
    output logic tap_s,
    output logic tap_d,
    output logic ready
);

    // settling time after any tap or switch change, in clock cycles
    localparam int unsigned MASK_CYCLES = 7;

    logic en_meta, en_sync;
    logic deep_meta, deep_sync;
    logic comp_meta, comp_sync;
    logic ref_meta, ref_sync;

    logic s_off, s_wake, s_settle, s_lift, s_run;
    logic mode_deep;
    logic below_shallow;
    logic [2:0] count;
    logic masked;
    logic legal;

    // synchronise the release of EN and the asynchronous inputs
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
            deep_meta <= 1'b0;
            deep_sync <= 1'b0;
            comp_meta <= 1'b0;
            comp_sync <= 1'b0;
            ref_meta  <= 1'b0;
            ref_sync  <= 1'b0;
        end else begin
            en_meta   <= 1'b1;
            en_sync   <= en_meta;
            deep_meta <= deep;
            deep_sync <= deep_meta;
            comp_meta <= comp_q;
            comp_sync <= comp_meta;
            ref_meta  <= ref_ok;
            ref_sync  <= ref_meta;
        end
    end

    assign masked = (count != MASK_CYCLES[2:0]);

    // exactly one state flop set
    logic [4:0] state;
    assign state = {s_off, s_wake, s_settle, s_lift, s_run};
    assign legal = (state != 5'd0) && ((state & (state - 5'd1)) == 5'd0);

    // one-hot state, mode, mask counter and READY
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            s_off     <= 1'b1;
            s_wake    <= 1'b0;
            s_settle  <= 1'b0;
            s_lift    <= 1'b0;
            s_run     <= 1'b0;
            mode_deep <= 1'b0;
            count     <= 3'd0;
            ready     <= 1'b0;
        end else if (!legal) begin
            // a disturbed state flop: back to off, which wakes again on the next edge
            s_off     <= 1'b1;
            s_wake    <= 1'b0;
            s_settle  <= 1'b0;
            s_lift    <= 1'b0;
            s_run     <= 1'b0;
            count     <= 3'd0;
            ready     <= 1'b0;
        end else if (!s_off && !ref_sync) begin
            // reference lost or not yet there: wait in wake with the pump stopped
            s_wake   <= 1'b1;
            s_settle <= 1'b0;
            s_lift   <= 1'b0;
            s_run    <= 1'b0;
            count    <= 3'd0;
            ready    <= 1'b0;
        end else begin
            if (masked)
                count <= count + 3'd1;

            if (s_off && en_sync) begin
                s_off  <= 1'b0;
                s_wake <= 1'b1;
                count  <= 3'd0;
            end

            // wake trip reached: the mode switches now have drive
            if (s_wake && !masked && !comp_sync) begin
                s_wake    <= 1'b0;
                s_settle  <= 1'b1;
                mode_deep <= deep_sync;
                count     <= 3'd0;
            end

            // every switch open, new tap settling
            if (s_settle && !masked) begin
                s_settle <= 1'b0;
                count    <= 3'd0;
                if (comp_sync)
                    s_run <= 1'b1;
                else
                    s_lift <= 1'b1;
            end

            // lift toward the shallow trip, off as soon as it is crossed
            if (s_lift) begin
                if (deep_sync != mode_deep) begin
                    s_lift    <= 1'b0;
                    s_settle  <= 1'b1;
                    mode_deep <= deep_sync;
                    count     <= 3'd0;
                end else if (comp_sync) begin
                    s_lift <= 1'b0;
                    s_run  <= 1'b1;
                    count  <= 3'd0;
                end
            end

            if (s_run) begin
                if (deep_sync != mode_deep) begin
                    s_run     <= 1'b0;
                    s_settle  <= 1'b1;
                    mode_deep <= deep_sync;
                    ready     <= 1'b0;
                    count     <= 3'd0;
                end else if (!masked && !comp_sync) begin
                    ready <= 1'b1;
                end
            end
        end
    end

    // VNEG last regulated at the deep level, until a run in shallow mode finds it at the shallow trip
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            below_shallow <= 1'b0;
        else if (s_run)
            below_shallow <= mode_deep;
    end

    // outputs
    assign dis_en   = s_off;
    assign sense_en = !s_off;
    assign pump_en  = (s_wake && ref_sync) || s_run;
    assign b_en     = s_run;
    assign ser_on   = s_run && mode_deep;
    // The parallel switch rests closed: in standby and through the wake it joins sub-pump A to VNEG, and it stays
    // closed through the settling into shallow mode, so that its level shifter flips only for deep mode. While VNEG
    // may still sit at the deep level (a change to shallow mode, a lost reference) it stays open until a shallow
    // run, because VNEG would drag NA and sub-pump A's resting stages down with it.
    assign par_on   = (s_off || s_wake || (!mode_deep && (s_settle || s_run))) && !(below_shallow && !s_run);
    assign par_off  = !par_on;
    assign lift_en  = s_lift;
    assign tap_w    = s_wake;
    assign tap_s    = (s_settle || s_lift || s_run) && !mode_deep;
    assign tap_d    = (s_settle || s_lift || s_run) && mode_deep;

endmodule
