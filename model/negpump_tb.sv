// negpump model testbench: wake from zero, then regulation
`timescale 1ns/1ps

module negpump_tb;

    real  vdda = 3.3;
    real  vref = 1.2;
    real  iload = 10e-6;
    real  i_out;
    logic joined_only = 1'b0;
    real  t_end = 12000.0;
    real  t_from = 8000.0;
    logic clk = 1'b0;
    logic en = 1'bx;
    logic deep = 1'b1;
    real  vneg;
    logic ready;
    integer csv = 0;
    string csv_name;

`ifdef NEGPUMP_PARAMS
    negpump #(`NEGPUMP_PARAMS) dut (
`else
    negpump dut (
`endif
        .VDDA(vdda), .CLK(clk), .EN(en), .DEEP(deep), .VREF(vref), .ILOAD(i_out), .VNEG(vneg), .READY(ready)
    );

    // with +regulation, the load is applied once sub-pump B has joined, as in the regulation benches
    assign i_out = (!joined_only || dut.b_en) ? iload : 0.0;

    // 20 MHz, first rising edge at 110 ns as in the transistor benches
    initial begin
        #110;
        forever begin
            clk = 1'b1;
            #25 clk = 1'b0;
            #25;
        end
    end

    real  target, t_wake, v_min, v_max, v_sum;
    integer n;

    initial begin
        integer mode;
        if ($value$plusargs("vdda=%f", vdda)) ;
        if ($value$plusargs("iload=%f", iload)) ;
        if ($value$plusargs("t_end=%f", t_end)) ;
        if ($value$plusargs("t_from=%f", t_from)) ;
        if ($value$plusargs("deep=%d", mode)) deep = mode[0];
        if ($value$plusargs("csv=%s", csv_name)) csv = $fopen(csv_name, "w");
        if ($test$plusargs("regulation")) joined_only = 1'b1;
        target = deep ? -4.75 : -2.375;
        t_wake = -1.0;
        v_min = 0.0;
        v_max = -10.0;
        v_sum = 0.0;
        n = 0;
        if (csv) $fdisplay(csv, "t_us,vneg_v,ready,en,deep");

        // EN falls from unknown, which resets the sequencer with no clock; enable at 200.5 ns, half-way up the
        // transistor bench's edge
        #1 en = 1'b0;
        #199.5 en = 1'b1;

        // with +sequence, the sequence bench's schedule: shallow at 6.3 us, deep at 12.4 us, EN low 16 to 17 us
        if ($test$plusargs("sequence")) begin
            #6100 deep = 1'b0;
            #6100 deep = 1'b1;
            #3600 en = 1'b0;
            #1000 en = 1'b1;
        end
    end

    // sample every 5 ns
    always #5 begin
        if (t_wake < 0.0 && en && vneg < target)
            t_wake = ($realtime - 200.5) / 1000.0;
        if ($realtime >= t_from) begin
            if (vneg < v_min) v_min = vneg;
            if (vneg > v_max) v_max = vneg;
            v_sum = v_sum + vneg;
            n = n + 1;
        end
        if (csv && (int'($realtime) % 10 == 0))
            $fdisplay(csv, "%.3f,%.5f,%0d,%0d,%0d", $realtime / 1000.0, vneg, ready, en, deep);
        if ($realtime >= t_end) begin
            if (t_wake < 0.0)
                $display("wake: target not reached");
            else
                $display("wake_us = %.4f", t_wake);
            if (n == 0)
                $display("regulation: no samples");
            else begin
                $display("vout_min_v = %.4f", v_min);
                $display("vout_max_v = %.4f", v_max);
                $display("vout_mean_v = %.4f", v_sum / n);
                $display("ripple_mv = %.2f", (v_max - v_min) * 1000.0);
            end
            $display("ready = %0d", ready);
            if (csv) $fclose(csv);
            $finish;
        end
    end

endmodule
