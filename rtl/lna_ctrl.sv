`timescale 1ns / 1ps

// LNA wake sequencer

module lna_ctrl #(
    parameter int FC_CYCLES   = 1,
    parameter int WAKE_CYCLES = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic gs_req,
    output logic pd,
    output logic fc,
    output logic gs,
    output logic ready
);

    localparam int LAST  = (FC_CYCLES > WAKE_CYCLES) ? FC_CYCLES : WAKE_CYCLES;
    localparam int WIDTH = (LAST < 1) ? 1 : $clog2(LAST + 1);

    logic [1:0]       reset_sync;
    logic             reset_n;
    logic             gate_enable;
    logic             gated_clk;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    // Gate the clock
    // The raw en is in the enable, so the edge that registers en is already
    // let through. Holding the gate open until reset is released lets the
    // synchroniser run on the gated clock too.
    assign gate_enable = en | ~pd | ~reset_n;

    sg13g2_lgcp_1 clock_gate (
        .GATE (gate_enable),
        .CLK  (clk),
        .GCLK (gated_clk)
    );

    // Synchronise reset release
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Count edges since wake
    always_comb
        if (pd)
            count_next = '0;
        else if (count == WIDTH'(LAST))
            count_next = count;
        else
            count_next = count + 1'b1;

    // Sequence outputs
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            pd    <= 1'b1;
            fc    <= 1'b0;
            gs    <= 1'b0;
            ready <= 1'b0;
            count <= '0;
        end else if (!en) begin
            pd    <= 1'b1;
            fc    <= 1'b0;
            gs    <= 1'b0;
            ready <= 1'b0;
            count <= '0;
        end else begin
            pd    <= 1'b0;
            fc    <= count_next < WIDTH'(FC_CYCLES);
            ready <= count_next >= WIDTH'(WAKE_CYCLES);
            count <= count_next;

            // Take the gain step at the wake edge only
            if (pd)
                gs <= gs_req;
        end

endmodule
