// seq in Icarus for the analog benches
`timescale 1ns/1ps

module seq_cosim (
    input  logic clk,
    input  logic en,
    input  logic deep,
    input  logic comp_q,
    input  logic wake_q,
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

    // EN low holds every flop of seq but below_shallow in reset, so while it is low the outputs are the reset
    // values and that flag. Stated here too, so that they hold from the first instant, before Icarus has seen a
    // first edge of EN. VNEG starts at ground, where the wake trip's comparator would clear the flag as soon as it
    // ran, so the flag starts clear.
    initial core.below_shallow = 1'b0;
    logic [11:0] held;
    logic flag;
    assign flag = core.below_shallow;
    assign held = en ? {pump_en, b_en, ser_on, par_on, par_off, dis_en, lift_en, sense_en, tap_w, tap_s, tap_d, ready}
                     : {3'b000, !flag, flag, 2'b10, flag, flag, 3'b000};

    assign {pump_en_n, b_en_n, ser_on_n, par_on_n, par_off_n, dis_en_n, lift_en_n, sense_en_n, tap_w_n, tap_s_n, tap_d_n,
            ready_n} = ~held;

endmodule
