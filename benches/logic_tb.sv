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
        if (fire) fire_fell_at = $realtime;
        fire = 1'b0;
    end

    // With sampler_race set, each sampler's output changes at its clock edge itself, ahead
    // of the controller's gated clock, as a late clock net lets it on transistors.
    bit sampler_race = 1'b0;

    always @(posedge gclk or negedge enable)
        if (!enable)           fire_q <= 1'b0;
        else if (sampler_race) fire_q = fire;
        else                   fire_q <= #(CLOCK_CQ) fire;

    always @(negedge gclk or negedge enable)
        if (!enable)           fire_fall_q <= 1'b0;
        else if (sampler_race) fire_fall_q = fire;
        else                   fire_fall_q <= #(CLOCK_CQ) fire;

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

    // the search keeps a bit while fire is still low at edge K, so it ends on the
    // largest code whose code-50 crossing misses that edge
    function automatic int expected_trim(input int k_value);
        int best = 0;
        for (int code_value = 0; code_value < 256; code_value++)
            if (CLOCK_CQ + delay_ns(code_value, 50) > 10.0 * clamped(k_value) - CLOCK_CQ) best = code_value;
        return best;
    endfunction

    task automatic wake_and_calibrate(input int k_value, output real ready_ns);
        real enabled_ns;
        k = k_value[4:0];
        #(13.0);
        enable = 1'b1;
        restore_rail();
        enabled_ns = $realtime;
        @(posedge rst_n);
        check_controller_reset();
        fork : wait_ready
            @(posedge ready);
            @(posedge trim_limit);
            #(6000);
        join_any
        disable wait_ready;
        ready_ns = $realtime - enabled_ns;
    endtask

    // fire leads the edge that ends the pulse by 40 to 45 ns
    task automatic check_pulse(input string when);
        real width;
        width = fire_fell_at - fire_rose_at;
        check(width > 39.9 && width < 45.1, $sformatf("OUT pulse %0.2f ns%s", width, when));
    endtask

    task automatic launch_and_check_pulse(input string when);
        @(posedge gclk);
        #(2) launch = 1'b1;
        #(5) launch = 1'b0;
        #(200);
        check_pulse(when);
    endtask

    // a code-0 launch every 0.5 ns across the clock period, so fire comes in both halves
    task automatic sweep_launch_phase();
        for (int step = 0; step < 20; step++) begin
            @(posedge gclk);
            #(0.25 + 0.5 * step) launch = 1'b1;
            #(5) launch = 1'b0;
            #(100);
            check_pulse($sformatf(", launch %0.2f ns after the rising edge", 0.25 + 0.5 * step));
        end
    endtask

    task automatic power_down();
        enable = 1'b0;
        #(1);
        collapse_rail();
        #(1);
        check_reset_outputs("after ENABLE falls");
        #(50);
    endtask

    // a sequence that never ends is a failure, not a hang
    initial begin
        #(60000);
        $display("FAIL: the sequence did not finish");
        $display("failures = %0d", failures + 1);
        $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
        $finish;
    end

    real ready_ns;
    int  expected;
    real cycles;

    initial begin
        // ENABLE comes up low from unknown, as at power-up
        #(0.5) enable = 1'b0;
        #(0.5);
        check_reset_outputs("at power-up");
        #(40);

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

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
        $finish;
    end

endmodule
