// seq testbench around the negpump model
`timescale 1ns/1ps

module seqbench;

    localparam real PERIOD = 50.0;
    localparam int  MASK_CYCLES = 7;

    real  vdda = 3.3;
    real  vref = 1.2;
    real  iload = 10e-6;
    logic clk = 1'b0;
    logic clk_run = 1'b0;
    logic en = 1'b0;
    logic deep = 1'b1;
    real  vneg;
    logic ready;

    negpump dut (
        .VDDA(vdda), .CLK(clk), .EN(en), .DEEP(deep), .VREF(vref), .ILOAD(iload), .VNEG(vneg), .READY(ready)
    );

    integer failures = 0;
    string  scene = "power-up";

    task automatic fault(input string what);
        failures = failures + 1;
        $display("FAIL at %.3f us [%s] %s", $realtime / 1000.0, scene, what);
    endtask

    // the parallel switch at power-down and with EN back during the discharge, counted on their own
    integer pdown_par_faults = 0;
    logic   pdown_scene = 1'b0;
    task automatic pdown_fault(input string what);
        pdown_par_faults = pdown_par_faults + 1;
        if (pdown_par_faults <= 5)
            $display("FAIL (power-down) at %.3f us [%s] %s", $realtime / 1000.0, scene, what);
    endtask

    // 20 MHz while clk_run, held low otherwise
    always begin
        #(PERIOD / 2);
        clk = clk_run ? ~clk : 1'b0;
    end

    // sequencer outputs
    wire pump_en = dut.pump_en;
    wire b_en = dut.b_en;
    wire ser_on = dut.ser_on;
    wire par_on = dut.par_on;
    wire par_off = dut.par_off;
    wire dis_en = dut.dis_en;
    wire lift_en = dut.lift_en;
    wire sense_en = dut.sense_en;
    wire tap_w = dut.tap_w;
    wire tap_s = dut.tap_s;
    wire tap_d = dut.tap_d;
    wire [11:0] outputs = {pump_en, b_en, ser_on, par_on, par_off, dis_en, lift_en, sense_en, tap_w, tap_s, tap_d,
                           ready};

    // the mode asked for, seen by READY's band
    function automatic bit in_band(input logic mode_deep);
        return mode_deep ? (vneg >= -5.25 && vneg <= -4.75) : (vneg >= -2.8 && vneg <= -2.2);
    endfunction

    // checks on every sample, from the first reset on
    logic checking = 1'b0;
    real  deep_since = 0.0;
    logic deep_seen = 1'b1;
    always #5 begin
        if (deep !== deep_seen) begin
            deep_seen = deep;
            deep_since = $realtime;
        end
        if (checking) begin
            if ($isunknown(outputs))
                fault($sformatf("unknown output %b", outputs));
            if (ser_on && par_on)
                fault("series and parallel switches closed together");
            if (par_on === par_off)
                fault("par_off is not the complement of par_on");
            if (dis_en && (pump_en || b_en || lift_en))
                fault("pumping or lifting while discharging");
            if (lift_en && pump_en)
                fault("pumping and lifting together");
            if (ser_on && !b_en)
                fault("series switch closed with sub-pump B stopped");
            if (par_on && vneg < -2.8) begin
                if (dis_en || pdown_scene)
                    pdown_fault($sformatf("parallel switch closed with VNEG %.3f V, below the shallow band", vneg));
                else
                    fault($sformatf("parallel switch closed with VNEG %.3f V, below the shallow band", vneg));
            end
            if ((tap_w + tap_s + tap_d) > 1)
                fault("two taps selected");
            if (vneg < -5.25)
                fault($sformatf("VNEG %.3f V below -5.25 V", vneg));
            if (ready && !in_band(dut.sequencer.mode_deep))
                fault($sformatf("READY with VNEG %.3f V outside its band", vneg));
            if (ready && (deep !== dut.sequencer.mode_deep) && ($realtime - deep_since > 4 * PERIOD))
                fault("READY held more than four cycles after DEEP changed");
        end
    end

    // wait for READY, true if it came within the time
    task automatic wait_ready(input real limit_ns, output bit came, output real took_ns);
        real start;
        start = $realtime;
        came = 1'b0;
        while ($realtime - start < limit_ns && !came) begin
            #5;
            if (ready) came = 1'b1;
        end
        took_ns = $realtime - start;
    endtask

    // wait while a condition holds, for at most the time
    task automatic wait_low_ready(input real limit_ns, output bit fell);
        real start;
        start = $realtime;
        fell = 1'b0;
        while ($realtime - start < limit_ns && !fell) begin
            #1;
            if (!ready) fell = 1'b1;
        end
    endtask

    task automatic wake(input string name, input logic mode);
        bit came;
        real took;
        scene = name;
        deep = mode;
        en = 1'b1;
        wait_ready(10000.0, came, took);
        if (!came)
            fault("no READY within 10 us of EN");
        else
            $display("%.3f us [%s] READY after %.2f us, VNEG %.3f V", $realtime / 1000.0, scene, took / 1000.0, vneg);
    endtask

    // a mode change from READY: READY falls, every switch opens for the mask, then READY in the new band
    task automatic change(input string name, input logic mode);
        bit came, fell;
        real took, t_change, t_open, v_top;
        scene = name;
        t_change = $realtime;
        deep = mode;
        wait_low_ready(4 * PERIOD + 10, fell);
        if (!fell)
            fault("READY did not fall within four cycles of the change");
        while (!(tap_s || tap_d) || (mode ? !tap_d : !tap_s)) begin
            #1;
            if ($realtime - t_change > 10 * PERIOD) begin
                fault("the new tap was not selected");
                break;
            end
        end
        t_open = $realtime;
        if (ser_on || b_en)
            fault("sub-pump B or the series switch on as the tap changes");
        while (!(pump_en || lift_en) && $realtime - t_open < 20 * PERIOD) #1;
        if ($realtime - t_open < MASK_CYCLES * PERIOD)
            fault($sformatf("pump or lift restarted %.0f ns after the tap changed, within the mask", $realtime - t_open));
        if (!mode) begin
            if (!lift_en)
                fault("no lift from the deep level");
            v_top = vneg;
            while (lift_en) begin
                #5;
                if (vneg > v_top) v_top = vneg;
            end
            if (v_top > -2.2)
                fault($sformatf("lift carried VNEG to %.3f V, above the shallow band", v_top));
        end
        wait_ready(10000.0, came, took);
        if (!came)
            fault("no READY within 10 us of the change");
        else
            $display("%.3f us [%s] READY after %.2f us, VNEG %.3f V", $realtime / 1000.0, scene, took / 1000.0, vneg);
    endtask

    // EN low with the clock stopped at the same instant: reset at once, VNEG to ground in 2 us
    task automatic power_down(input string name);
        real start;
        scene = name;
        clk_run = 1'b0;
        en = 1'b0;
        #1;
        if (!dis_en || pump_en || b_en || ser_on || ready || sense_en || lift_en)
            fault($sformatf("outputs not reset 1 ns after EN fell: %b", outputs));
        start = $realtime;
        while (vneg < -0.1 && $realtime - start < 2000.0) #5;
        if (vneg < -0.1)
            fault($sformatf("VNEG %.3f V 2 us after EN fell", vneg));
        else
            $display("%.3f us [%s] VNEG within 100 mV of ground after %.2f us", $realtime / 1000.0, scene,
                     ($realtime - start) / 1000.0);
        #1000;
        if (!dis_en || vneg < -0.1)
            fault("standby lost without a clock");
        if (!par_on)
            fault("the parallel switch open 1 us after the discharge");
    endtask

    // EN low for one clock period with the clock stopped, then a wake into the mode given
    task automatic en_back(input string name, input logic mode);
        scene = name;
        pdown_scene = 1'b1;
        clk_run = 1'b0;
        en = 1'b0;
        #50 clk_run = 1'b1;
        deep = mode;
        if (vneg > -2.8)
            fault($sformatf("VNEG %.3f V as EN returns, not below the shallow band", vneg));
        wake(name, mode);
        pdown_scene = 1'b0;
        if (!in_band(mode))
            fault($sformatf("READY at %.3f V, not in the band asked for", vneg));
        run_for(1000);
    endtask

    task automatic run_for(input real ns);
        #(ns);
    endtask

    initial begin
        bit came, fell;
        real took, start;

        // flops start unknown: reset by EN low with the clock running
        #100 clk_run = 1'b1;
        #200;
        checking = 1'b1;

        // wakes in each mode and both mode changes
        wake("wake deep", 1'b1);
        run_for(2000);
        change("deep to shallow", 1'b0);
        run_for(2000);
        change("shallow to deep", 1'b1);
        run_for(1000);

        // power-down with the clock stopped at EN, and a second wake
        power_down("power-down, clock stopped");
        clk_run = 1'b1;
        #100;
        wake("second wake", 1'b1);
        run_for(1000);

        // EN back during the discharge from the deep level, into shallow mode and into deep mode
        en_back("EN back during the discharge, shallow", 1'b0);
        change("shallow to deep again", 1'b1);
        run_for(1000);
        en_back("EN back during the discharge, deep", 1'b1);
        power_down("power-down");
        clk_run = 1'b1;
        #100;
        wake("wake shallow", 1'b0);
        run_for(2000);

        // EN low for less than a clock period while running: reset at once, then a whole wake again
        scene = "short EN low";
        en = 1'b0;
        #1;
        if (!dis_en || ready || pump_en)
            fault("a short EN low did not reset the sequencer");
        #19 en = 1'b1;
        wait_low_ready(1, fell);
        wake("short EN low, wake again", 1'b0);
        run_for(1000);

        // EN high for less than a clock period from standby: no start
        power_down("power-down before a short EN");
        clk_run = 1'b1;
        #112;
        scene = "short EN high";
        en = 1'b1;
        #20 en = 1'b0;
        start = $realtime;
        while ($realtime - start < 500) begin
            #1;
            if (pump_en || !dis_en)
                fault("a short EN high started the pump");
            if (pump_en || !dis_en) break;
        end

        // DEEP changing during the wake: before the wake trip, then again around it
        scene = "DEEP during the wake";
        en = 1'b1;
        deep = 1'b0;
        #1000 deep = 1'b1;
        #700 deep = 1'b0;
        #300 deep = 1'b1;
        wait_ready(12000.0, came, took);
        if (!came)
            fault("no READY after DEEP changed during the wake");
        else if (!in_band(1'b1))
            fault($sformatf("READY at %.3f V, not in the deep band asked for last", vneg));
        else
            $display("%.3f us [%s] READY in the deep band, VNEG %.3f V", $realtime / 1000.0, scene, vneg);
        run_for(1000);

        // DEEP changing during the lift
        scene = "DEEP during the lift";
        deep = 1'b0;
        start = $realtime;
        while (!lift_en && $realtime - start < 20000) #1;
        #200 deep = 1'b1;
        wait_ready(12000.0, came, took);
        if (!came || !in_band(1'b1))
            fault($sformatf("no READY in the deep band after DEEP returned during the lift (VNEG %.3f V)", vneg));
        else
            $display("%.3f us [%s] READY in the deep band, VNEG %.3f V", $realtime / 1000.0, scene, vneg);
        run_for(1000);

        // a reference that never arrives: the pump stays stopped and READY low
        power_down("power-down before the reference is lost");
        vref = 0.0;
        clk_run = 1'b1;
        #100;
        scene = "no reference";
        en = 1'b1;
        deep = 1'b1;
        start = $realtime;
        while ($realtime - start < 10000) begin
            #5;
            if (pump_en || b_en || ready || vneg < -0.3) begin
                fault($sformatf("pump ran or READY set with no reference (VNEG %.3f V)", vneg));
                break;
            end
        end

        // and the reference arriving late: the wake goes on
        scene = "reference arrives";
        vref = 1.2;
        wait_ready(10000.0, came, took);
        if (!came)
            fault("no READY within 10 us of the reference");
        else
            $display("%.3f us [%s] READY after %.2f us, VNEG %.3f V", $realtime / 1000.0, scene, took / 1000.0, vneg);

        // reference lost while READY: READY falls, pump stops
        scene = "reference lost";
        vref = 0.0;
        start = $realtime;
        while (ready && $realtime - start < 500) #1;
        if (ready)
            fault("READY held 500 ns after the reference was lost");
        #200;
        if (pump_en || b_en)
            fault("pump running without a reference");

        $display("failures = %0d", failures);
        $display("pdown_par_faults = %0d", pdown_par_faults);
        $finish;
    end

    // a hung bench fails
    initial begin
        #400000;
        $display("seqbench: time-out");
        $fatal(1);
    end

endmodule
