`timescale 1ns / 1ps

// Self-checking testbench for lna_ctrl

module tb_lna_ctrl;

    localparam int DEFAULT_FC   = 1;
    localparam int DEFAULT_WAKE = 10;
    localparam int SHORT_FC     = 2;
    localparam int SHORT_WAKE   = 5;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic en    = 1'b0;

    // Hold gs_req high from the start, so reset must keep gs low against it
    logic gs_req = 1'b1;

    logic pd, fc, gs, ready;
    logic short_pd, short_fc, short_gs, short_ready;

    int failures        = 0;
    int unknown_outputs = 0;

    bit checking      = 1'b0;
    bit model_awake   = 1'b0;
    bit model_gs      = 1'b0;
    int model_edges   = 0;
    int model_release = 0;

    int gated_edges   = 0;
    int edges_at_last = 0;
    bit gate_expected = 1'b0;
    bit gate_known    = 1'b0;

    // Run the 100 MHz clock
    always #5 clk = ~clk;

    lna_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .gs_req (gs_req),
        .pd     (pd),
        .fc     (fc),
        .gs     (gs),
        .ready  (ready)
    );

    lna_ctrl #(
        .FC_CYCLES   (SHORT_FC),
        .WAKE_CYCLES (SHORT_WAKE)
    ) dut_short (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .gs_req (gs_req),
        .pd     (short_pd),
        .fc     (short_fc),
        .gs     (short_gs),
        .ready  (short_ready)
    );

    // Track the expected state
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_release <= 0;
            model_awake   <= 1'b0;
            model_edges   <= 0;
            model_gs      <= 1'b0;
        end else if (model_release < 2) begin
            model_release <= model_release + 1;
        end else if (!en) begin
            model_awake <= 1'b0;
            model_edges <= 0;
            model_gs    <= 1'b0;
        end else if (!model_awake) begin
            model_awake <= 1'b1;
            model_edges <= 0;
            model_gs    <= gs_req;
        end else begin
            model_edges <= model_edges + 1;
        end

    // Count gated edges
    always @(posedge dut.gated_clk)
        gated_edges++;

    // Compare one instance with the model
    task automatic check_outputs(string name, logic pd_out, logic fc_out, logic gs_out,
                                 logic ready_out, int fc_cycles, int wake_cycles);
        logic [3:0] seen;
        logic [3:0] want;

        seen = {pd_out, fc_out, gs_out, ready_out};
        want = {!model_awake,
                model_awake && model_edges < fc_cycles,
                model_gs,
                model_awake && model_edges >= wake_cycles};

        for (int i = 0; i < 4; i++)
            if (seen[i] !== 1'b0 && seen[i] !== 1'b1)
                unknown_outputs++;

        if (seen !== want) begin
            failures++;
            $display("FAIL %t %s: pd fc gs ready = %b, expected %b", $time, name, seen, want);
        end
    endtask

    // Check every cycle in the low phase
    always @(negedge clk)
        if (checking) begin
            check_outputs("dut", pd, fc, gs, ready, DEFAULT_FC, DEFAULT_WAKE);
            check_outputs("dut_short", short_pd, short_fc, short_gs, short_ready,
                          SHORT_FC, SHORT_WAKE);

            // The next rising edge must pass the gate exactly when the sequencer is busy.
            if (gate_known && (gated_edges != edges_at_last) != gate_expected) begin
                failures++;
                $display("FAIL %t: gated clock %s", $time,
                         gate_expected ? "missed an edge" : "ran while idle");
            end
            edges_at_last = gated_edges;
            gate_expected = en || model_awake || model_release < 2 || !rst_n;
            gate_known    = 1'b1;
        end

    // Hold en for a number of cycles
    task automatic hold_enable(bit level, int cycles);
        @(posedge clk);
        en <= level;
        repeat (cycles - 1) @(posedge clk);
    endtask

    // Check pd and gs of both instances in the next low phase
    // These checks name the gain-step case that failed, on top of the model
    // comparison, which runs in the same low phase.
    task automatic expect_gain(string what, logic want_pd, logic want_gs);
        @(negedge clk);
        if ({pd, gs} !== {want_pd, want_gs} || {short_pd, short_gs} !== {want_pd, want_gs}) begin
            failures++;
            $display("FAIL %t %s: pd gs = %b %b, short pd gs = %b %b, expected %b %b", $time,
                     what, pd, gs, short_pd, short_gs, want_pd, want_gs);
        end
    endtask

    // Toggle gs_req at each of a number of edges
    task automatic toggle_request(int cycles);
        repeat (cycles) begin
            @(posedge clk);
            gs_req <= ~gs_req;
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Assert reset with the clock running
        $display("tb_lna_ctrl: reset with the clock running");
        #2 rst_n = 1'b0;
        checking = 1'b1;
        repeat (5) @(posedge clk);

        // Release reset between edges
        #3 rst_n = 1'b1;
        $display("tb_lna_ctrl: idle after reset");
        expect_gain("gs after reset", 1'b1, 1'b0);
        repeat (10) @(posedge clk);

        // Wake for 30 cycles
        $display("tb_lna_ctrl: en high for 30 cycles");
        hold_enable(1'b1, 30);
        hold_enable(1'b0, 10);

        // Drop en before ready
        $display("tb_lna_ctrl: en low for one cycle during the wake");
        hold_enable(1'b1, 6);
        hold_enable(1'b0, 1);
        hold_enable(1'b1, 20);
        hold_enable(1'b0, 5);

        // Drop en after ready
        $display("tb_lna_ctrl: en low for two cycles after ready");
        hold_enable(1'b1, 15);
        hold_enable(1'b0, 2);
        hold_enable(1'b1, 12);
        hold_enable(1'b0, 5);

        // Power down with gs_req high
        $display("tb_lna_ctrl: gs_req high in power-down");
        @(posedge clk);
        gs_req <= 1'b1;
        repeat (5) @(posedge clk);
        expect_gain("power-down with gs_req high", 1'b1, 1'b0);

        // Wake with gs_req high
        // en rises after this edge, so the next edge is the wake edge. gs_req
        // changes just after the wake edge and then at every edge.
        $display("tb_lna_ctrl: frame with gs_req high at the wake edge");
        @(posedge clk);
        en <= 1'b1;
        @(posedge clk);
        gs_req <= 1'b0;
        expect_gain("wake edge with gs_req high", 1'b0, 1'b1);
        toggle_request(7);
        expect_gain("gs_req toggling in a high-gain-step frame", 1'b0, 1'b1);

        // Drop en with gs_req high
        @(posedge clk);
        en     <= 1'b0;
        gs_req <= 1'b1;
        expect_gain("gs before en falls", 1'b0, 1'b1);
        expect_gain("gs falling with pd", 1'b1, 1'b0);
        repeat (3) @(posedge clk);

        // Wake with gs_req low
        $display("tb_lna_ctrl: frame with gs_req low at the wake edge");
        @(posedge clk);
        en     <= 1'b1;
        gs_req <= 1'b0;
        @(posedge clk);
        gs_req <= 1'b1;
        expect_gain("wake edge with gs_req low", 1'b0, 1'b0);
        toggle_request(8);
        expect_gain("gs_req toggling in a low-gain-step frame", 1'b0, 1'b0);

        // Take a new request at each wake
        $display("tb_lna_ctrl: gs_req changed while en is low between frames");
        @(posedge clk);
        en     <= 1'b0;
        gs_req <= 1'b1;
        expect_gain("gs low before the gap", 1'b0, 1'b0);
        @(posedge clk);
        en <= 1'b1;
        expect_gain("gs in the one-cycle gap", 1'b1, 1'b0);
        expect_gain("second wake edge with gs_req high", 1'b0, 1'b1);
        toggle_request(4);
        hold_enable(1'b0, 5);
        expect_gain("power-down after the second frame", 1'b1, 1'b0);

        // Assert reset during a wake
        // gs_req is high here, so gs is high when reset falls.
        $display("tb_lna_ctrl: reset during a wake");
        hold_enable(1'b1, 7);
        @(posedge clk);
        #2 rst_n = 1'b0;
        #1;
        if (pd !== 1'b1 || fc !== 1'b0 || gs !== 1'b0 || ready !== 1'b0) begin
            failures++;
            $display("FAIL %t: reset did not act at once", $time);
        end
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (15) @(posedge clk);
        hold_enable(1'b0, 5);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
