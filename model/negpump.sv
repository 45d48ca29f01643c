// negpump real-number model
`timescale 1ns/1ps

// Defaults are the tt figures of the model bench (signoff sim signoff/negpump.toml model --corner tt, on the
// working tree of commit 9c139a0); a chip simulation at another corner takes that corner's figures.
module negpump #(
    // sub-pumps: stages, parasitic ratio of the flying nodes (plate swing lost), stage capacitance
    parameter int  N_STAGES = 3,
    parameter real ALPHA_A  = 0.08704,
    parameter real C_A      = 3.262e-12,
    parameter real ALPHA_B  = 0.09056,
    parameter real C_B      = 3.281e-12,

    // divider: VNEG at each trip with VREF at 1.2 V, and its load on VNEG while sensing
    parameter real TRIP_W   = -2.13,
    parameter real TRIP_S   = -2.473,
    parameter real TRIP_D   = -4.979,
    parameter real R_DIV    = 2.169e+06,

    // comparator: offset at its input, delay
    parameter real V_OS     = -0.001399,
    parameter real T_COMP   = 20.55,

    // pull-ups on VNEG, each min(I, G * -VNEG): discharge, lift, parallel drive's gate clamp
    parameter real I_DIS    = 0.00166,
    parameter real G_DIS    = 0.001679,
    parameter real I_LIFT   = 8.388e-05,
    parameter real G_LIFT   = 1.664e-05,
    parameter real I_PAR    = 1.773e-05,
    parameter real G_PAR    = 1.195e-05,

    // output load capacitance and time step of the continuous part
    parameter real C_LOAD   = 100e-12,
    parameter real T_STEP   = 1.0
) (
    input  real  VDDA,
    input  logic CLK,
    input  logic EN,
    input  logic DEEP,
    input  real  VREF,
    input  real  ILOAD,     // load current into VNEG (A), lifts VNEG toward ground
    output real  VNEG,
    output logic READY
);

    logic comp_q, cmp, ref_ok;
    logic pump_en, b_en, ser_on, par_on, par_off, dis_en, lift_en, sense_en, tap_w, tap_s, tap_d;

    // sequencer, the RTL itself
    seq sequencer (
        .clk(CLK), .en(EN), .deep(DEEP), .comp_q(comp_q), .ref_ok(ref_ok),
        .pump_en(pump_en), .b_en(b_en), .ser_on(ser_on), .par_on(par_on), .par_off(par_off), .dis_en(dis_en),
        .lift_en(lift_en), .sense_en(sense_en), .tap_w(tap_w), .tap_s(tap_s), .tap_d(tap_d), .ready(READY)
    );

    real vneg = 0.0;
    assign VNEG = vneg;

    // open-circuit level and charge per pumping cycle, Q = C (V - Voc) / N, so R = N / (f C)
    function automatic real v_open(input real alpha);
        return -N_STAGES * VDDA / (1.0 + alpha);
    endfunction

    function automatic real packet(input real c, input real v, input real v_oc);
        return (v > v_oc) ? c * (v - v_oc) / N_STAGES : 0.0;
    endfunction

    // stage capacitance seen at the output of a running chain of n stages: node k follows the output by k / n,
    // so the chain adds C * sum((k / n)^2)
    function automatic real c_chain_out(input real c, input int n);
        return c * (n + 1) * (2 * n + 1) / (6.0 * n);
    endfunction

    // series: the chain of both, C in series stage by stage
    function automatic real packet_series(input real v);
        real v_oc, c_chain;
        v_oc    = v_open(ALPHA_A) + v_open(ALPHA_B);
        c_chain = 2.0 / (1.0 / C_A + 1.0 / C_B);
        return (v > v_oc) ? c_chain * (v - v_oc) / (2 * N_STAGES) : 0.0;
    endfunction

    // trip of the selected tap, scaled with VREF, offset referred through the divider
    real trip;
    always @* begin
        trip = tap_d ? TRIP_D : tap_s ? TRIP_S : TRIP_W;
        trip = trip * VREF / 1.2;
        if (VREF > 0.0)
            trip = trip + V_OS * (VREF - trip) / VREF;
    end

    // comparator, 1 while VNEG is above the trip; a missing reference puts the trip at ground
    logic above;
    assign above = sense_en && (tap_w || tap_s || tap_d) && (vneg > trip);
    initial cmp = 1'b0;
    always @(above) cmp <= #(T_COMP) above;
    assign comp_q = cmp;

    // reference present against a fifth of VDDA, a comparator that runs with the sensing
    logic ref_above;
    assign ref_above = sense_en && (VREF > VDDA / 5.0);
    initial ref_ok = 1'b0;
    always @(ref_above) ref_ok <= #(T_COMP) ref_above;

    // capacitance on VNEG: the load and the stages joined to it
    real c_out = C_LOAD;
    always @* begin
        if (b_en && ser_on)
            c_out = C_LOAD + c_chain_out(2.0 / (1.0 / C_A + 1.0 / C_B), 2 * N_STAGES);
        else if (b_en && par_on)
            c_out = C_LOAD + c_chain_out(C_A, N_STAGES) + c_chain_out(C_B, N_STAGES);
        else if (par_on)
            c_out = C_LOAD + c_chain_out(C_A, N_STAGES);
        else
            c_out = C_LOAD;
    end

    // clock gate, sampled at each clock edge: A delivers after the rising edge, B after the falling one
    always @(posedge CLK) begin
        if (cmp && pump_en && par_on && !ser_on)
            vneg = vneg - packet(C_A, vneg, v_open(ALPHA_A)) / c_out;
    end

    always @(negedge CLK) begin
        if (cmp && pump_en && b_en) begin
            if (ser_on)
                vneg = vneg - packet_series(vneg) / c_out;
            else if (par_on)
                vneg = vneg - packet(C_B, vneg, v_open(ALPHA_B)) / c_out;
        end
    end

    // pull-up of a switch against VNEG: current-limited, resistive near ground
    function automatic real pull_up(input real i_max, input real g);
        real i_res;
        i_res = g * -vneg;
        return (vneg < 0.0) ? ((i_res < i_max) ? i_res : i_max) : 0.0;
    endfunction

    // continuous part: load, divider, discharge, lift and the parallel drive's clamp
    real current;
    always #(T_STEP) begin
        current = ILOAD;
        if (sense_en)
            current = current + (VREF - vneg) / R_DIV;
        if (dis_en)
            current = current + pull_up(I_DIS, G_DIS);
        if (lift_en && !cmp)
            current = current + pull_up(I_LIFT, G_LIFT);
        if (par_on)
            current = current + pull_up(I_PAR, G_PAR);
        vneg = vneg + current * T_STEP * 1e-9 / c_out;

        // the pump's well junctions hold VNEG at ground
        if (vneg > 0.0)
            vneg = 0.0;
    end

endmodule
