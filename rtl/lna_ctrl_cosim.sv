`timescale 1ns / 1ps

// Top level for d_cosim

// d_cosim starts every output at 0 and holds it there through the operating
// point, before Icarus has run. Exporting awake instead of pd makes that
// start look like power-down. The subcircuit inverts it back on its port.
module lna_ctrl_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic awake,
    output logic fc,
    output logic ready
);

    logic pd;

    lna_ctrl sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .pd    (pd),
        .fc    (fc),
        .ready (ready)
    );

    assign awake = ~pd;

endmodule
