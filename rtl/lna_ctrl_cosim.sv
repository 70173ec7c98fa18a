`timescale 1ns / 1ps

// Top level for d_cosim

// d_cosim starts every output at 0 and holds it there through the operating
// point, before Icarus has run. With the outputs exported as they are, that
// start reads as both channels awake with fast-charge and the gain step off,
// which the wake-up bench takes as each collector current's final value.
// Reset then raises pd1 and pd2 at the first clock edge of the transient.
module lna_ctrl_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic ch1_en,
    input  logic ch2_en,
    input  logic gs_req,
    input  logic auto_gs,
    input  logic sat1,
    input  logic sat2,
    output logic pd1,
    output logic fc1,
    output logic gs1,
    output logic pd2,
    output logic fc2,
    output logic gs2,
    output logic ready,
    output logic ovl1,
    output logic ovl2
);

    lna_ctrl sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .ch1_en  (ch1_en),
        .ch2_en  (ch2_en),
        .gs_req  (gs_req),
        .auto_gs (auto_gs),
        .sat1    (sat1),
        .sat2    (sat2),
        .pd1     (pd1),
        .fc1     (fc1),
        .gs1     (gs1),
        .pd2     (pd2),
        .fc2     (fc2),
        .gs2     (gs2),
        .ready   (ready),
        .ovl1    (ovl1),
        .ovl2    (ovl2)
    );

endmodule
