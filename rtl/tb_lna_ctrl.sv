`timescale 1ns / 1ps

// Self-checking testbench for lna_ctrl

module tb_lna_ctrl;

    localparam int DEFAULT_FC   = 1;
    localparam int DEFAULT_WAKE = 10;
    localparam int SHORT_FC     = 2;
    localparam int SHORT_WAKE   = 5;

    localparam logic [2:0] ASLEEP = 3'b100;

    logic clk    = 1'b0;
    logic rst_n  = 1'b1;
    logic en     = 1'b0;
    logic ch1_en = 1'b1;
    logic ch2_en = 1'b1;

    // Hold gs_req high from the start, so reset must keep gs1 and gs2 low against it
    logic gs_req = 1'b1;

    logic pd1, fc1, gs1, pd2, fc2, gs2, ready;
    logic short_pd1, short_fc1, short_gs1, short_pd2, short_fc2, short_gs2, short_ready;

    int failures        = 0;
    int unknown_outputs = 0;

    bit checking      = 1'b0;
    bit model_awake   = 1'b0;
    bit model_one     = 1'b0;
    bit model_two     = 1'b0;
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
        .ch1_en (ch1_en),
        .ch2_en (ch2_en),
        .gs_req (gs_req),
        .pd1    (pd1),
        .fc1    (fc1),
        .gs1    (gs1),
        .pd2    (pd2),
        .fc2    (fc2),
        .gs2    (gs2),
        .ready  (ready)
    );

    lna_ctrl #(
        .FC_CYCLES   (SHORT_FC),
        .WAKE_CYCLES (SHORT_WAKE)
    ) dut_short (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .ch1_en (ch1_en),
        .ch2_en (ch2_en),
        .gs_req (gs_req),
        .pd1    (short_pd1),
        .fc1    (short_fc1),
        .gs1    (short_gs1),
        .pd2    (short_pd2),
        .fc2    (short_fc2),
        .gs2    (short_gs2),
        .ready  (short_ready)
    );

    // Track the expected state
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_release <= 0;
            model_awake   <= 1'b0;
            model_one     <= 1'b0;
            model_two     <= 1'b0;
            model_edges   <= 0;
            model_gs      <= 1'b0;
        end else if (model_release < 2) begin
            model_release <= model_release + 1;
        end else if (!en) begin
            model_awake <= 1'b0;
            model_one   <= 1'b0;
            model_two   <= 1'b0;
            model_edges <= 0;
            model_gs    <= 1'b0;
        end else if (!model_awake) begin
            model_awake <= 1'b1;
            model_one   <= ch1_en;
            model_two   <= ch2_en;
            model_edges <= 0;
            model_gs    <= gs_req;
        end else begin
            model_edges <= model_edges + 1;
        end

    // Count gated edges
    always @(posedge dut.gated_clk)
        gated_edges++;

    // Expect pd, fc and gs of one channel
    function automatic logic [2:0] channel_model(bit selected, int fc_cycles);
        bit awake;

        awake = model_awake && selected;
        return {!awake, awake && model_edges < fc_cycles, awake && model_gs};
    endfunction

    // Count unknown bits
    function automatic int unknown_bits(logic [6:0] seen);
        int count = 0;

        for (int i = 0; i < 7; i++)
            if (seen[i] !== 1'b0 && seen[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // Compare one instance with the model
    task automatic check_outputs(string name, logic [6:0] seen, int fc_cycles, int wake_cycles);
        logic [6:0] want;

        want = {channel_model(model_one, fc_cycles), channel_model(model_two, fc_cycles),
                model_awake && model_edges >= wake_cycles};
        unknown_outputs += unknown_bits(seen);

        if (seen !== want) begin
            failures++;
            $display("FAIL %t %s: pd1 fc1 gs1 pd2 fc2 gs2 ready = %b, expected %b",
                     $time, name, seen, want);
        end
    endtask

    // Check every cycle in the low phase
    always @(negedge clk)
        if (checking) begin
            check_outputs("dut", {pd1, fc1, gs1, pd2, fc2, gs2, ready}, DEFAULT_FC, DEFAULT_WAKE);
            check_outputs("dut_short",
                          {short_pd1, short_fc1, short_gs1, short_pd2, short_fc2, short_gs2,
                           short_ready},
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

    // Check pd and gs of both channels of both instances in the next low phase
    // These checks name the gain-step case that failed, on top of the model
    // comparison, which runs in the same low phase.
    task automatic expect_gain(string what, logic want_pd, logic want_gs);
        logic [3:0] want;

        want = {want_pd, want_gs, want_pd, want_gs};
        @(negedge clk);
        if ({pd1, gs1, pd2, gs2} !== want || {short_pd1, short_gs1, short_pd2, short_gs2} !== want) begin
            failures++;
            $display("FAIL %t %s: pd1 gs1 pd2 gs2 = %b %b %b %b, short %b %b %b %b, expected %b %b",
                     $time, what, pd1, gs1, pd2, gs2, short_pd1, short_gs1, short_pd2, short_gs2,
                     want_pd, want_gs);
        end
    endtask

    // Check pd, fc and gs of each channel of both instances in the next low phase
    // fc differs between the instances at the edge after the wake edge, so
    // these checks are made at the wake edge or two edges after it or later.
    task automatic expect_channels(string what, logic [2:0] want_one, logic [2:0] want_two);
        @(negedge clk);
        if ({pd1, fc1, gs1} !== want_one || {pd2, fc2, gs2} !== want_two ||
            {short_pd1, short_fc1, short_gs1} !== want_one ||
            {short_pd2, short_fc2, short_gs2} !== want_two) begin
            failures++;
            $display("FAIL %t %s: pd fc gs = %b %b, short %b %b, expected %b %b", $time, what,
                     {pd1, fc1, gs1}, {pd2, fc2, gs2},
                     {short_pd1, short_fc1, short_gs1}, {short_pd2, short_fc2, short_gs2},
                     want_one, want_two);
        end
    endtask

    // Check ready of both instances now
    task automatic expect_ready(string what, logic want);
        if (ready !== want || short_ready !== want) begin
            failures++;
            $display("FAIL %t %s: ready = %b, short %b, expected %b", $time, what,
                     ready, short_ready, want);
        end
    endtask

    // Check that every output of both instances is known and at its reset value
    task automatic expect_reset(string what);
        logic [6:0] seen;
        logic [6:0] short_seen;

        seen       = {pd1, fc1, gs1, pd2, fc2, gs2, ready};
        short_seen = {short_pd1, short_fc1, short_gs1, short_pd2, short_fc2, short_gs2, short_ready};
        unknown_outputs += unknown_bits(seen) + unknown_bits(short_seen);
        if (seen !== 7'b1001000 || short_seen !== 7'b1001000) begin
            failures++;
            $display("FAIL %t %s: pd1 fc1 gs1 pd2 fc2 gs2 ready = %b, short %b, expected 1001000",
                     $time, what, seen, short_seen);
        end
    endtask

    // Toggle gs_req at each of a number of edges
    task automatic toggle_request(int cycles);
        repeat (cycles) begin
            @(posedge clk);
            gs_req <= ~gs_req;
        end
    endtask

    // Toggle both channel enables and gs_req at each of a number of edges
    task automatic toggle_inputs(int cycles);
        repeat (cycles) begin
            @(posedge clk);
            ch1_en <= ~ch1_en;
            ch2_en <= ~ch2_en;
            gs_req <= ~gs_req;
        end
    endtask

    // Run one frame with a channel selection and check it against changing inputs
    // The inputs are inverted just after the wake edge and then toggled at
    // every edge, so any of them that reaches the outputs inside the frame
    // shows in the checks.
    task automatic run_frame(string name, bit select_one, bit select_two, bit request);
        logic [2:0] wake_one;
        logic [2:0] wake_two;

        wake_one = select_one ? {2'b01, request} : ASLEEP;
        wake_two = select_two ? {2'b01, request} : ASLEEP;

        $display("tb_lna_ctrl: %s", name);
        @(posedge clk);
        en     <= 1'b1;
        ch1_en <= select_one;
        ch2_en <= select_two;
        gs_req <= request;
        @(posedge clk);
        ch1_en <= ~select_one;
        ch2_en <= ~select_two;
        gs_req <= ~request;
        expect_channels({name, ", wake edge"}, wake_one, wake_two);
        expect_ready({name, ", wake edge"}, 1'b0);

        // Expect fast-charge over by the last toggle
        toggle_inputs(11);
        wake_one[1] = 1'b0;
        wake_two[1] = 1'b0;
        expect_channels({name, ", inputs toggling"}, wake_one, wake_two);
        expect_ready({name, ", inputs toggling"}, 1'b1);

        @(posedge clk);
        en <= 1'b0;
        expect_channels({name, ", before en falls"}, wake_one, wake_two);
        expect_channels({name, ", after en falls"}, ASLEEP, ASLEEP);
        expect_ready({name, ", after en falls"}, 1'b0);
        repeat (3) @(posedge clk);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Assert reset with the clock running
        $display("tb_lna_ctrl: reset with the clock running");
        #2 rst_n = 1'b0;
        checking = 1'b1;
        #1 expect_reset("reset at power-up");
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

        // Select the channels frame by frame
        run_frame("channel 1 alone, gs_req high", 1'b1, 1'b0, 1'b1);
        run_frame("channel 2 alone, gs_req high", 1'b0, 1'b1, 1'b1);
        run_frame("channel 1 alone, gs_req low", 1'b1, 1'b0, 1'b0);
        run_frame("channel 2 alone, gs_req low", 1'b0, 1'b1, 1'b0);
        run_frame("both channels, gs_req high", 1'b1, 1'b1, 1'b1);
        run_frame("both channels, gs_req low", 1'b1, 1'b1, 1'b0);
        run_frame("no channel, gs_req high", 1'b0, 1'b0, 1'b1);
        run_frame("no channel, gs_req low", 1'b0, 1'b0, 1'b0);

        // Take a new selection at each wake
        $display("tb_lna_ctrl: channels swapped while en is low between frames");
        @(posedge clk);
        en     <= 1'b1;
        ch1_en <= 1'b1;
        ch2_en <= 1'b0;
        gs_req <= 1'b1;
        expect_channels("channel 1 before the wake edge", ASLEEP, ASLEEP);
        expect_channels("channel 1 at the wake edge", 3'b011, ASLEEP);
        repeat (3) @(posedge clk);
        en     <= 1'b0;
        ch1_en <= 1'b0;
        ch2_en <= 1'b1;
        expect_channels("channel 1 before the gap", 3'b001, ASLEEP);
        @(posedge clk);
        en <= 1'b1;
        expect_channels("both channels in the one-cycle gap", ASLEEP, ASLEEP);
        expect_channels("channel 2 at the second wake edge", ASLEEP, 3'b011);
        hold_enable(1'b0, 5);
        expect_channels("power-down after the swap", ASLEEP, ASLEEP);

        // Assert reset during a wake of channel 2 alone
        // gs_req is high here, so gs2 is high when reset falls.
        $display("tb_lna_ctrl: reset during a wake of channel 2 alone");
        hold_enable(1'b1, 4);
        @(posedge clk);
        #2 rst_n = 1'b0;
        #1 expect_reset("reset during a wake of channel 2");
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        hold_enable(1'b0, 5);

        // Assert reset during a wake
        // gs_req is high here, so gs1 and gs2 are high when reset falls.
        $display("tb_lna_ctrl: reset during a wake");
        @(posedge clk);
        ch1_en <= 1'b1;
        ch2_en <= 1'b1;
        hold_enable(1'b1, 7);
        @(posedge clk);
        #2 rst_n = 1'b0;
        #1;
        if (pd1 !== 1'b1 || fc1 !== 1'b0 || gs1 !== 1'b0 ||
            pd2 !== 1'b1 || fc2 !== 1'b0 || gs2 !== 1'b0 || ready !== 1'b0) begin
            failures++;
            $display("FAIL %t: reset did not act at once", $time);
        end
        expect_reset("reset during a wake of both channels");
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (15) @(posedge clk);
        hold_enable(1'b0, 5);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
