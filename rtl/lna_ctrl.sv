`timescale 1ns / 1ps

// LNA wake sequencer

module lna_ctrl #(
    parameter int FC_CYCLES   = 1,
    parameter int WAKE_CYCLES = 10,
    parameter int HOLD_FRAMES = 4
) (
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

    localparam int LAST        = (FC_CYCLES > WAKE_CYCLES) ? FC_CYCLES : WAKE_CYCLES;
    localparam int WIDTH       = (LAST < 1) ? 1 : $clog2(LAST + 1);
    localparam int QUIET_WIDTH = (HOLD_FRAMES < 2) ? 1 : $clog2(HOLD_FRAMES);

    // Edges that the gate stays open after the frame end
    localparam logic [1:0] TAIL_EDGES = 2'd3;

    logic [1:0]             reset_sync;
    logic                   reset_n;
    logic                   gate_enable;
    logic                   hold_early_n;
    logic                   hold_n;
    logic                   held_clk;
    logic                   gated_clk;
    logic                   asleep;
    logic                   awake1;
    logic                   awake2;
    logic [WIDTH-1:0]       count;
    logic [WIDTH-1:0]       count_next;
    logic                   step_low;
    logic                   armed1;
    logic                   armed2;
    logic                   set1;
    logic                   set2;
    logic                   flag1;
    logic                   flag2;
    logic                   flag1_sync;
    logic                   flag2_sync;
    logic [1:0]             tail;
    logic                   low_hold;
    logic [QUIET_WIDTH-1:0] quiet;

    // Gate the clock
    // The raw en is in the enable, so the edge that registers en is already
    // let through. Holding the gate open until reset is released lets the
    // synchroniser run on the gated clock too. The raw rst_n opens it as
    // well, so a reset held from power-up, with the registers still unknown,
    // clocks the synchroniser clear. The tail keeps the gate open after a
    // frame until the frame's flags have crossed the synchronisers.
    assign gate_enable = en | ~asleep | ~rst_n | ~reset_n | (tail != 2'd0);

    // Hold the gate's clock input high while the gate is closed
    // The gate's own clock inverters would otherwise switch at 100 MHz
    // through the whole power-down. The enable falls only after the gated
    // edge that launched it, while clk is still high, and a rising enable
    // can only let held_clk fall, so held_clk rises with clk alone. An
    // enable that falls while clk is low, after a glitch of en, must reach
    // the clock gate's latch before held_clk rises, or the gate passes a
    // whole extra edge, so the OR gate's input comes through a delay cell.
    sg13g2_inv_1 hold_invert (
        .A (gate_enable),
        .Y (hold_early_n)
    );

    sg13g2_dlygate4sd3_1 hold_delay (
        .A (hold_early_n),
        .X (hold_n)
    );

    sg13g2_or2_1 clock_hold (
        .A (clk),
        .B (hold_n),
        .X (held_clk)
    );

    sg13g2_lgcp_1 clock_gate (
        .GATE (gate_enable),
        .CLK  (held_clk),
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

    // Decide the gain step for the next wake
    assign step_low = gs_req || (auto_gs && low_hold);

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
                gs1 <= step_low && ch1_en;
                gs2 <= step_low && ch2_en;
            end
        end

    // Arm the overload flags once the channel is ready
    // pd and ready come from registers and never move in opposite directions
    // at one edge, so the arming terms do not glitch.
    assign armed1 = ~pd1 & ready;
    assign armed2 = ~pd2 & ready;
    assign set1   = sat1 & armed1;
    assign set2   = sat2 & armed2;

    // Hold the overload flags
    // The set is asynchronous, so a comparator pulse shorter than a clock
    // period is kept and a level already high at arming sets the flag. The
    // clear is synchronous and comes while the flags are disarmed, at the
    // wake edge or at an edge under reset, before reset_n is released.
    always_ff @(posedge gated_clk or posedge set1)
        if (set1)
            flag1 <= 1'b1;
        else if (!reset_n || (asleep && en))
            flag1 <= 1'b0;

    always_ff @(posedge gated_clk or posedge set2)
        if (set2)
            flag2 <= 1'b1;
        else if (!reset_n || (asleep && en))
            flag2 <= 1'b0;

    // Count the tail
    // The flags are disarmed at the frame end. The first synchroniser stage
    // samples them one edge later, ovl takes them as the second stage at the
    // edge after that, and the policy reads ovl at the third edge.
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n)
            tail <= 2'd0;
        else if (!en && !asleep)
            tail <= TAIL_EDGES;
        else if (tail != 2'd0)
            tail <= tail - 1'b1;

    // Synchronise the flags into ovl
    // A sleeping channel's flag is cleared at the wake edge and never armed,
    // so its ovl reads 0 for that frame.
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            flag1_sync <= 1'b0;
            flag2_sync <= 1'b0;
            ovl1       <= 1'b0;
            ovl2       <= 1'b0;
        end else begin
            flag1_sync <= flag1;
            flag2_sync <= flag2;
            if (tail == 2'd2) begin
                ovl1 <= flag1_sync;
                ovl2 <= flag2_sync;
            end
        end

    // Step the gain policy
    // Each frame with a channel awake counts as quiet at its end, while pd
    // and gs still show how it was woken. An overload overrides that at the
    // third edge of the tail, and since it sets the same state whatever came
    // before, no register has to keep the frame through the tail.
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            low_hold <= 1'b0;
            quiet    <= '0;
        end else if (tail == 2'd1 && (ovl1 || ovl2)) begin
            low_hold <= 1'b1;
            quiet    <= '0;
        end else if (!en && !asleep && !(pd1 && pd2)) begin
            if (!(gs1 || gs2) || quiet == QUIET_WIDTH'(HOLD_FRAMES - 1)) begin
                low_hold <= 1'b0;
                quiet    <= '0;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end

endmodule
