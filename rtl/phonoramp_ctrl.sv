module phonoramp_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fire_q,
    input  logic       fire_fall_q,
    input  logic [4:0] k,
    input  logic [5:0] code,
    output logic       bias_en,
    output logic       pre,
    output logic       cal_arm,
    output logic       arm,
    output logic       out_en,
    output logic       ready,
    output logic       trim_limit,
    output logic [7:0] trim,
    output logic [5:0] tap
);

    localparam int WAKE_CYCLES = 140;
    localparam int PRECHARGE_CYCLES = 20;
    localparam int SETTLE_CYCLES = 4;
    localparam int HOLD_CYCLES = 32;
    localparam int PULSE_CYCLES = 4;
    localparam int REARM_CYCLES = 2;
    localparam logic [5:0] CAL_CODE = 6'd50;

    typedef enum logic [2:0] {WAKE, SETTLE, RAMP, HOLD, DONE, LIMIT} state_t;

    state_t     state;
    logic [7:0] wait_count;
    logic [4:0] trial_count;
    logic [2:0] bit_index;
    logic [7:0] result;
    logic [4:0] k_used;

    // ends of the wake, the trial and the hold
    // The hold ends at a limit when the result is 0 or 255, and otherwise enters DONE after
    // HOLD_CYCLES. The launch machine arms on that same edge.
    logic wake_end;
    logic ramp_end;
    logic at_limit;
    logic limit_next;
    logic done_next;

    assign wake_end   = state == WAKE && wait_count == 8'(WAKE_CYCLES - 1);
    assign ramp_end   = state == RAMP && trial_count == k_used + 5'd1;
    assign at_limit   = result == 8'h00 || result == 8'hff;
    assign limit_next = state == HOLD && at_limit;
    assign done_next  = state == HOLD && !at_limit && wait_count == 8'(HOLD_CYCLES);

    // clock gates
    // Each register group gets edges only while it can change. Every gate also passes the
    // synchroniser's edges while rst_n is low, because the co-simulated model starts with rst_n
    // already low and sees no falling edge, so only a clocked reset initialises it.
    logic wake_on;
    logic search_on;
    logic fall_on;
    logic launch_on;
    logic wake_clk;
    logic search_clk;
    logic fall_clk;
    logic launch_clk;

    assign wake_on   = !rst_n || state == WAKE || state == HOLD;
    assign search_on = !rst_n || state == SETTLE || state == RAMP || wake_end || limit_next || done_next;
    assign fall_on   = !rst_n || state == RAMP || state == DONE;
    assign launch_on = !rst_n || state == DONE || done_next;

    phonoramp_clock_gate wake_gate (.clk(clk), .enable(wake_on), .gated(wake_clk));
    phonoramp_clock_gate search_gate (.clk(clk), .enable(search_on), .gated(search_clk));
    phonoramp_clock_gate launch_gate (.clk(clk), .enable(launch_on), .gated(launch_clk));

    // The falling-edge flops get a gate on the inverted clock, whose latch holds the enable
    // while clk is low, so each rising edge of fall_clk is a falling edge of clk.
    phonoramp_clock_gate fall_gate (.clk(!clk), .enable(fall_on), .gated(fall_clk));

    // fire re-timed on the falling edge, so no decision reads the sampler at the edge that changes it
    // fall_clk runs through every ramp and from DONE on, wherever the search or the launch
    // machine reads fire_r
    logic fire_r;

    always_ff @(posedge fall_clk or negedge rst_n)
        if (!rst_n) fire_r <= 1'b0;
        else        fire_r <= fire_q;

    // wake wait and hold count, end of the precharge and K
    always_ff @(posedge wake_clk or negedge rst_n)
        if (!rst_n) begin
            wait_count <= '0;
            k_used     <= 5'd10;
            bias_en    <= 1'b0;
            pre        <= 1'b0;
        end else begin
            wait_count <= wake_end ? '0 : wait_count + 8'd1;
            if (state == WAKE) begin
                bias_en <= 1'b1;
                pre     <= wait_count < 8'(PRECHARGE_CYCLES - 1);
                k_used  <= k < 5'd10 ? 5'd10 : k > 5'd20 ? 5'd20 : k;
            end
        end

    // calibration search
    always_ff @(posedge search_clk or negedge rst_n)
        if (!rst_n) begin
            state       <= WAKE;
            trial_count <= '0;
            bit_index   <= 3'd7;
            result      <= '0;
            cal_arm     <= 1'b0;
        end else begin
            trial_count <= trial_count + 5'd1;
            case (state)
                WAKE:
                    if (wake_end) begin
                        result[7]   <= 1'b1;
                        state       <= SETTLE;
                        trial_count <= '0;
                    end
                SETTLE:
                    if (trial_count == 5'(SETTLE_CYCLES - 1)) begin
                        cal_arm     <= 1'b1;
                        state       <= RAMP;
                        trial_count <= '0;
                    end
                RAMP:
                    // the launch edge is one after cal_arm rises, and fire_r holds the
                    // sampler's capture at edge K after it from the next falling edge
                    if (ramp_end) begin
                        cal_arm     <= 1'b0;
                        trial_count <= '0;
                        if (fire_r) result[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state <= HOLD;
                        end else begin
                            result[bit_index - 3'd1] <= 1'b1;
                            bit_index                <= bit_index - 3'd1;
                            state                    <= SETTLE;
                        end
                    end
                HOLD:
                    if (limit_next) state <= LIMIT;
                    else if (done_next) state <= DONE;
                default: ;
            endcase
        end

    assign trim       = result;
    // tap 0 until the wake starts, the value that the boundary clamps hold in power-down
    assign tap        = (state == HOLD || state == DONE) ? code : bias_en ? CAL_CODE : 6'd0;
    assign ready      = state == DONE;
    assign trim_limit = state == LIMIT;
    assign out_en     = ready;

    // launch pulse: arm holds the launch flip-flop out of reset; dropping it ends OUT
    typedef enum logic [1:0] {OFF, ARMED, PULSE, REARM} launch_t;

    launch_t    launch;
    logic [2:0] pulse_count;
    logic       falling_first;
    logic       arm_held;
    logic       cut_request;
    logic       cut;

    // the arm rises on the edge at which the search enters DONE (done_next), with READY, so
    // that a LAUNCH in the first period after READY is not lost
    // Fire is sampled on both clock edges, and the pulse ends on the eighth edge after the
    // first sample that saw it, which puts fire 40 to 45 ns ahead of the ending edge.
    // fire_fall_q and fire_r change on the falling edge and are read here on the rising one.
    always_ff @(posedge launch_clk or negedge rst_n)
        if (!rst_n) begin
            launch        <= OFF;
            pulse_count   <= '0;
            falling_first <= 1'b0;
            arm_held      <= 1'b0;
            cut_request   <= 1'b0;
        end else begin
            case (launch)
                OFF:
                    if (ready || done_next) begin
                        launch   <= ARMED;
                        arm_held <= 1'b1;
                    end
                ARMED:
                    if (fire_fall_q) begin
                        launch        <= PULSE;
                        pulse_count   <= 3'd1;
                        falling_first <= !fire_r;
                    end
                PULSE: begin
                    pulse_count <= pulse_count + 3'd1;
                    if (falling_first && pulse_count == 3'(PULSE_CYCLES - 1)) cut_request <= 1'b1;
                    if (pulse_count == 3'(PULSE_CYCLES - 1) + 3'(falling_first)) begin
                        arm_held    <= 1'b0;
                        cut_request <= 1'b0;
                        launch      <= REARM;
                        pulse_count <= '0;
                    end
                end
                REARM: begin
                    pulse_count <= pulse_count + 3'd1;
                    if (pulse_count == 3'(REARM_CYCLES - 1)) begin
                        arm_held <= 1'b1;
                        launch   <= ARMED;
                    end
                end
            endcase
        end

    // A pulse first seen on a falling edge ends on a falling edge. cut and arm_held change on
    // opposite edges, so arm cannot glitch the launch flip-flop's reset.
    always_ff @(posedge fall_clk or negedge rst_n)
        if (!rst_n) cut <= 1'b0;
        else        cut <= cut_request;

    assign arm = arm_held && !cut;

endmodule
