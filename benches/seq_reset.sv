// seq reset test: every flop starts unknown, EN low resets, then EN is released
`timescale 1ns/1ps

module seq_reset;

    logic clk = 1'b0;
    logic en;
    logic deep = 1'b1;
    logic comp_q = 1'b1;
    logic ref_ok = 1'b1;
    logic pump_en, b_en, ser_on, par_on, par_off, dis_en, lift_en, sense_en, tap_w, tap_s, tap_d, ready;

    seq dut (.*);

    localparam int N = 12;
    wire [N-1:0] outputs = {pump_en, b_en, ser_on, par_on, par_off, dis_en, lift_en, sense_en, tap_w, tap_s, tap_d,
                            ready};
    string names [N] = '{"pump_en", "b_en", "ser_on", "par_on", "par_off", "dis_en", "lift_en", "sense_en", "tap_w",
                         "tap_s", "tap_d", "ready"};
    logic [N-1:0] unknown = '0;
    logic checking = 1'b0;
    int count;

    // bit by bit with a case equality: $isunknown on a variable bit-select reads unknown in Icarus
    logic [N-1:0] sample;
    always #1 begin
        sample = outputs;
        if (checking)
            for (int i = 0; i < N; i++)
                if ((sample[N-1-i] !== 1'b0) && (sample[N-1-i] !== 1'b1) && !unknown[N-1-i]) begin
                    unknown[N-1-i] = 1'b1;
                    $display("seq_reset: %s unknown at %.0f ns", names[i], $realtime);
                end
    end

    initial begin
        // no clock yet: EN falls from unknown to low
        #10 en = 1'b0;
        #5 checking = 1'b1;

        // EN held low over clock edges, then released through the wake, settling and run
        #20;
        repeat (3) begin
            #25 clk = 1'b1;
            #25 clk = 1'b0;
        end
        en = 1'b1;
        repeat (60) begin
            #25 clk = 1'b1;
            #25 clk = 1'b0;
            if ($realtime > 1200) comp_q = 1'b0;
            if ($realtime > 1800) comp_q = 1'b1;
        end

        count = 0;
        for (int i = 0; i < N; i++)
            if (unknown[i]) count++;
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
