// seq leaves an illegal state within one clock cycle
`timescale 1ns/1ps

module seq_illegal_tb;
    logic clk = 0, en = 0, deep = 1, comp_q, ref_ok = 1;
    logic pump_en, b_en, ser_on, par_on, par_off, dis_en, lift_en, sense_en, tap_w, tap_s, tap_d, ready;
    int failures = 0;
    logic [4:0] forced;

    seq dut (.*);

    always #25 clk = ~clk;

    // a coarse output: one step down a cycle while pumping, one step up otherwise; the trip by tap
    int level = 0;
    always @(posedge clk) begin
        if (!en) level <= 0;
        else if (pump_en) level <= level - 1;
        else if (level < 0) level <= level + 1;
    end
    always_comb comp_q = level > (tap_d ? -40 : tap_s ? -20 : -10);

    function automatic int hot();
        return dut.s_off + dut.s_wake + dut.s_settle + dut.s_lift + dut.s_run;
    endfunction

    // force a state pattern for one clock edge, release, and count the edges to a legal state
    task automatic disturb(input logic [4:0] pattern, input string name);
        int edges;
        @(negedge clk);
        forced = pattern;
        force dut.s_off = forced[4];
        force dut.s_wake = forced[3];
        force dut.s_settle = forced[2];
        force dut.s_lift = forced[1];
        force dut.s_run = forced[0];
        #1;
        release dut.s_off;
        release dut.s_wake;
        release dut.s_settle;
        release dut.s_lift;
        release dut.s_run;
        edges = 0;
        while (hot() != 1 && edges < 4) begin
            @(posedge clk);
            #1;
            edges++;
        end
        if (hot() != 1 || edges > 1) begin
            $display("FAIL %s: %0d edges, state %b", name, edges,
                     {dut.s_off, dut.s_wake, dut.s_settle, dut.s_lift, dut.s_run});
            failures++;
        end else
            $display("ok %s: legal after %0d edge", name, edges);
        if (ready && hot() == 1 && dut.s_off) begin
            $display("FAIL %s: READY high in the off state", name);
            failures++;
        end
    endtask

    initial begin
        #100 en = 1;
        repeat (80) @(posedge clk);
        disturb(5'b00000, "all clear");
        repeat (20) @(posedge clk);
        disturb(5'b00011, "lift and run");
        repeat (20) @(posedge clk);
        disturb(5'b11000, "off and wake");
        repeat (20) @(posedge clk);
        disturb(5'b11111, "all set");
        // it must wake again and reach READY
        repeat (60) @(posedge clk);
        if (!ready) begin
            $display("FAIL no READY after the disturbances");
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
