`timescale 1ns/1ps

// self-checking bench of phonoramp_ctrl around a behavioural model of the channel
module logic_tb;

    localparam real CLOCK_CQ = 0.2;

    logic       clk = 1'b0;
    logic       enable;
    logic       launch = 1'b0;
    logic [4:0] k = 5'd10;
    logic [5:0] code = 6'd0;

    logic       gclk, rst_n, fire_q, fire_fall_q;
    wire        ctrl_bias_en, ctrl_pre, ctrl_cal_arm, ctrl_arm, ctrl_out_en, ctrl_ready, ctrl_trim_limit;
    wire  [7:0] ctrl_trim;
    wire  [5:0] ctrl_tap;
    logic       bias_en, pre, cal_arm, arm, out_en, ready, trim_limit;
    logic [7:0] trim;
    logic [5:0] tap;

    always #5 clk = ~clk;

    // channel model: root clock gate, reset synchroniser and clamps, launch latch, ramp
    // and comparator, samplers
    phonoramp_clock_gate root_gate (.clk(clk), .enable(enable), .gated(gclk));

    logic sync_first;

    always @(posedge gclk or negedge enable)
        if (!enable) {rst_n, sync_first} <= 2'b00;
        else         {rst_n, sync_first} <= {sync_first, 1'b1};

    phonoramp_ctrl dut (
        .clk(gclk), .rst_n(rst_n), .fire_q(fire_q), .fire_fall_q(fire_fall_q), .k(k), .code(code),
        .bias_en(ctrl_bias_en), .pre(ctrl_pre), .cal_arm(ctrl_cal_arm), .arm(ctrl_arm),
        .out_en(ctrl_out_en), .ready(ctrl_ready), .trim_limit(ctrl_trim_limit),
        .trim(ctrl_trim), .tap(ctrl_tap)
    );

    assign {bias_en, pre, cal_arm, arm, out_en, ready, trim_limit, trim, tap} =
        {ctrl_bias_en, ctrl_pre, ctrl_cal_arm, ctrl_arm, ctrl_out_en, ctrl_ready, ctrl_trim_limit,
         ctrl_trim, ctrl_tap} & {21{rst_n}};

    real  scale_ns = 440.0;
    real  latency_ns = 3.0;
    real  return_ns = 0.0;
    logic launch_q = 1'b0;
    logic cal_q = 1'b0;
    logic release_ramp;
    logic fire = 1'b0;
    real  released_at = 0.0;
    int   fire_edges = 0;
    real  fire_rose_at = 0.0;
    real  fire_fell_at = 0.0;

    function automatic real delay_ns(input int trim_code, input int tap_code);
        return latency_ns + (tap_code + 1.5) * scale_ns / (83.0 + trim_code);
    endfunction

    always @(posedge launch or negedge arm)
        if (!arm) launch_q <= 1'b0;
        else      launch_q <= #(CLOCK_CQ) 1'b1;

    always @(posedge gclk or negedge enable)
        if (!enable) cal_q <= 1'b0;
        else         cal_q <= #(CLOCK_CQ) cal_arm;

    assign release_ramp = launch_q | cal_q;

    always @(posedge release_ramp) released_at = $realtime;

    always begin
        @(posedge release_ramp);
        fork : crossing
            begin
                #(delay_ns(trim, tap)) fire = 1'b1;
                fire_edges++;
                fire_rose_at = $realtime;
                @(negedge release_ramp);
            end
            @(negedge release_ramp);
        join_any
        disable crossing;
        if (fire) begin
            if (return_ns > 0.0) #(return_ns);
            fire_fell_at = $realtime;
        end
        fire = 1'b0;
    end

    // With sampler_race set, each sampler's output changes at its clock edge itself, ahead
    // of the controller's gated clock, as a late clock net lets it on transistors.
    bit sampler_race = 1'b0;

    // With sampler_skewed set, both samplers take fire at their own edges, sample_offset_ns
    // from the controller's (negative when the sampler's clock leads), and their outputs follow
    // sampler_cq_ns later. A lead is made as a lag of one period less the lead, so the edge
    // that falls just ahead of controller edge N is edge N-1 delayed.
    bit   sampler_skewed = 1'b0;
    real  sample_offset_ns = 0.0;
    real  sampler_cq_ns = CLOCK_CQ;
    real  sampler_lag_ns = 0.0;
    logic sampler_clk = 1'b0;

    always @(posedge gclk or negedge enable)
        if (!enable)              fire_q <= 1'b0;
        else if (sampler_race)    fire_q = fire;
        else if (!sampler_skewed) fire_q <= #(CLOCK_CQ) fire;

    always @(negedge gclk or negedge enable)
        if (!enable)              fire_fall_q <= 1'b0;
        else if (sampler_race)    fire_fall_q = fire;
        else if (!sampler_skewed) fire_fall_q <= #(CLOCK_CQ) fire;

    always @(gclk) sampler_clk <= #(sampler_lag_ns) gclk;

    always @(posedge sampler_clk) begin : rising_sampler
        logic sample;
        sample = fire;
        #(sampler_cq_ns);
        if (sampler_skewed && enable) fire_q = sample;
    end

    always @(negedge sampler_clk) begin : falling_sampler
        logic sample;
        sample = fire;
        #(sampler_cq_ns);
        if (sampler_skewed && enable) fire_fall_q = sample;
    end

    // OUT behind the HV stage that out_en enables
    wire out = fire & out_en;

    int launches_taken = 0;
    int out_edges = 0;

    always @(posedge launch_q) launches_taken++;
    always @(posedge out) out_edges++;

    // rising edges of the controller's clock since ENABLE rose, and when READY and arm rose
    int  edges_since_enable = 0;
    int  ready_edge = 0;
    real ready_rose_at = -1.0;
    real arm_rose_at = -1.0;

    always @(posedge gclk) edges_since_enable++;

    always @(posedge ready) begin
        ready_edge = edges_since_enable;
        ready_rose_at = $realtime;
    end

    always @(posedge arm) arm_rose_at = $realtime;

    // state encodings of phonoramp_ctrl, read through the hierarchy
    localparam int WAKE = 0, SETTLE = 1, RAMP = 2, HOLD = 3, DONE = 4, LIMIT = 5;
    localparam int OFF = 0, ARMED = 1, PULSE = 2, REARM = 3;

    // bookkeeping
    int failures = 0;
    int checks = 0;
    int reset_unknown_outputs = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    task automatic count_unknown(input logic [20:0] outputs);
        for (int index = 0; index < 21; index++)
            if ($isunknown(outputs[index])) reset_unknown_outputs++;
    endtask

    // what the channel sees through the clamps, whatever the controller holds
    task automatic check_reset_outputs(input string when);
        logic [20:0] outputs;
        outputs = {bias_en, pre, cal_arm, arm, out_en, ready, trim_limit, trim, tap};
        count_unknown(outputs);
        check(!$isunknown(outputs), {"known outputs in reset, ", when});
        check(outputs == '0, {"outputs low and tap 0 in reset, ", when});
    endtask

    // the controller's own outputs as the synchroniser releases its reset
    task automatic check_controller_reset();
        logic [20:0] outputs;
        outputs = {ctrl_bias_en, ctrl_pre, ctrl_cal_arm, ctrl_arm, ctrl_out_en, ctrl_ready,
                   ctrl_trim_limit, ctrl_trim, ctrl_tap};
        count_unknown(outputs);
        check(!$isunknown(outputs), "known controller outputs at reset release");
        check(outputs == '0, "controller outputs low and tap 0 at reset release");
    endtask

    // the header cuts the controller's rail in power-down, so its outputs are unknown
    // until ENABLE rises again
    task automatic collapse_rail();
        force ctrl_bias_en = 1'bx;
        force ctrl_pre = 1'bx;
        force ctrl_cal_arm = 1'bx;
        force ctrl_arm = 1'bx;
        force ctrl_out_en = 1'bx;
        force ctrl_ready = 1'bx;
        force ctrl_trim_limit = 1'bx;
        force ctrl_trim = 'x;
        force ctrl_tap = 'x;
    endtask

    task automatic restore_rail();
        release ctrl_bias_en;
        release ctrl_pre;
        release ctrl_cal_arm;
        release ctrl_arm;
        release ctrl_out_en;
        release ctrl_ready;
        release ctrl_trim_limit;
        release ctrl_trim;
        release ctrl_tap;
    endtask

    function automatic int clamped(input int value);
        return value < 10 ? 10 : value > 20 ? 20 : value;
    endfunction

    // the search keeps a bit while fire is still low at the sampler's edge K, so it ends on
    // the largest code whose code-50 crossing misses that edge
    function automatic int expected_trim(input int k_value, input real sample_offset = 0.0);
        int best = 0;
        for (int code_value = 0; code_value < 256; code_value++)
            if (CLOCK_CQ + delay_ns(code_value, 50) > 10.0 * clamped(k_value) + sample_offset) best = code_value;
        return best;
    endfunction

    task automatic start_wake(input int k_value, output real enabled_ns);
        k = k_value[4:0];
        #(13.0);
        enable = 1'b1;
        edges_since_enable = 0;
        ready_edge = 0;
        ready_rose_at = -1.0;
        arm_rose_at = -1.0;
        restore_rail();
        enabled_ns = $realtime;
        @(posedge rst_n);
        check_controller_reset();
    endtask

    task automatic wake_and_calibrate(input int k_value, output real ready_ns);
        real enabled_ns;
        start_wake(k_value, enabled_ns);
        fork : wait_ready
            @(posedge ready);
            @(posedge trim_limit);
            #(6000);
        join_any
        disable wait_ready;
        ready_ns = $realtime - enabled_ns;
    endtask

    // fire leads the edge that ends the pulse by 40 to 45 ns, plus any lead of the sampler's
    // clock on the controller's
    task automatic check_pulse(input string when);
        real width;
        real lead;
        lead = sampler_skewed ? -sample_offset_ns : 0.0;
        width = fire_fell_at - fire_rose_at;
        check(width > 39.9 + lead && width < 45.1 + lead && width < 50.0,
              $sformatf("OUT pulse %0.2f ns%s", width, when));
    endtask

    task automatic pulse_launch();
        launch = 1'b1;
        #(5) launch = 1'b0;
    endtask

    task automatic check_calibration(input int k_value, input real ready_ns, input string when);
        int  expected_code;
        real cycles;
        real centre;
        expected_code = expected_trim(k_value);
        cycles = ready_ns / 10.0;

        // wake, eight trials of K + 6 cycles and the hold, with the synchroniser's edges
        centre = 140 + 8 * (clamped(k_value) + 6) + 32 + 4;

        check(ready && !trim_limit && out_en, {"ready ", when});
        check(trim == expected_code[7:0], $sformatf("trim %0d, expected %0d %s", trim, expected_code, when));
        check(cycles > centre - 2 && cycles < centre + 2,
              $sformatf("ready after %0.1f cycles, expected %0.0f, %s", cycles, centre, when));
    endtask

    task automatic launch_and_check_pulse(input string when);
        int taken_before;
        taken_before = launches_taken;
        @(posedge gclk);
        #(2) launch = 1'b1;
        #(5) launch = 1'b0;
        #(200);
        check(launches_taken == taken_before + 1, {"LAUNCH taken", when});
        check_pulse(when);
    endtask

    // a code-0 launch every 0.5 ns across the clock period, so fire comes in both halves
    task automatic sweep_launch_phase(input string when = "");
        for (int step = 0; step < 20; step++) begin
            @(posedge gclk);
            #(0.25 + 0.5 * step) launch = 1'b1;
            #(5) launch = 1'b0;
            #(100);
            check_pulse($sformatf(", launch %0.2f ns after the rising edge%s", 0.25 + 0.5 * step, when));
        end
    endtask

    // READY on the edge that the hold count gives, 2 + 140 + 8 (K + 6) + 33 from ENABLE, and
    // the arm rising on that same edge
    task automatic check_ready_edge(input int k_value);
        real ready_ns;
        int  nominal;
        nominal = 2 + 140 + 8 * (clamped(k_value) + 6) + 33;
        wake_and_calibrate(k_value, ready_ns);
        #(1);
        check(ready && ready_edge == nominal,
              $sformatf("READY on edge %0d, expected %0d at K = %0d", ready_edge, nominal, k_value));
        check(ready && arm && arm_rose_at == ready_rose_at,
              $sformatf("arm %b 1 ns after READY rose at K = %0d, expected high from the same edge", arm, k_value));
    endtask

    // A code-0 launch timed so that fire rises the given time after an edge, and is first seen
    // by the next edge of the other kind. The pulse ends 40 to 45 ns after fire only on the
    // right edge, so OUT keeps within 40 to 50 ns with a return of up to 5 ns from that edge.
    task automatic launch_behind_edge(input bit falling, input real after);
        real   width;
        string edge_name;
        if (falling) begin
            @(negedge gclk);
            edge_name = "falling";
        end else begin
            @(posedge gclk);
            edge_name = "rising";
        end
        #(20.0 + after - CLOCK_CQ - delay_ns(trim, tap)) launch = 1'b1;
        #(5) launch = 1'b0;
        #(120);
        width = fire_fell_at - fire_rose_at;
        check(fire_rose_at > $realtime - 120.0 && width > 40.0 && width < 50.0,
              $sformatf("OUT pulse %0.2f ns, fire %0.1f ns after a %s edge with a return of %0.1f ns",
                        width, after, edge_name, return_ns));
    endtask

    task automatic power_down();
        enable = 1'b0;
        #(1);
        collapse_rail();
        #(1);
        check_reset_outputs("after ENABLE falls");
        #(50);
    endtask

    // Every output must be at its reset value within 10 ps of ENABLE falling, on the clamped
    // side and in the controller itself, before its rail collapses.
    task automatic power_down_now(input string when);
        logic [20:0] outputs;
        enable = 1'b0;
        #(0.01);
        check(!launch_q && !fire && !out, {"OUT ends at once when ENABLE falls ", when});
        check_reset_outputs({"at once when ENABLE falls ", when});
        outputs = {ctrl_bias_en, ctrl_pre, ctrl_cal_arm, ctrl_arm, ctrl_out_en, ctrl_ready,
                   ctrl_trim_limit, ctrl_trim, ctrl_tap};
        count_unknown(outputs);
        check(outputs === '0, {"controller outputs at reset at once when ENABLE falls ", when});
        #(0.99);
        collapse_rail();
        #(1);
        check_reset_outputs({"after ENABLE falls ", when});
        #(50);
    endtask

    // sampler timing of one case, set while the channel is powered down
    task automatic skew_sampler(input real offset, input real cq);
        sampler_skewed = 1'b1;
        sample_offset_ns = offset;
        sampler_cq_ns = cq;
        sampler_lag_ns = offset < 0.0 ? 10.0 + offset : offset;
    endtask

    task automatic power_down_in(input int search_state, input int launch_state, input string name);
        check(dut.state == search_state && dut.launch == launch_state,
              $sformatf("ENABLE falls in %s, state %0d and launch %0d", name, dut.state, dut.launch));
        power_down_now({"in ", name});
    endtask

    task automatic wake_after(input int k_value, input string name);
        real ready_ns;
        wake_and_calibrate(k_value, ready_ns);
        check_calibration(k_value, ready_ns, $sformatf("at K = %0d after ENABLE fell in %s", k_value, name));
        launch_and_check_pulse({" after ENABLE fell in ", name});
    endtask

    task automatic unskew_sampler();
        sampler_skewed = 1'b0;
        sample_offset_ns = 0.0;
        sampler_cq_ns = CLOCK_CQ;
        sampler_lag_ns = 0.0;
    endtask

    // a sequence that never ends is a failure, not a hang
    initial begin
        #(400000);
        $display("FAIL: the sequence did not finish");
        $display("failures = %0d", failures + 1);
        $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
        $finish;
    end

    real   ready_ns;
    real   wake_ns;
    int    expected;
    real   cycles;
    real   offset;
    real   output_delay;
    real   crossing_ns;
    int    deciding;
    int    k_value;
    string label;
    real   return_options[2] = '{0.5, 4.5};
    real   after_options[3] = '{0.1, 2.5, 4.9};

    initial begin
        // ENABLE comes up low from unknown, as at power-up
        #(0.5) enable = 1'b0;
        #(0.5);
        check_reset_outputs("at power-up");
        #(40);

        // READY at its nominal edge with the arm, and the pulse's ending edge for fire first
        // seen on either edge
        check_ready_edge(20);
        power_down();
        check_ready_edge(10);
        code = 6'd0;
        #(400);
        foreach (return_options[option]) begin
            return_ns = return_options[option];
            for (int falling = 0; falling <= 1; falling++)
                foreach (after_options[index])
                    launch_behind_edge(falling, after_options[index]);
        end
        return_ns = 0.0;
        power_down();

        // search at K = 10, with a LAUNCH during calibration
        fork
            wake_and_calibrate(10, ready_ns);
            begin
                #(1500) launch = 1'b1;
                #(20) launch = 1'b0;
            end
            begin
                @(posedge bias_en);
                repeat (25) @(posedge gclk);
                check(!pre, "pre low 20 cycles after wake-up");
            end
            begin
                @(posedge cal_arm);
                check(tap == 6'd50, $sformatf("tap %0d in the search, expected 50", tap));
            end
        join
        expected = expected_trim(10);
        cycles = ready_ns / 10.0;
        check(ready && !trim_limit && out_en, "ready at K = 10");
        check(trim == expected[7:0], $sformatf("trim %0d, expected %0d at K = 10", trim, expected));
        check(cycles > 302 && cycles < 306, $sformatf("ready after %0.1f cycles at K = 10", cycles));
        check(tap == code, "tap follows CODE after READY");

        // launch one clock after READY, a code-0 crossing and a 4-cycle pulse
        launch_and_check_pulse("");
        sweep_launch_phase();

        // a LAUNCH one cycle after OUT falls is ignored, two cycles after is taken
        code = 6'd32;
        #(300);
        @(posedge gclk);
        #(1) launch = 1'b1;
        #(5) launch = 1'b0;
        @(negedge fire);
        #(12) launch = 1'b1;
        #(5) launch = 1'b0;
        #(20);
        check(!launch_q, "LAUNCH one cycle after OUT falls is ignored");
        #(20) launch = 1'b1;
        #(5) launch = 1'b0;
        #(2);
        check(launch_q, "LAUNCH two cycles after OUT falls is taken");
        #(300);

        // ENABLE falling mid-calibration, then K = 20
        power_down();
        fork
            wake_and_calibrate(20, ready_ns);
            begin
                #(800);
                power_down();
                check(!ready && !bias_en, "mid-calibration power-down");
            end
        join
        power_down();
        wake_and_calibrate(20, ready_ns);
        expected = expected_trim(20);
        cycles = ready_ns / 10.0;
        check(ready && trim == expected[7:0], $sformatf("trim %0d, expected %0d at K = 20", trim, expected));
        check(cycles > 382 && cycles < 386, $sformatf("ready after %0.1f cycles at K = 20", cycles));

        // a sample that changes at the deciding edge moves neither the search nor the pulse
        power_down();
        sampler_race = 1'b1;
        wake_and_calibrate(10, ready_ns);
        expected = expected_trim(10);
        check(ready && trim == expected[7:0], $sformatf("trim %0d, expected %0d with the sampler racing the controller", trim, expected));
        code = 6'd0;
        #(400);
        launch_and_check_pulse(" with the sampler racing the controller");
        sampler_race = 1'b0;

        // K outside 10..20 is clamped
        power_down();
        wake_and_calibrate(3, ready_ns);
        expected = expected_trim(10);
        check(ready && trim == expected[7:0], $sformatf("K = 3 clamped to 10: trim %0d", trim));
        power_down();
        wake_and_calibrate(29, ready_ns);
        expected = expected_trim(20);
        check(ready && trim == expected[7:0], $sformatf("K = 29 clamped to 20: trim %0d", trim));

        // LAUNCH held high across READY never launches
        power_down();
        launch = 1'b1;
        fire_edges = 0;
        wake_and_calibrate(10, ready_ns);
        #(500);
        check(!launch_q, "LAUNCH held high across READY");
        launch = 1'b0;

        // a search that ends at a limit raises TRIM_LIMIT and keeps READY low
        power_down();
        scale_ns = 4000.0;
        wake_and_calibrate(10, ready_ns);
        #(500);
        check(trim_limit && !ready && !out_en && trim == 8'hff, "trim limit at 255");
        power_down();
        scale_ns = 20.0;
        wake_and_calibrate(10, ready_ns);
        #(500);
        check(trim_limit && !ready && trim == 8'h00, "trim limit at 0");
        power_down();
        scale_ns = 440.0;

        // Re-timed fire. Each timing puts the sampler outputs 50 ps either side of a clock edge,
        // and each pair of wakes puts the deciding code's crossing 50 ps either side of the
        // sampler's edge K.
        for (int timing = 0; timing < 4; timing++) begin
            case (timing)
                0: begin offset = -4.95; output_delay = 0.05; end
                1: begin offset = -0.3; output_delay = 0.25; end
                2: begin offset = -0.3; output_delay = 0.35; end
                default: begin offset = 0.0; output_delay = 4.95; end
            endcase
            label = $sformatf(", sampler edge at %0.2f ns and output at %0.2f ns from the controller's",
                              offset, offset + output_delay);
            latency_ns = 3.0;
            deciding = expected_trim(10, offset);
            crossing_ns = CLOCK_CQ + delay_ns(deciding, 50);
            for (int side = -1; side <= 1; side += 2) begin
                power_down();
                skew_sampler(offset, output_delay);
                latency_ns = 3.0 + 100.0 + offset - crossing_ns + 0.05 * side;
                wake_and_calibrate(10, ready_ns);
                expected = side > 0 ? deciding : deciding - 1;
                check(ready && trim == expected[7:0],
                      $sformatf("trim %0d, expected %0d with trim %0d crossing %0.2f ns from edge K%s",
                                trim, expected, deciding, 0.05 * side, label));
            end
            latency_ns = 3.0;
            code = 6'd0;
            #(400);
            launch_and_check_pulse(label);
            sweep_launch_phase(label);
        end
        power_down();
        unskew_sampler();

        // K outside 10..20, clamped, with READY timed by the clamped value
        for (int index = 0; index < 4; index++) begin
            k_value = index == 0 ? 0 : index == 1 ? 9 : index == 2 ? 21 : 31;
            wake_and_calibrate(k_value, ready_ns);
            check_calibration(k_value, ready_ns, $sformatf("at K = %0d", k_value));
            power_down();
        end

        // LAUNCH pulses in the wake, in every trial's SETTLE and RAMP, while fire is high and in
        // the hold, with CODE moved during the search
        launches_taken = 0;
        out_edges = 0;
        fork
            wake_and_calibrate(10, ready_ns);
            begin
                @(posedge rst_n);
                #(300);
                check(dut.state == WAKE, "LAUNCH in the wake");
                pulse_launch();
                code = 6'd63;
                for (int trial = 1; trial <= 8; trial++) begin
                    wait (dut.state == SETTLE);
                    #(3) pulse_launch();
                    wait (dut.state == RAMP);
                    #(7);
                    check(tap == 6'd50, $sformatf("tap %0d in trial %0d with CODE at 63", tap, trial));
                    pulse_launch();
                    wait (fire || dut.state != RAMP);
                    if (fire) #(1) pulse_launch();
                end
                wait (dut.state == HOLD);
                code = 6'd0;
                #(3) pulse_launch();
                #(250) pulse_launch();
                check(dut.state == HOLD, "LAUNCH late in the hold");
            end
        join
        check(launches_taken == 0 && out_edges == 0,
              $sformatf("%0d launches and %0d OUT edges before READY", launches_taken, out_edges));
        check_calibration(10, ready_ns, "after LAUNCH pulses in the search");

        // READY is high, so a LAUNCH 2 ns later must start a delay
        #(2) pulse_launch();
        #(150);
        check(launches_taken == 1, "LAUNCH 2 ns after READY rises is taken");
        if (launches_taken == 1) check_pulse(", LAUNCH 2 ns after READY rises");
        launch_and_check_pulse(" after LAUNCH pulses in the search");

        // ENABLE falling in every state of both machines, each followed by a wake
        power_down();
        start_wake(10, wake_ns);
        #(400);
        power_down_in(WAKE, OFF, "WAKE");
        wake_after(20, "WAKE");

        power_down();
        start_wake(20, wake_ns);
        wait (dut.state == SETTLE && dut.bit_index == 3'd5);
        #(7);
        power_down_in(SETTLE, OFF, "SETTLE");
        wake_after(10, "SETTLE");

        power_down();
        start_wake(10, wake_ns);
        wait (dut.state == RAMP && fire);
        #(1);
        power_down_in(RAMP, OFF, "RAMP with fire high");
        wake_after(20, "RAMP");

        power_down();
        start_wake(20, wake_ns);
        wait (dut.state == HOLD);
        #(107);
        power_down_in(HOLD, OFF, "HOLD");
        wake_after(10, "HOLD");

        power_down();
        start_wake(10, wake_ns);
        wait (dut.state == DONE);
        #(3);
        power_down_in(DONE, ARMED, "DONE just after READY");
        wake_after(20, "DONE just after READY");

        #(200);
        power_down_in(DONE, ARMED, "ARMED");
        wake_after(10, "ARMED");

        @(posedge gclk);
        #(2) pulse_launch();
        wait (dut.launch == PULSE && fire);
        #(7);
        power_down_in(DONE, PULSE, "PULSE with OUT high");
        wake_after(20, "PULSE");

        @(posedge gclk);
        #(2) pulse_launch();
        wait (dut.launch == REARM);
        #(3);
        power_down_in(DONE, REARM, "REARM");
        wake_after(10, "REARM");

        // a search that ends at a limit takes no LAUNCH, and ENABLE falling there
        power_down();
        scale_ns = 4000.0;
        launches_taken = 0;
        out_edges = 0;
        wake_and_calibrate(10, ready_ns);
        #(100) pulse_launch();
        #(200) pulse_launch();
        #(100);
        check(trim_limit && launches_taken == 0 && out_edges == 0,
              $sformatf("%0d launches and %0d OUT edges after TRIM_LIMIT", launches_taken, out_edges));
        power_down_in(LIMIT, OFF, "LIMIT");
        scale_ns = 440.0;
        wake_after(20, "LIMIT");
        power_down();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
        $finish;
    end

endmodule
