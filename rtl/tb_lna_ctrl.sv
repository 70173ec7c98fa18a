`timescale 1ns / 1ps

// Self-checking testbench for lna_ctrl

module tb_lna_ctrl;

    localparam int DEFAULT_FC   = 1;
    localparam int DEFAULT_WAKE = 10;
    localparam int DEFAULT_HOLD = 4;
    localparam int SHORT_FC     = 2;
    localparam int SHORT_WAKE   = 5;
    localparam int SHORT_HOLD   = 2;

    localparam logic [2:0] ASLEEP = 3'b100;

    // Gain steps expected in dut (bit 0) and dut_short (bit 1)
    localparam bit [1:0] HIGH = 2'b00;
    localparam bit [1:0] LOW  = 2'b11;

    // Comparator timing relative to the wake edge, in a frame of 16 edges
    typedef enum {
        SAT_NONE,
        SAT_LEVEL,
        SAT_EARLY,
        SAT_ACROSS,
        SAT_LONG,
        SAT_SHORT,
        SAT_LAST,
        SAT_AFTER
    } sat_timing;

    logic clk    = 1'b0;
    logic rst_n  = 1'b1;
    logic en     = 1'b0;
    logic ch1_en = 1'b1;
    logic ch2_en = 1'b1;

    // Hold gs_req high from the start, so reset must keep gs1 and gs2 low against it
    logic gs_req = 1'b1;

    logic auto_gs    = 1'b0;
    logic sat1_pulse = 1'b0;
    logic sat2_pulse = 1'b0;
    logic sat1_level = 1'b0;
    logic sat1, sat2;

    logic pd1, fc1, gs1, pd2, fc2, gs2, ready, ovl1, ovl2;
    logic short_pd1, short_fc1, short_gs1, short_pd2, short_fc2, short_gs2, short_ready;
    logic short_ovl1, short_ovl2;

    int failures        = 0;
    int unknown_outputs = 0;

    bit checking      = 1'b0;
    bit model_awake   = 1'b0;
    bit model_one     = 1'b0;
    bit model_two     = 1'b0;
    int model_edges   = 0;
    int model_release = 0;
    int model_tail    = 0;

    // Model state of each instance, dut first
    bit       model_gs    [2];
    bit [1:0] model_flag  [2];
    bit [1:0] model_seen  [2];
    bit [1:0] model_ovl   [2];
    bit       model_hold  [2];
    int       model_quiet [2];
    bit [1:0] model_ended = 2'b00;

    // Last frame's flags as ovl shows them, for the named checks
    bit [1:0] shown_ovl = 2'b00;

    // Comparator pulse requested by a frame
    event     pulse_start;
    realtime  pulse_delay;
    realtime  pulse_width;
    bit [1:0] pulse_channels;

    int gated_edges   = 0;
    int edges_at_last = 0;
    bit gate_expected = 1'b0;
    bit gate_known    = 1'b0;

    // Run the 100 MHz clock
    always #5 clk = ~clk;

    assign sat1 = sat1_pulse | sat1_level;
    assign sat2 = sat2_pulse;

    lna_ctrl dut (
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

    lna_ctrl #(
        .FC_CYCLES   (SHORT_FC),
        .WAKE_CYCLES (SHORT_WAKE),
        .HOLD_FRAMES (SHORT_HOLD)
    ) dut_short (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .ch1_en  (ch1_en),
        .ch2_en  (ch2_en),
        .gs_req  (gs_req),
        .auto_gs (auto_gs),
        .sat1    (sat1),
        .sat2    (sat2),
        .pd1     (short_pd1),
        .fc1     (short_fc1),
        .gs1     (short_gs1),
        .pd2     (short_pd2),
        .fc2     (short_fc2),
        .gs2     (short_gs2),
        .ready   (short_ready),
        .ovl1    (short_ovl1),
        .ovl2    (short_ovl2)
    );

    // Name the parameters of each instance
    function automatic int fc_of(int unit);
        return unit == 0 ? DEFAULT_FC : SHORT_FC;
    endfunction

    function automatic int wake_of(int unit);
        return unit == 0 ? DEFAULT_WAKE : SHORT_WAKE;
    endfunction

    function automatic int hold_of(int unit);
        return unit == 0 ? DEFAULT_HOLD : SHORT_HOLD;
    endfunction

    // Track the expected state
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_release <= 0;
            model_awake   <= 1'b0;
            model_one     <= 1'b0;
            model_two     <= 1'b0;
            model_edges   <= 0;
            for (int unit = 0; unit < 2; unit++) begin
                model_gs[unit]   <= 1'b0;
                model_flag[unit] <= 2'b00;
            end
        end else if (model_release < 2) begin
            model_release <= model_release + 1;
        end else if (!en) begin
            model_awake <= 1'b0;
            model_one   <= 1'b0;
            model_two   <= 1'b0;
            model_edges <= 0;
            for (int unit = 0; unit < 2; unit++)
                model_gs[unit] <= 1'b0;
        end else if (!model_awake) begin
            model_awake <= 1'b1;
            model_one   <= ch1_en;
            model_two   <= ch2_en;
            model_edges <= 0;
            for (int unit = 0; unit < 2; unit++) begin
                model_gs[unit]   <= gs_req || (auto_gs && model_hold[unit]);
                model_flag[unit] <= 2'b00;
            end
        end else begin
            model_edges <= model_edges + 1;
        end

    // Expect a channel armed once it is awake and ready has risen
    function automatic bit model_armed(int unit, bit selected);
        return model_awake && selected && model_edges >= wake_of(unit);
    endfunction

    // Set the model flags from sat while armed, at any time
    always @(sat1 or sat2 or model_awake or model_one or model_two or model_edges)
        for (int unit = 0; unit < 2; unit++) begin
            if (sat1 && model_armed(unit, model_one))
                model_flag[unit][0] = 1'b1;
            if (sat2 && model_armed(unit, model_two))
                model_flag[unit][1] = 1'b1;
        end

    // Track the frame results and the gain policy
    // A frame's flags are taken at the edge at which en is seen low and
    // reach ovl two edges later. The frame counts as quiet at its end, and
    // an overload sets the hold at the third edge. A wake edge before that
    // edge therefore sees the ended frame as quiet.
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_tail  <= 0;
            model_ended <= 2'b00;
            for (int unit = 0; unit < 2; unit++) begin
                model_seen[unit]  <= 2'b00;
                model_ovl[unit]   <= 2'b00;
                model_hold[unit]  <= 1'b0;
                model_quiet[unit] <= 0;
            end
        end else if (model_release >= 2) begin
            if (!en && model_awake) begin
                model_tail  <= 3;
                model_ended <= {model_two, model_one};
                for (int unit = 0; unit < 2; unit++) begin
                    model_seen[unit] <= model_flag[unit];
                    if (!model_one && !model_two) begin
                        // A frame with no channel awake leaves the policy alone
                    end else if (!model_gs[unit] || model_quiet[unit] + 1 == hold_of(unit)) begin
                        model_hold[unit]  <= 1'b0;
                        model_quiet[unit] <= 0;
                    end else begin
                        model_quiet[unit] <= model_quiet[unit] + 1;
                    end
                end
            end else if (model_tail > 0) begin
                model_tail <= model_tail - 1;
            end

            for (int unit = 0; unit < 2; unit++) begin
                if (model_tail == 2)
                    model_ovl[unit] <= model_seen[unit] & model_ended;
                if (model_tail == 1 && model_ovl[unit] != 2'b00) begin
                    model_hold[unit]  <= 1'b1;
                    model_quiet[unit] <= 0;
                end
            end
        end

    // Pulse sat on request, at a time not aligned to the clock
    always @(pulse_start) begin
        #(pulse_delay);
        sat1_pulse = pulse_channels[0];
        sat2_pulse = pulse_channels[1];
        #(pulse_width);
        sat1_pulse = 1'b0;
        sat2_pulse = 1'b0;
    end

    // Count gated edges
    always @(posedge dut.gated_clk)
        gated_edges++;

    // Expect pd, fc and gs of one channel
    function automatic logic [2:0] channel_model(int unit, bit selected);
        bit awake;

        awake = model_awake && selected;
        return {!awake, awake && model_edges < fc_of(unit), awake && model_gs[unit]};
    endfunction

    // Count unknown bits
    function automatic int unknown_bits(logic [8:0] seen);
        int count = 0;

        for (int i = 0; i < 9; i++)
            if (seen[i] !== 1'b0 && seen[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // Compare one instance with the model
    task automatic check_outputs(string name, int unit, logic [8:0] seen);
        logic [8:0] want;

        want = {channel_model(unit, model_one), channel_model(unit, model_two),
                model_awake && model_edges >= wake_of(unit), model_ovl[unit][0], model_ovl[unit][1]};
        unknown_outputs += unknown_bits(seen);

        if (seen !== want) begin
            failures++;
            $display("FAIL %t %s: pd1 fc1 gs1 pd2 fc2 gs2 ready ovl1 ovl2 = %b, expected %b",
                     $time, name, seen, want);
        end
    endtask

    // Check every cycle in the low phase
    always @(negedge clk)
        if (checking) begin
            check_outputs("dut", 0, {pd1, fc1, gs1, pd2, fc2, gs2, ready, ovl1, ovl2});
            check_outputs("dut_short", 1,
                          {short_pd1, short_fc1, short_gs1, short_pd2, short_fc2, short_gs2,
                           short_ready, short_ovl1, short_ovl2});

            // The next rising edge must pass the gate exactly when the sequencer is busy.
            if (gate_known && (gated_edges != edges_at_last) != gate_expected) begin
                failures++;
                $display("FAIL %t: gated clock %s", $time,
                         gate_expected ? "missed an edge" : "ran while idle");
            end
            edges_at_last = gated_edges;
            gate_expected = en || model_awake || model_release < 2 || !rst_n || model_tail > 0;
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
        logic [8:0] seen;
        logic [8:0] short_seen;

        seen       = {pd1, fc1, gs1, pd2, fc2, gs2, ready, ovl1, ovl2};
        short_seen = {short_pd1, short_fc1, short_gs1, short_pd2, short_fc2, short_gs2, short_ready,
                      short_ovl1, short_ovl2};
        unknown_outputs += unknown_bits(seen) + unknown_bits(short_seen);
        if (seen !== 9'b100100000 || short_seen !== 9'b100100000) begin
            failures++;
            $display("FAIL %t %s: pd1 fc1 gs1 pd2 fc2 gs2 ready ovl1 ovl2 = %b, short %b, expected 100100000",
                     $time, what, seen, short_seen);
        end
    endtask

    // Check gs and ovl of both channels of both instances in the next low phase
    // want_gs holds {gs2, gs1} of dut and want_short_gs those of dut_short.
    task automatic expect_step(string what, bit [1:0] want_gs, bit [1:0] want_short_gs, bit [1:0] want_ovl);
        @(negedge clk);
        if ({gs2, gs1} !== want_gs || {short_gs2, short_gs1} !== want_short_gs ||
            {ovl2, ovl1} !== want_ovl || {short_ovl2, short_ovl1} !== want_ovl) begin
            failures++;
            $display("FAIL %t %s: gs2 gs1 = %b, short %b, ovl2 ovl1 = %b, short %b, expected %b, short %b, ovl %b",
                     $time, what, {gs2, gs1}, {short_gs2, short_gs1}, {ovl2, ovl1},
                     {short_ovl2, short_ovl1}, want_gs, want_short_gs, want_ovl);
        end
    endtask

    // Expect a low gain step after a number of quiet low-gain frames
    // Each instance is in low gain until it has seen its own HOLD_FRAMES.
    function automatic bit [1:0] low_after(int quiet);
        return {quiet < SHORT_HOLD, quiet < DEFAULT_HOLD};
    endfunction

    // Gain step of each channel for a selection
    function automatic bit [1:0] step_of(bit low, bit [1:0] select);
        return low ? select : 2'b00;
    endfunction

    // Wake a frame with a channel selection
    // en rises after this edge, so the task returns at the wake edge.
    task automatic start_frame(bit [1:0] select);
        @(posedge clk);
        en     <= 1'b1;
        ch1_en <= select[0];
        ch2_en <= select[1];
        @(posedge clk);
    endtask

    // Request a sat pulse on some channels, timed from the wake edge
    task automatic request_pulse(sat_timing timing, bit [1:0] channels);
        case (timing)
            SAT_EARLY:  begin pulse_delay = 12.7;  pulse_width = 20.0; end
            SAT_ACROSS: begin pulse_delay = 32.9;  pulse_width = 90.0; end
            SAT_LONG:   begin pulse_delay = 113.3; pulse_width = 23.3; end
            SAT_SHORT:  begin pulse_delay = 117.7; pulse_width = 2.0;  end
            SAT_LAST:   begin pulse_delay = 156.4; pulse_width = 2.0;  end
            SAT_AFTER:  begin pulse_delay = 162.6; pulse_width = 2.0;  end
            default:    return;
        endcase
        pulse_channels = channels;
        -> pulse_start;
    endtask

    // Run one frame of the automatic gain step and check it
    // The frame is 16 edges long and en is seen low at edge 16. sat is
    // pulsed on the overload channels with the given timing, or held by the
    // caller with SAT_LEVEL. A pulse counts if it comes while the channel is
    // awake and ready is high, or overlaps that time. ovl must hold the last
    // frame's flags through the frame and for one edge after its end, and
    // change to this frame's at the second. With flip_auto, auto_gs is
    // inverted just after the wake edge and toggled ten more times.
    task automatic step_frame(string name, bit [1:0] select, bit [1:0] overload, sat_timing timing,
                              bit [1:0] want_low, bit flip_auto = 1'b0);
        bit [1:0] want_ovl;
        bit [1:0] want_gs;
        bit [1:0] want_short_gs;

        want_ovl      = (timing == SAT_NONE || timing == SAT_EARLY || timing == SAT_AFTER) ?
                        2'b00 : overload & select;
        want_gs       = step_of(want_low[0], select);
        want_short_gs = step_of(want_low[1], select);

        $display("tb_lna_ctrl: %s", name);
        start_frame(select);
        request_pulse(timing, overload);
        if (flip_auto)
            auto_gs <= ~auto_gs;
        expect_step({name, ", wake edge"}, want_gs, want_short_gs, shown_ovl);

        for (int edge_count = 1; edge_count < 15; edge_count++) begin
            @(posedge clk);
            if (flip_auto && edge_count <= 10)
                auto_gs <= ~auto_gs;
        end
        expect_step({name, ", inside the frame"}, want_gs, want_short_gs, shown_ovl);

        @(posedge clk);
        en <= 1'b0;
        expect_step({name, ", before en falls"}, want_gs, want_short_gs, shown_ovl);
        expect_step({name, ", frame end"}, 2'b00, 2'b00, shown_ovl);
        expect_step({name, ", first edge of the tail"}, 2'b00, 2'b00, shown_ovl);
        expect_step({name, ", ovl at the second edge of the tail"}, 2'b00, 2'b00, want_ovl);
        expect_step({name, ", third edge of the tail"}, 2'b00, 2'b00, want_ovl);
        shown_ovl = want_ovl;
    endtask

    // Clear the gain policy with a quiet high-gain frame
    task automatic clear_hold(string name);
        auto_gs <= 1'b0;
        step_frame({name, ", quiet high-gain frame clears the hold"}, 2'b11, 2'b00, SAT_NONE, HIGH);
        auto_gs <= 1'b1;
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

        // Step the gain automatically from here on
        @(posedge clk);
        gs_req  <= 1'b0;
        auto_gs <= 1'b1;
        repeat (3) @(posedge clk);

        // Stay in high gain without overload
        step_frame("no overload", 2'b11, 2'b00, SAT_NONE, HIGH);
        step_frame("no overload, next frame stays in high gain", 2'b11, 2'b00, SAT_NONE, HIGH);

        // Ignore sat before ready
        step_frame("sat during the wake-up before ready", 2'b11, 2'b11, SAT_EARLY, HIGH);
        step_frame("sat before ready, next frame stays in high gain", 2'b11, 2'b00, SAT_NONE, HIGH);

        // Step down after an overload in high gain
        step_frame("overload in a high-gain frame", 2'b11, 2'b01, SAT_LONG, HIGH);
        step_frame("overload in a high-gain frame, next frame in low gain", 2'b11, 2'b00, SAT_NONE, LOW);
        clear_hold("overload in a high-gain frame");

        // Keep a pulse of 2 ns
        step_frame("2 ns pulse of sat", 2'b11, 2'b11, SAT_SHORT, HIGH);
        step_frame("2 ns pulse, next frame in low gain", 2'b11, 2'b00, SAT_NONE, LOW);
        clear_hold("2 ns pulse");

        // Count a pulse in the last cycle and ignore one just after the end
        step_frame("sat in the last clock cycle of a frame", 2'b11, 2'b01, SAT_LAST, HIGH);
        step_frame("sat in the last cycle, next frame in low gain", 2'b11, 2'b00, SAT_NONE, LOW);
        clear_hold("sat in the last cycle");
        step_frame("sat just after the frame end", 2'b11, 2'b11, SAT_AFTER, HIGH);
        step_frame("sat after the end, next frame stays in high gain", 2'b11, 2'b00, SAT_NONE, HIGH);

        // Set the flag from a sat already high when ready rises
        step_frame("sat high from before ready until after it", 2'b11, 2'b10, SAT_ACROSS, HIGH);
        step_frame("sat across ready, next frame in low gain", 2'b11, 2'b00, SAT_NONE, LOW);
        clear_hold("sat across ready");

        // Restart the quiet count after an overload in low gain
        step_frame("overload in a low-gain frame, first overload", 2'b11, 2'b11, SAT_LONG, HIGH);
        step_frame("overload in a low-gain frame, quiet frame", 2'b11, 2'b00, SAT_NONE, LOW);
        step_frame("overload in a low-gain frame", 2'b11, 2'b10, SAT_SHORT, LOW);
        for (int quiet = 0; quiet <= DEFAULT_HOLD; quiet++)
            step_frame($sformatf("overload in a low-gain frame, quiet frame %0d after it", quiet + 1),
                       2'b11, 2'b00, SAT_NONE, low_after(quiet));

        // Hold low gain through a steady overload
        @(posedge clk);
        #3.7 sat1_level = 1'b1;
        for (int frame = 1; frame <= 12; frame++)
            step_frame($sformatf("steady overload, frame %0d of 12", frame), 2'b11, 2'b01, SAT_LEVEL,
                       frame == 1 ? HIGH : LOW);

        // Return to high gain once the overload ends
        #1.3 sat1_level = 1'b0;
        for (int quiet = 0; quiet <= DEFAULT_HOLD; quiet++)
            step_frame($sformatf("overload ended, quiet frame %0d", quiet + 1), 2'b11, 2'b00, SAT_NONE,
                       low_after(quiet));

        // Take auto_gs at the wake edge only
        // Each of the first three frames is overloaded, so the hold stays set
        // and only auto_gs at the wake edge decides the gain step. The fourth
        // frame is quiet in high gain and clears the hold with auto_gs low.
        step_frame("auto_gs changed inside a frame, overload", 2'b11, 2'b11, SAT_LONG, HIGH);
        auto_gs <= 1'b0;
        step_frame("auto_gs low at the wake edge, raised inside the frame", 2'b11, 2'b11, SAT_LONG, HIGH,
                   1'b1);
        step_frame("auto_gs high at the wake edge, dropped inside the frame", 2'b11, 2'b11, SAT_LONG, LOW,
                   1'b1);
        step_frame("auto_gs low, quiet high-gain frame", 2'b11, 2'b00, SAT_NONE, HIGH);
        auto_gs <= 1'b1;
        step_frame("auto_gs high again, hold cleared by the quiet frame", 2'b11, 2'b00, SAT_NONE, HIGH);

        // Assert reset in the middle of a gain sequence
        step_frame("reset in a gain sequence, overload", 2'b11, 2'b11, SAT_LONG, HIGH);
        step_frame("reset in a gain sequence, quiet low-gain frame", 2'b11, 2'b00, SAT_NONE, LOW);
        $display("tb_lna_ctrl: reset in a gain sequence, reset inside a low-gain frame");
        start_frame(2'b11);
        expect_step("reset in a gain sequence, third frame in low gain", LOW, LOW, 2'b00);
        repeat (12) @(posedge clk);
        #2.4 rst_n = 1'b0;
        #1 expect_reset("reset in a gain sequence");
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        expect_step("reset in a gain sequence, frame after reset in high gain", HIGH, HIGH, 2'b00);
        hold_enable(1'b0, 5);
        step_frame("reset in a gain sequence, high gain after reset", 2'b11, 2'b00, SAT_NONE, HIGH);

        // Assert reset in the tail of an overloaded frame
        step_frame("reset in the tail, quiet frame", 2'b11, 2'b00, SAT_NONE, HIGH);
        $display("tb_lna_ctrl: reset in the tail of an overloaded frame");
        start_frame(2'b11);
        request_pulse(SAT_LONG, 2'b11);
        repeat (15) @(posedge clk);
        en <= 1'b0;
        repeat (2) @(posedge clk);
        #4.1 rst_n = 1'b0;
        #1 expect_reset("reset in the tail of an overloaded frame");
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        expect_step("reset in the tail, ovl cleared", HIGH, HIGH, 2'b00);
        step_frame("reset in the tail, next frame in high gain", 2'b11, 2'b00, SAT_NONE, HIGH);

        // Step both channels on one channel's overload
        step_frame("channel 2 overloaded, channel 1 quiet", 2'b11, 2'b10, SAT_LONG, HIGH);
        step_frame("one channel overloaded, both in low gain", 2'b11, 2'b00, SAT_NONE, LOW);
        clear_hold("one channel overloaded");
        step_frame("channel 1 overloaded, channel 2 quiet", 2'b11, 2'b01, SAT_SHORT, HIGH);
        step_frame("channel 1 overloaded, both in low gain", 2'b11, 2'b00, SAT_NONE, LOW);
        clear_hold("channel 1 overloaded");

        // Hold low gain through overloads in alternating frames
        for (int frame = 1; frame <= 8; frame++)
            step_frame($sformatf("overload in alternating frames, frame %0d", frame), 2'b11,
                       frame % 2 ? 2'b11 : 2'b00, SAT_LONG, frame == 1 ? HIGH : LOW);
        for (int quiet = 1; quiet <= DEFAULT_HOLD; quiet++)
            step_frame($sformatf("alternating overload ended, quiet frame %0d", quiet + 1), 2'b11, 2'b00,
                       SAT_NONE, low_after(quiet));

        // Ignore a sleeping channel
        step_frame("channel 2 asleep with sat2 high", 2'b01, 2'b10, SAT_LONG, HIGH);
        step_frame("channel 2 asleep, next frame stays in high gain", 2'b11, 2'b00, SAT_NONE, HIGH);
        step_frame("no channel awake with sat high", 2'b00, 2'b11, SAT_LONG, HIGH);
        step_frame("no channel awake, next frame stays in high gain", 2'b11, 2'b00, SAT_NONE, HIGH);

        // Count only frames with a channel awake
        // Every frame with no channel awake is overloaded and woken with
        // auto_gs low, so it would set or clear the hold if it counted.
        step_frame("sleeping frames not counted, overload", 2'b11, 2'b11, SAT_LONG, HIGH);
        for (int quiet = 0; quiet <= DEFAULT_HOLD; quiet++) begin
            step_frame($sformatf("sleeping frames not counted, channel 1 alone, quiet frame %0d", quiet + 1),
                       2'b01, 2'b10, SAT_LONG, low_after(quiet));
            if (quiet < DEFAULT_HOLD) begin
                auto_gs <= 1'b0;
                step_frame("sleeping frames not counted, no channel awake", 2'b00, 2'b11, SAT_SHORT, HIGH);
                auto_gs <= 1'b1;
            end
        end

        // Take an overload before a two-cycle gap one frame late
        // The second frame wakes before the first frame's flags have crossed,
        // so it is woken in high gain and ovl changes at its wake edge. It is
        // overloaded too, since a quiet frame woken in high gain would clear
        // the hold again.
        $display("tb_lna_ctrl: overload before a two-cycle gap");
        start_frame(2'b11);
        request_pulse(SAT_LONG, 2'b11);
        expect_step("two-cycle gap, first frame", HIGH, HIGH, shown_ovl);
        repeat (15) @(posedge clk);
        en <= 1'b0;
        repeat (2) @(posedge clk);
        en <= 1'b1;
        @(posedge clk);
        request_pulse(SAT_LONG, 2'b11);
        expect_step("two-cycle gap, second frame woken in high gain", HIGH, HIGH, 2'b11);
        repeat (15) @(posedge clk);
        en <= 1'b0;
        repeat (4) @(posedge clk);
        expect_step("two-cycle gap, second frame's flags", 2'b00, 2'b00, 2'b11);
        shown_ovl = 2'b11;
        step_frame("two-cycle gap, third frame in low gain", 2'b11, 2'b00, SAT_NONE, LOW);
        clear_hold("two-cycle gap");

        // Show each frame's flags on ovl1 and ovl2 until the next frame's end
        step_frame("ovl timing, channel 1 overloaded", 2'b11, 2'b01, SAT_SHORT, HIGH);
        step_frame("ovl timing, channel 2 overloaded", 2'b11, 2'b10, SAT_SHORT, LOW);
        step_frame("ovl timing, channel 1 alone and overloaded", 2'b01, 2'b11, SAT_LONG, LOW);
        step_frame("ovl timing, quiet frame", 2'b11, 2'b00, SAT_NONE, LOW);
        clear_hold("ovl timing");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
