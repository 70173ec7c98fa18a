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

    logic pd, fc, ready;
    logic short_pd, short_fc, short_ready;

    int failures        = 0;
    int unknown_outputs = 0;

    bit checking      = 1'b0;
    bit model_awake   = 1'b0;
    int model_edges   = 0;
    int model_release = 0;

    int gated_edges   = 0;
    int edges_at_last = 0;
    bit gate_expected = 1'b0;
    bit gate_known    = 1'b0;

    // Run the 100 MHz clock
    always #5 clk = ~clk;

    lna_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .pd    (pd),
        .fc    (fc),
        .ready (ready)
    );

    lna_ctrl #(
        .FC_CYCLES   (SHORT_FC),
        .WAKE_CYCLES (SHORT_WAKE)
    ) dut_short (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .pd    (short_pd),
        .fc    (short_fc),
        .ready (short_ready)
    );

    // Track the expected state
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_release <= 0;
            model_awake   <= 1'b0;
            model_edges   <= 0;
        end else if (model_release < 2) begin
            model_release <= model_release + 1;
        end else if (!en) begin
            model_awake <= 1'b0;
            model_edges <= 0;
        end else if (!model_awake) begin
            model_awake <= 1'b1;
            model_edges <= 0;
        end else begin
            model_edges <= model_edges + 1;
        end

    // Count gated edges
    always @(posedge dut.gated_clk)
        gated_edges++;

    // Compare one instance with the model
    task automatic check_outputs(string name, logic pd_out, logic fc_out, logic ready_out,
                                 int fc_cycles, int wake_cycles);
        logic [2:0] seen;
        logic [2:0] want;

        seen = {pd_out, fc_out, ready_out};
        want = {!model_awake,
                model_awake && model_edges < fc_cycles,
                model_awake && model_edges >= wake_cycles};

        for (int i = 0; i < 3; i++)
            if (seen[i] !== 1'b0 && seen[i] !== 1'b1)
                unknown_outputs++;

        if (seen !== want) begin
            failures++;
            $display("FAIL %t %s: pd fc ready = %b, expected %b", $time, name, seen, want);
        end
    endtask

    // Check every cycle in the low phase
    always @(negedge clk)
        if (checking) begin
            check_outputs("dut", pd, fc, ready, DEFAULT_FC, DEFAULT_WAKE);
            check_outputs("dut_short", short_pd, short_fc, short_ready, SHORT_FC, SHORT_WAKE);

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

        // Assert reset during a wake
        $display("tb_lna_ctrl: reset during a wake");
        hold_enable(1'b1, 7);
        @(posedge clk);
        #2 rst_n = 1'b0;
        #1;
        if (pd !== 1'b1 || fc !== 1'b0 || ready !== 1'b0) begin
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
