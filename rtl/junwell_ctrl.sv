// junwell controller

`timescale 1ns / 100ps

module junwell_ctrl (
    input  logic       ref_clk,
    input  logic       ring_clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [5:0] k,
    output logic       ring_en,
    output logic       clamp,
    output logic       dn_en,
    output logic       up_en,
    output logic [2:0] rate,
    output logic [8:0] pcode,
    output logic       pcode_valid,
    output logic       lock,
    output logic       limit
);

    localparam int START_PERIODS   = 4;
    localparam int CLEAR_PERIODS   = 2;
    localparam int GATE_PERIODS    = 16;
    localparam int WINDOW_PERIODS  = GATE_PERIODS + 2;
    localparam int REFRESH_PERIODS = 256;
    localparam int MIN_COUNT       = 32;
    localparam int LIMIT_WINDOWS   = 4;
    localparam int STALL_WINDOWS   = 10;
    localparam int STALL_COUNTS    = 2;

    typedef enum logic [2:0] {IDLE, ZERO, COUNT0, TRACK, HOLD, REFRESH, FAILED} state_t;

    // Release reset synchronously
    logic [1:0] reset_sync;
    logic reset_n;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    assign reset_n = reset_sync[1];

    // Synchronise the enable
    logic [1:0] en_sync;
    logic en_s;
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) en_sync <= 2'b00;
        else en_sync <= {en_sync[0], en};
    assign en_s = en_sync[1];

    // Synchronise K and take it on two equal samples
    logic [5:0] k_meta, k_sync, k_last, k_stable;
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            k_meta   <= '0;
            k_sync   <= '0;
            k_last   <= '0;
            k_stable <= '0;
        end else begin
            k_meta <= k;
            k_sync <= k_meta;
            k_last <= k_sync;
            if (k_sync == k_last) k_stable <= k_sync;
        end

    // Count ring cycles while the gate is open
    logic gate;
    logic [1:0] gate_sync;
    logic gate_seen;
    logic [8:0] ring_count;
    always_ff @(posedge ring_clk or negedge reset_n)
        if (!reset_n) begin
            gate_sync  <= 2'b00;
            gate_seen  <= 1'b0;
            ring_count <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            gate_seen <= gate_sync[1];
            if (gate_sync[1] && !gate_seen) ring_count <= 9'd1;
            else if (gate_sync[1] && ring_count != 9'd511) ring_count <= ring_count + 9'd1;
        end

    // Scale the process code to the target
    function automatic logic [8:0] scale(input logic [5:0] fraction, input logic [8:0] code);
        logic [14:0] product;
        product = {9'd0, fraction} * {6'd0, code};
        return product[14:6];
    endfunction

    // Pick the pump from the error
    typedef struct packed {
        logic [2:0] rate;
        logic dn;
        logic up;
    } pump_t;

    function automatic pump_t pick(input logic signed [10:0] error);
        pump_t p;
        p = '0;
        if (error <= -8)      begin p.rate = 3'b111; p.dn = 1'b1; end
        else if (error <= -4) begin p.rate = 3'b011; p.dn = 1'b1; end
        else if (error <= -2) begin p.rate = 3'b001; p.dn = 1'b1; end
        else if (error >= 8)  begin p.rate = 3'b111; p.up = 1'b1; end
        else if (error >= 4)  begin p.rate = 3'b011; p.up = 1'b1; end
        else if (error >= 2)  begin p.rate = 3'b001; p.up = 1'b1; end
        return p;
    endfunction

    state_t state;
    logic [7:0] timer;
    logic [8:0] hold_timer;
    logic waking;
    logic [8:0] target;
    logic [5:0] k_applied;
    logic [8:0] last_count;
    logic [2:0] far_windows;
    logic [8:0] anchor;
    logic [3:0] stall_windows;
    logic stall_down;
    logic [1:0] near_windows;
    logic pumping;
    pump_t next_pump;

    logic signed [10:0] error;
    logic [8:0] first_target;
    logic signed [10:0] first_error;
    logic gate_closing, window_end, far, near, loose, still;
    logic down, pushing, moved;

    assign error        = $signed({2'b00, target}) - $signed({2'b00, ring_count});
    assign first_target = scale(k_stable, ring_count);
    assign first_error  = $signed({2'b00, first_target}) - $signed({2'b00, ring_count});
    assign gate_closing = (timer == 8'(GATE_PERIODS - 1));
    assign window_end   = (timer == 8'(WINDOW_PERIODS - 1));
    assign far          = (error >= 8) || (error <= -8);
    assign near         = (error <= 2) && (error >= -2);
    assign loose        = (error >= 4) || (error <= -4);
    assign still        = (ring_count <= last_count + 9'd1) && (last_count <= ring_count + 9'd1);

    // Compare with the anchor in ten bits, so that no sum wraps
    assign down    = (error <= -2);
    assign pushing = (down || error >= 2) && !lock;
    assign moved   = down ? ({1'b0, anchor} >= {1'b0, ring_count} + 10'(STALL_COUNTS))
                          : ({1'b0, ring_count} >= {1'b0, anchor} + 10'(STALL_COUNTS));

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            state         <= IDLE;
            timer         <= '0;
            hold_timer    <= '0;
            waking        <= 1'b0;
            gate          <= 1'b0;
            ring_en       <= 1'b0;
            clamp         <= 1'b1;
            pcode         <= '0;
            pcode_valid   <= 1'b0;
            target        <= '0;
            k_applied     <= '0;
            last_count    <= '0;
            far_windows   <= '0;
            anchor        <= '0;
            stall_windows <= '0;
            stall_down    <= 1'b0;
            near_windows  <= '0;
            pumping       <= 1'b0;
            next_pump     <= '0;
            lock          <= 1'b0;
            limit         <= 1'b0;
        end else begin
            case (state)
                // Wait for the enable with the well clamped
                IDLE: begin
                    clamp   <= 1'b1;
                    ring_en <= 1'b0;
                    gate    <= 1'b0;
                    timer   <= '0;
                    if (en_s) begin
                        state   <= ZERO;
                        ring_en <= 1'b1;
                        limit   <= 1'b0;
                    end
                end

                // Let the ring start at zero bias
                ZERO: begin
                    timer <= timer + 8'd1;
                    if (!en_s) state <= IDLE;
                    else if (timer == 8'(START_PERIODS - 1)) begin
                        state <= COUNT0;
                        timer <= '0;
                        gate  <= 1'b1;
                    end
                end

                // Count at zero bias and latch the process code
                COUNT0: begin
                    timer <= timer + 8'd1;
                    if (gate_closing) gate <= 1'b0;
                    if (!en_s) state <= IDLE;
                    else if (window_end) begin
                        timer      <= '0;
                        last_count <= ring_count;
                        if (ring_count < 9'(MIN_COUNT)) begin
                            state   <= FAILED;
                            limit   <= 1'b1;
                            ring_en <= 1'b0;
                        end else begin
                            state       <= TRACK;
                            pcode       <= ring_count;
                            pcode_valid <= 1'b1;
                            clamp       <= 1'b0;
                            k_applied   <= k_stable;
                            target      <= first_target;
                            next_pump   <= pick(first_error);
                            gate        <= 1'b1;
                            pumping     <= 1'b1;
                        end
                    end
                end

                // Run one window: gate and pump for 16 periods, then decide
                TRACK, REFRESH: begin
                    timer <= timer + 8'd1;
                    if (gate_closing) begin
                        gate    <= 1'b0;
                        pumping <= 1'b0;
                    end
                    if (window_end) begin
                        timer      <= '0;
                        last_count <= ring_count;
                        next_pump  <= pick(error);

                        // Raise lock after two near windows, drop it when loose
                        if (near) begin
                            if (near_windows != 2'd2) near_windows <= near_windows + 2'd1;
                            if (near_windows != 2'd0) lock <= 1'b1;
                        end else near_windows <= '0;
                        if (loose) lock <= 1'b0;

                        // Give up far from a target on a count that stands still
                        if (far && still) begin
                            if (far_windows != 3'(LIMIT_WINDOWS)) far_windows <= far_windows + 3'd1;
                            if (far_windows >= 3'(LIMIT_WINDOWS - 1)) begin
                                limit <= 1'b1;
                                lock  <= 1'b0;
                            end
                        end else far_windows <= '0;

                        // Give up near the floor when a pump without lock stops moving the count
                        // A move of STALL_COUNTS toward the target starts a new stretch.
                        if (!pushing) stall_windows <= '0;
                        else if (stall_windows == '0 || stall_down != down || moved) begin
                            anchor        <= ring_count;
                            stall_down    <= down;
                            stall_windows <= 4'd1;
                        end else begin
                            if (stall_windows == 4'(STALL_WINDOWS)) begin
                                limit <= 1'b1;
                                lock  <= 1'b0;
                            end else stall_windows <= stall_windows + 4'd1;
                        end

                        // Apply a new K at the window boundary
                        if (k_stable != k_applied) begin
                            k_applied   <= k_stable;
                            target      <= scale(k_stable, pcode);
                            limit         <= 1'b0;
                            far_windows   <= '0;
                            stall_windows <= '0;
                        end

                        if (state == REFRESH || !en_s) begin
                            state      <= HOLD;
                            ring_en    <= 1'b0;
                            hold_timer <= '0;
                            waking     <= 1'b0;
                        end else begin
                            gate    <= 1'b1;
                            pumping <= 1'b1;
                        end
                    end
                end

                // Hold the well on its own capacitance, refreshing now and then
                HOLD: begin
                    gate    <= 1'b0;
                    pumping <= 1'b0;
                    if (!waking) begin
                        hold_timer <= hold_timer + 9'd1;
                        if (en_s || hold_timer == 9'(REFRESH_PERIODS - 1)) begin
                            waking  <= 1'b1;
                            ring_en <= 1'b1;
                            timer   <= '0;
                        end
                    end else begin
                        // Run the ring through the clearing periods before the gate opens
                        timer <= timer + 8'd1;
                        if (timer == 8'(CLEAR_PERIODS - 1)) begin
                            if (en_s) state <= TRACK;
                            else state <= REFRESH;
                            timer      <= '0;
                            waking     <= 1'b0;
                            hold_timer <= '0;
                            gate       <= 1'b1;
                            pumping    <= 1'b1;
                        end
                    end
                end

                // Stay stopped after a ring that did not run
                FAILED: begin
                    clamp   <= 1'b1;
                    ring_en <= 1'b0;
                    gate    <= 1'b0;
                    if (!en_s) state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end

    // Drive a pump only inside a gate, after calibration, and while enabled or refreshing
    logic pump_allowed;
    assign pump_allowed = pumping && pcode_valid && !limit && (en_s || state == REFRESH);
    assign dn_en = pump_allowed && next_pump.dn;
    assign up_en = pump_allowed && next_pump.up;
    assign rate  = pump_allowed ? next_pump.rate : 3'b000;

endmodule
