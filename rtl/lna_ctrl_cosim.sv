`timescale 1ns / 1ps

// Top level for d_cosim

// d_cosim starts every output at 0 and holds it there through the operating
// point, before Icarus has run. With the outputs exported as they are, that
// start reads as the chain awake with fast-charge and the gain step off,
// which the wake-up bench takes as each collector current's final value.
// Reset then raises pd at the first clock edge of the transient.
module lna_ctrl_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic gs_req,
    output logic pd,
    output logic fc,
    output logic gs,
    output logic ready
);

    lna_ctrl sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .gs_req (gs_req),
        .pd     (pd),
        .fc     (fc),
        .gs     (gs),
        .ready  (ready)
    );

endmodule
