`timescale 1ns / 1ps

// LNA wake sequencer

module lna_ctrl #(
    parameter int FC_CYCLES   = 1,
    parameter int WAKE_CYCLES = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic ch1_en,
    input  logic ch2_en,
    input  logic gs_req,
    output logic pd1,
    output logic fc1,
    output logic gs1,
    output logic pd2,
    output logic fc2,
    output logic gs2,
    output logic ready
);

    localparam int LAST  = (FC_CYCLES > WAKE_CYCLES) ? FC_CYCLES : WAKE_CYCLES;
    localparam int WIDTH = (LAST < 1) ? 1 : $clog2(LAST + 1);

    logic [1:0]       reset_sync;
    logic             reset_n;
    logic             gate_enable;
    logic             gated_clk;
    logic             asleep;
    logic             awake1;
    logic             awake2;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    // Gate the clock
    // The raw en is in the enable, so the edge that registers en is already
    // let through. Holding the gate open until reset is released lets the
    // synchroniser run on the gated clock too.
    assign gate_enable = en | ~asleep | ~reset_n;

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
        if (asleep)
            count_next = '0;
        else if (count == WIDTH'(LAST))
            count_next = count;
        else
            count_next = count + 1'b1;

    // Select the channels at the wake edge
    // asleep is still high at the wake edge, so the channel enables are read
    // there and pd1 and pd2 hold the selection for the rest of the frame.
    assign awake1 = asleep ? ch1_en : ~pd1;
    assign awake2 = asleep ? ch2_en : ~pd2;

    // Sequence outputs
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            asleep <= 1'b1;
            pd1    <= 1'b1;
            fc1    <= 1'b0;
            gs1    <= 1'b0;
            pd2    <= 1'b1;
            fc2    <= 1'b0;
            gs2    <= 1'b0;
            ready  <= 1'b0;
            count  <= '0;
        end else if (!en) begin
            asleep <= 1'b1;
            pd1    <= 1'b1;
            fc1    <= 1'b0;
            gs1    <= 1'b0;
            pd2    <= 1'b1;
            fc2    <= 1'b0;
            gs2    <= 1'b0;
            ready  <= 1'b0;
            count  <= '0;
        end else begin
            asleep <= 1'b0;
            pd1    <= ~awake1;
            fc1    <= awake1 && count_next < WIDTH'(FC_CYCLES);
            pd2    <= ~awake2;
            fc2    <= awake2 && count_next < WIDTH'(FC_CYCLES);
            ready  <= count_next >= WIDTH'(WAKE_CYCLES);
            count  <= count_next;

            // Take the gain step at the wake edge only
            if (asleep) begin
                gs1 <= gs_req && ch1_en;
                gs2 <= gs_req && ch2_en;
            end
        end

endmodule
