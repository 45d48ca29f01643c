// seq in Icarus for the analog benches
`timescale 1ns/1ps

module seq_cosim (
    input  logic clk,
    input  logic en,
    input  logic deep,
    input  logic comp_q,
    input  logic ref_ok,
    // inverted: each drives a kit inverter in the netlist
    output logic pump_en_n,
    output logic b_en_n,
    output logic ser_on_n,
    output logic par_on_n,
    output logic par_off_n,
    output logic dis_en_n,
    output logic lift_en_n,
    output logic sense_en_n,
    output logic tap_w_n,
    output logic tap_s_n,
    output logic tap_d_n,
    output logic ready_n
);

    logic pump_en, b_en, ser_on, par_on, par_off, dis_en, lift_en, sense_en, tap_w, tap_s, tap_d, ready;

    seq core (.*);

    // EN low holds every flop of seq in reset, so while it is low the outputs are the reset values. Stated here
    // too, so that they hold from the first instant, before Icarus has seen a first edge of EN.
    logic [11:0] held;
    assign held = en ? {pump_en, b_en, ser_on, par_on, par_off, dis_en, lift_en, sense_en, tap_w, tap_s, tap_d, ready}
                     : 12'b0001_0100_0000;

    assign {pump_en_n, b_en_n, ser_on_n, par_on_n, par_off_n, dis_en_n, lift_en_n, sense_en_n, tap_w_n, tap_s_n, tap_d_n,
            ready_n} = ~held;

endmodule
