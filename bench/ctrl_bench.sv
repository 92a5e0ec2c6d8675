// junwell controller bench

`timescale 1ns / 1ps

module ctrl_bench;

    localparam real REF_NS   = 50.0;
    localparam real LIMIT_NS = 6.0e6;
    localparam int  WINDOW   = 18;
    localparam int  GATE     = 16;
    localparam int  STALL    = 10;

    // Name the monitors, one bit each in a case's mask of those that must run
    localparam int BOTH_PUMPS = 0;
    localparam int RATE_CODE  = 1;
    localparam int IN_GATE    = 2;
    localparam int STEADY     = 3;
    localparam int RULE_TABLE = 4;
    localparam int LOCK_RULE  = 5;
    localparam int LIMIT_RULE = 6;
    localparam int GATE_TIME  = 7;
    localparam int CLAMP_RULE = 8;
    localparam int COUNT      = 9;
    localparam int BOUNDARY   = 10;
    localparam int MONITORS   = 11;

    localparam int ALWAYS = (1 << BOTH_PUMPS) | (1 << RATE_CODE) | (1 << IN_GATE) | (1 << CLAMP_RULE);
    localparam int LOOP   = ALWAYS | (1 << STEADY) | (1 << RULE_TABLE) | (1 << LOCK_RULE) | (1 << LIMIT_RULE)
                          | (1 << GATE_TIME) | (1 << COUNT);

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       en      = 1'b0;
    logic [5:0] k       = 6'd0;

    logic       ring_clk, pump_clk;
    logic       ring_en, clamp, dn_en, up_en, pcode_valid, lock, limit;
    logic [2:0] rate;
    logic [8:0] pcode;

    junwell_ctrl dut (
        .ref_clk    (ref_clk),
        .ring_clk   (ring_clk),
        .rst_n      (rst_n),
        .en         (en),
        .k          (k),
        .ring_en    (ring_en),
        .clamp      (clamp),
        .dn_en      (dn_en),
        .up_en      (up_en),
        .rate       (rate),
        .pcode      (pcode),
        .pcode_valid(pcode_valid),
        .lock       (lock),
        .limit      (limit)
    );

    ctrl_loop loop (
        .ring_en (ring_en),
        .clamp   (clamp),
        .dn_en   (dn_en),
        .up_en   (up_en),
        .rate    (rate),
        .ring_clk(ring_clk),
        .pump_clk(pump_clk)
    );

    always #(REF_NS / 2.0) ref_clk = ~ref_clk;

    // Count checks and failures
    int    checks = 0;
    int    failures = 0;
    int    case_checks = 0;
    int    case_failures = 0;
    string case_name = "start";

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        case_checks = case_checks + 1;
        if (!ok) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("ctrl_bench: MISS case %s check %s", case_name, what);
            $fflush();
        end
    endtask

    // Pick the pump that the rule table gives, as {rate, dn, up}
    function automatic logic [4:0] rule(input int error);
        if (error <= -8) return {3'b111, 2'b10};
        if (error <= -4) return {3'b011, 2'b10};
        if (error <= -2) return {3'b001, 2'b10};
        if (error >= 8)  return {3'b111, 2'b01};
        if (error >= 4)  return {3'b011, 2'b01};
        if (error >= 2)  return {3'b001, 2'b01};
        return 5'b00000;
    endfunction

    function automatic int scale(input int fraction, input int code);
        return (fraction * code) >> 6;
    endfunction

    function automatic string pump_text(input logic [4:0] pump);
        string text;
        if (pump[1:0] == 2'b00 && pump[4:2] == 3'b000) return "no pump";
        text = "";
        if (pump[1]) text = {text, "dn "};
        if (pump[0]) text = {text, "up "};
        return $sformatf("%srate %b", text, pump[4:2]);
    endfunction

    // Count REF edges and time the outputs
    int  ref_edges = 0;
    real valid_time = 0.0;
    real limit_time = 0.0;
    real lock_time = 0.0;
    real ring_on_time = 0.0;
    always @(posedge ref_clk) ref_edges = ref_edges + 1;
    always @(posedge pcode_valid) valid_time = $realtime;
    always @(posedge limit) limit_time = $realtime;
    always @(posedge lock) lock_time = $realtime;
    always @(posedge ring_en) ring_on_time = $realtime;

    // Count ring edges while the gate is open
    // Ring edges fall on odd picoseconds and the gate moves on REF edges, so the two never meet.
    int gate_edges = 0;
    int last_gate_edges = 0;
    int closed_gate_edges = 0;
    always @(posedge dut.gate) begin
        last_gate_edges = gate_edges;
        gate_edges = 0;
    end
    always @(negedge dut.gate) closed_gate_edges = gate_edges;
    always @(posedge ring_clk)
        if (dut.gate === 1'b1) gate_edges = gate_edges + 1;

    // Collect monitor misses for the case
    int  monitor_misses  [MONITORS];
    int  monitor_samples [MONITORS];
    real monitor_first   [MONITORS];

    task automatic note(input int monitor, input bit ok);
        monitor_samples[monitor] = monitor_samples[monitor] + 1;
        if (!ok) begin
            if (monitor_misses[monitor] == 0) monitor_first[monitor] = $realtime;
            monitor_misses[monitor] = monitor_misses[monitor] + 1;
        end
    endtask

    function automatic string monitor_name(input int monitor);
        case (monitor)
            BOTH_PUMPS: return "never both pumps";
            RATE_CODE:  return "rate code matches the running pump";
            IN_GATE:    return "no pump outside the 16-period gate";
            STEADY:     return "pump setting steady within a window";
            RULE_TABLE: return "pump follows the rule table";
            LOCK_RULE:  return "LOCK follows its rule";
            LIMIT_RULE: return "LIMIT follows its rule";
            GATE_TIME:  return "gate open for periods 0 to 15 of each window";
            CLAMP_RULE: return "clamp closed exactly while PCODE is not valid";
            COUNT:      return "controller count equals the ring edges in the gate";
            BOUNDARY:   return "target changes only at a window boundary";
            default:    return "unknown monitor";
        endcase
    endfunction

    // Track the windows and the rules, sampling in the middle of every REF period
    // Phase 0 is the first period of a window, after the edge that opens the gate.
    int         phase = -1;
    int         last_phase = -1;
    int         ring_on_periods = 0;
    bit         last_valid = 1'b0;
    int         windows = 0;
    bit         have_error = 1'b0;
    int         error_last = 0;
    int         count_last = 0;
    int         target_last = 0;
    int         target_seen = 0;
    bit         compare_next = 1'b0;
    int         near_run = 0;
    int         far_run = 0;
    int         stall_run = 0;
    int         anchor_ref = 0;
    bit         stall_down_ref = 1'b0;
    bit         lock_ref = 1'b0;
    bit         limit_ref = 1'b0;
    logic [4:0] pump_now = '0;
    logic [4:0] pump_last = '0;
    logic [3:0] en_history = '0;

    // Keep the last window's reading for the cases
    int         w_error = 0;
    int         w_count = 0;
    bit         w_lock = 1'b0;
    bit         w_limit = 1'b0;
    logic [4:0] w_pump = '0;

    event period_sampled;
    event window_done;

    always @(negedge ref_clk) begin : sample
        bit pump_on, near, loose, far, still, en_low, lock_before, down, pushing, moved;
        int error, count;

        pump_now = {rate, dn_en, up_en};
        pump_on  = (dn_en === 1'b1) || (up_en === 1'b1);
        en_history = {en_history[2:0], en === 1'b1};
        en_low = (en_history != 4'b1111);

        // Follow the windows
        last_phase = phase;
        if (rst_n !== 1'b1) begin
            phase        = -1;
            have_error   = 1'b0;
            compare_next = 1'b0;
            near_run     = 0;
            far_run      = 0;
            stall_run    = 0;
            lock_ref     = 1'b0;
            limit_ref    = 1'b0;
        end else if (pcode_valid === 1'b1 && !last_valid) begin
            phase       = 0;
            count_last  = last_gate_edges;
            error_last  = int'(dut.target) - last_gate_edges;
            have_error  = 1'b1;
            target_seen = dut.target;
        end else if (phase >= 0) begin
            phase = phase + 1;
            if (phase == WINDOW) phase = (ring_en === 1'b1) ? 0 : -1;
        end else if (pcode_valid === 1'b1 && ring_en === 1'b1 && ring_on_periods == 2) begin
            phase = 0;
        end
        ring_on_periods = (ring_en === 1'b1) ? ring_on_periods + 1 : 0;

        // Check every period
        note(BOTH_PUMPS, !(dn_en === 1'b1 && up_en === 1'b1));
        if (pump_on) note(RATE_CODE, rate === 3'b001 || rate === 3'b011 || rate === 3'b111);
        else note(RATE_CODE, rate === 3'b000);
        note(IN_GATE, !(pump_on || rate !== 3'b000) || (phase >= 0 && phase < GATE));
        note(CLAMP_RULE, (clamp === 1'b1 && pcode_valid === 1'b0) || (clamp === 1'b0 && pcode_valid === 1'b1));
        if (pump_on && phase >= 1 && phase < GATE) note(STEADY, pump_now === pump_last);
        if (rst_n === 1'b1 && pcode_valid === 1'b1)
            note(GATE_TIME, dut.gate === ((phase >= 0 && phase < GATE) ? 1'b1 : 1'b0));

        // Check the pump against the rule table
        if (rst_n === 1'b1 && have_error && phase >= 0 && phase < GATE) begin
            if (pump_on) note(RULE_TABLE, limit !== 1'b1 && pump_now === rule(error_last));
            else note(RULE_TABLE, rule(error_last) == 5'b00000 || limit === 1'b1 || en_low);
        end

        // Check the target moves only at a boundary
        if (rst_n === 1'b1 && pcode_valid === 1'b1 && last_valid && int'(dut.target) != target_seen)
            note(BOUNDARY, phase == 0 || last_phase == WINDOW - 1);
        if (pcode_valid === 1'b1) target_seen = dut.target;

        // Compare LOCK and LIMIT one period after a window ends
        if (compare_next && rst_n === 1'b1) begin
            if (int'(dut.target) != target_last) begin
                limit_ref = 1'b0;
                far_run   = 0;
                stall_run = 0;
            end
            note(LOCK_RULE, lock === lock_ref);
            note(LIMIT_RULE, limit === limit_ref);
            w_lock  = lock;
            w_limit = limit;
            w_pump  = pump_now;
            compare_next = 1'b0;
            -> window_done;
        end

        // Read the window at its last period, as the controller does
        if (rst_n === 1'b1 && phase == WINDOW - 1) begin
            count = gate_edges;
            note(COUNT, int'(dut.ring_count) == count);
            error = int'(dut.target) - count;
            near  = (error >= -2) && (error <= 2);
            loose = (error >= 4) || (error <= -4);
            far   = (error >= 8) || (error <= -8);
            still = (count - count_last <= 1) && (count_last - count <= 1);
            lock_before = lock_ref;
            if (near) begin
                if (near_run >= 1) lock_ref = 1'b1;
                if (near_run < 2) near_run = near_run + 1;
            end else near_run = 0;
            if (loose) lock_ref = 1'b0;
            if (far && still) begin
                if (far_run >= 3) begin
                    limit_ref = 1'b1;
                    lock_ref  = 1'b0;
                end
                if (far_run < 4) far_run = far_run + 1;
            end else far_run = 0;
            down    = (error <= -2);
            pushing = (down || error >= 2) && !lock_before;
            moved   = down ? (anchor_ref - count >= 2) : (count - anchor_ref >= 2);
            if (!pushing) stall_run = 0;
            else if (stall_run == 0 || stall_down_ref != down || moved) begin
                anchor_ref     = count;
                stall_down_ref = down;
                stall_run      = 1;
            end else if (stall_run == STALL) begin
                limit_ref = 1'b1;
                lock_ref  = 1'b0;
            end else stall_run = stall_run + 1;
            error_last   = error;
            count_last   = count;
            target_last  = dut.target;
            have_error   = 1'b1;
            compare_next = 1'b1;
            windows      = windows + 1;
            w_error      = error;
            w_count      = count;
        end

        pump_last  = pump_now;
        last_valid = (pcode_valid === 1'b1);
        -> period_sampled;
    end

    // Start and end a case
    task automatic start_case(input string name);
        case_name     = name;
        case_checks   = 0;
        case_failures = 0;
        windows       = 0;
        for (int m = 0; m < MONITORS; m++) begin
            monitor_misses[m]  = 0;
            monitor_samples[m] = 0;
            monitor_first[m]   = 0.0;
        end
    endtask

    task automatic end_case(input int required);
        for (int m = 0; m < MONITORS; m++) begin
            if (monitor_samples[m] > 0)
                check(monitor_misses[m] == 0,
                      $sformatf("%s, %0d misses in %0d samples, first at %0.1f ns", monitor_name(m),
                                monitor_misses[m], monitor_samples[m], monitor_first[m]));
            else if (required[m])
                check(1'b0, $sformatf("%s, never evaluated", monitor_name(m)));
        end
        $display("ctrl_bench: case %s, %0d checks, %0d failures", case_name, case_checks, case_failures);
        $fflush();
    endtask

    // Wait for samples
    task automatic periods(input int count);
        repeat (count) @(period_sampled);
    endtask

    task automatic wait_phase(input int target_phase, output bit found);
        int n;
        n = 0;
        found = 1'b0;
        while (!found && n < 4 * WINDOW) begin
            @(period_sampled);
            n = n + 1;
            found = (phase == target_phase);
        end
    endtask

    task automatic wait_valid(input int most, output bit found);
        int n;
        n = 0;
        found = 1'b0;
        while (!found && n < most) begin
            @(period_sampled);
            n = n + 1;
            found = (pcode_valid === 1'b1);
        end
    endtask

    task automatic wait_lock(input int most_windows, output int taken);
        taken = 0;
        while (lock !== 1'b1 && taken < most_windows) begin
            @(window_done);
            taken = taken + 1;
        end
    endtask

    task automatic wait_ring(input logic level, input int most, output bit found);
        int n;
        n = 0;
        found = (ring_en === level);
        while (!found && n < most) begin
            @(period_sampled);
            n = n + 1;
            found = (ring_en === level);
        end
    endtask

    // Reset the controller and the loop, then release
    // Inputs move 2 ns after a sample, so the sample in the middle of a period never meets them.
    task automatic restart(input real f0_hz, input int fraction);
        @(period_sampled);
        #2;
        rst_n = 1'b0;
        en    = 1'b0;
        k     = 6'(fraction);
        loop.f0_hz          = f0_hz;
        loop.floor_v        = loop.NEG_FLOOR_V;
        loop.headroom_share = loop.NEG_STEP_V / (0.0 - loop.NEG_FLOOR_V);
        loop.ret_fraction   = loop.RET_FRACTION;
        loop.freeze         = 1'b0;
        loop.edge_shift     = 0;
        loop.vbb            = 0.0;
        loop.vbb_low        = 0.0;
        loop.vbb_high       = 0.0;
        periods(4);
        #2;
        rst_n = 1'b1;
        periods(6);
    endtask

    // Raise EN after a sample, returning its time
    task automatic raise_en(output real t_en);
        #2;
        en   = 1'b1;
        t_en = $realtime;
    endtask

    // Case 1: lock from zero bias
    task automatic case_normal_lock();
        bit  found, clamp_held, held;
        int  n, taken, ring_edge, gate_open_edge, gate_close_edge, valid_edge, gate_seen;
        real t_en, latency;

        start_case("normal_lock");
        restart(160.0e6, 60);
        check(clamp === 1'b1 && ring_en === 1'b0 && pcode_valid === 1'b0,
              "idle before EN with the clamp closed and the ring stopped");

        raise_en(t_en);
        clamp_held = 1'b1;
        ring_edge = -1;
        gate_open_edge = -1;
        gate_close_edge = -1;
        valid_edge = -1;
        gate_seen = 0;
        n = 0;
        while (pcode_valid !== 1'b1 && n < 40) begin
            @(period_sampled);
            n = n + 1;
            if (ring_en === 1'b1 && ring_edge < 0) ring_edge = ref_edges;
            if (dut.gate === 1'b1 && gate_open_edge < 0) gate_open_edge = ref_edges;
            if (dut.gate === 1'b0 && gate_open_edge >= 0 && gate_close_edge < 0) gate_close_edge = ref_edges;
            if (pcode_valid !== 1'b1 && clamp !== 1'b1) clamp_held = 1'b0;
        end
        valid_edge = ref_edges;
        check(pcode_valid === 1'b1, "PCODE_VALID rises after EN");
        latency = (valid_time - t_en) / REF_NS;
        check(latency >= 24.0 && latency <= 26.0,
              $sformatf("PCODE latched 24 REF periods after EN, took %0.2f", latency));
        check(gate_open_edge - ring_edge == 4,
              $sformatf("gate opens 4 periods after the ring starts, took %0d", gate_open_edge - ring_edge));
        check(gate_close_edge - gate_open_edge == GATE,
              $sformatf("zero-bias gate open 16 periods, was %0d", gate_close_edge - gate_open_edge));
        check(valid_edge - gate_close_edge == 2,
              $sformatf("count read 2 periods after the gate closes, took %0d", valid_edge - gate_close_edge));
        check(clamp_held, "clamp closed until PCODE_VALID");
        check(clamp === 1'b0, "clamp opens with PCODE_VALID");
        check(int'(pcode) == last_gate_edges,
              $sformatf("PCODE %0d equals the %0d ring edges in the gate", pcode, last_gate_edges));
        check(pcode >= 127 && pcode <= 129, $sformatf("PCODE %0d matches 160 MHz over 800 ns", pcode));
        check(int'(dut.target) == scale(60, pcode),
              $sformatf("target %0d is (60 x PCODE) >> 6", dut.target));
        check(dn_en === 1'b1 && up_en === 1'b0 && rate === 3'b111,
              $sformatf("negative pump at 50 MHz in the first window, saw %s", pump_text({rate, dn_en, up_en})));

        wait_lock(20, taken);
        check(lock === 1'b1, $sformatf("LOCK rises within 20 windows, took %0d", taken));
        held = 1'b1;
        repeat (20) begin
            @(window_done);
            if (lock !== 1'b1) held = 1'b0;
        end
        check(held, "LOCK stays high for 20 windows");
        check(w_error >= -2 && w_error <= 2, $sformatf("count within 2 of the target, e %0d", w_error));
        check(loop.vbb < -0.1, $sformatf("well below -0.1 V at lock, at %0.3f V", loop.vbb));
        check(loop.neg_cycles > 0 && loop.vbb_high <= 0.0, "negative pump ran and the well never rose above 0 V");
        $display("ctrl_bench: normal_lock: PCODE %0d, target %0d, LOCK %0.2f us after EN, well at %0.3f V",
                 pcode, dut.target, (lock_time - t_en) / 1000.0, loop.vbb);
        end_case(LOOP);
    endtask

    // Case 2: approach the lock point from below
    task automatic case_approach_from_below();
        bit  found, fast_seen, slower_seen, neg_while_low;
        int  taken, first_error;
        real t_en;

        start_case("approach_from_below");
        restart(160.0e6, 60);
        raise_en(t_en);
        wait_valid(40, found);
        check(found, "PCODE_VALID rises after EN");
        loop.vbb = -1.0;

        @(window_done);
        first_error = w_error;
        check(w_error >= 8, $sformatf("count far below the target with the well at -1.0 V, e %0d", w_error));
        check(w_pump === {3'b111, 2'b01},
              $sformatf("return pump at 50 MHz for e %0d, saw %s", w_error, pump_text(w_pump)));
        fast_seen = (w_pump === {3'b111, 2'b01});
        slower_seen = 1'b0;
        neg_while_low = 1'b0;
        taken = 1;
        while (lock !== 1'b1 && taken < 25) begin
            @(window_done);
            taken = taken + 1;
            if (w_pump[0] && w_pump[4:2] != 3'b111) slower_seen = 1'b1;
            if (w_pump[1] && w_error > -2) neg_while_low = 1'b1;
        end
        check(slower_seen, "return pump slows below 50 MHz as the error shrinks");
        check(!neg_while_low, "no negative pump while the count is below the target");
        check(lock === 1'b1, $sformatf("LOCK rises within 25 windows of the well at -1.0 V, took %0d", taken));
        repeat (4) @(window_done);
        check(lock === 1'b1 && w_error >= -2 && w_error <= 2,
              $sformatf("settled within 2 counts with LOCK high, e %0d", w_error));
        check(loop.ret_cycles > 0 && loop.vbb_high <= 0.0, "return pump ran and the well never rose above 0 V");
        $display("ctrl_bench: approach_from_below: first e %0d, LOCK after %0d windows, well at %0.3f V",
                 first_error, taken, loop.vbb);
        end_case(LOOP);
    endtask

    // Case 3: orbit through -2, 0, +2, 0, forcing the count window by window
    localparam int ORBIT = 25;
    int orbit_error [0:ORBIT-1] = '{-2, 0, 2, 0, -2, 0, 2, 0, 4, -2, 3, 0, 0, -3, -4, 0, 2, 1, -1, 7, 8, -7, -8, 0, 0};
    bit orbit_lock  [0:ORBIT-1] = '{ 0, 1, 1, 1,  1, 1, 1, 1, 0,  0, 0, 0, 1,  1,  0, 0, 1, 1,  1, 0, 0,  0,  0, 0, 1};

    task automatic case_orbit();
        bit  found;
        real t_en;

        start_case("orbit");
        restart(160.0e6, 63);
        loop.freeze = 1'b1;
        raise_en(t_en);
        wait_valid(40, found);
        check(found && pcode == 9'd128 && dut.target == 9'd126,
              $sformatf("PCODE 128 and target 126 at K 63 with the well held, saw %0d and %0d", pcode, dut.target));

        // The well is held at 0 V, so the count is 128 plus the forced offset and e is -2 minus the offset
        for (int n = 0; n < ORBIT; n++) begin
            wait_phase(4, found);
            loop.edge_shift = -2 - orbit_error[n];
            @(window_done);
            check(w_error == orbit_error[n],
                  $sformatf("window %0d reads e %0d, read %0d", n + 1, orbit_error[n], w_error));
            check(w_lock == orbit_lock[n],
                  $sformatf("LOCK after window %0d with e %0d is %0d, saw %0d", n + 1, orbit_error[n],
                            orbit_lock[n], w_lock));
            check(w_pump === rule(orbit_error[n]),
                  $sformatf("pump after e %0d is %s, saw %s", orbit_error[n], pump_text(rule(orbit_error[n])),
                            pump_text(w_pump)));
        end
        end_case(LOOP);
    endtask

    // Case 4: drop EN in every period of ZERO and COUNT0
    task automatic case_en_drop();
        bit   found, opened, valid_seen, pump_seen;
        int   from_state, last_state, period_in;
        real  t_en, latency;

        start_case("en_drop");
        for (int high_periods = 1; high_periods <= 22; high_periods++) begin
            period_in = high_periods - 1;
            restart(160.0e6, 60);
            opened = 1'b0;
            valid_seen = 1'b0;
            pump_seen = 1'b0;
            from_state = -1;
            last_state = dut.state;

            // Keep EN high for high_periods, so the controller sees it fall in period high_periods - 1
            raise_en(t_en);
            for (int n = 0; n < high_periods + 8; n++) begin
                @(period_sampled);
                if (n == high_periods - 1) begin
                    #2;
                    en = 1'b0;
                end
                if (clamp !== 1'b1) opened = 1'b1;
                if (pcode_valid !== 1'b0) valid_seen = 1'b1;
                if (dn_en !== 1'b0 || up_en !== 1'b0 || rate !== 3'b000) pump_seen = 1'b1;
                if (dut.state == dut.IDLE && last_state != dut.IDLE) from_state = last_state;
                last_state = dut.state;
            end
            check(dut.state == dut.IDLE, $sformatf("EN low in period %0d: back to IDLE", period_in));
            check(from_state == ((high_periods <= 4) ? dut.ZERO : dut.COUNT0),
                  $sformatf("EN low in period %0d: left %s for IDLE, state %0d", period_in,
                            (high_periods <= 4) ? "ZERO" : "COUNT0", from_state));
            check(!opened, $sformatf("EN low in period %0d: clamp stays closed", period_in));
            check(!valid_seen, $sformatf("EN low in period %0d: PCODE_VALID stays low", period_in));
            check(!pump_seen, $sformatf("EN low in period %0d: no pump runs", period_in));
            check(ring_en === 1'b0, $sformatf("EN low in period %0d: ring stopped in IDLE", period_in));

            // Start again with a faster ring, so only a fresh count can match it
            loop.f0_hz = 200.0e6;
            periods(2);
            raise_en(t_en);
            wait_valid(40, found);
            latency = (valid_time - t_en) / REF_NS;
            check(found && latency >= 24.0 && latency <= 26.0,
                  $sformatf("EN low in period %0d: next EN latches PCODE after 24 periods, took %0.2f",
                            period_in, latency));
            check(int'(pcode) == last_gate_edges && pcode >= 159 && pcode <= 161,
                  $sformatf("EN low in period %0d: next EN counts the 200 MHz ring afresh, PCODE %0d",
                            period_in, pcode));
        end
        end_case(ALWAYS);
    endtask

    // Case 5: hold for 2 ms with refresh, then resume
    task automatic case_hold();
        bit  found, stopped_at_end, late_pump, kept;
        int  taken, saved_pcode, saved_target, off_run, on_run, refreshes, off_bad, on_bad, off_pump;
        int  first_off, drop_phase, n;
        real t_en, t_drop, vbb_drop;

        start_case("hold");
        restart(160.0e6, 60);
        raise_en(t_en);
        wait_valid(40, found);
        wait_lock(25, taken);
        check(lock === 1'b1, $sformatf("LOCK rises before the hold, took %0d windows", taken));
        repeat (2) @(window_done);
        saved_pcode  = pcode;
        saved_target = dut.target;
        vbb_drop     = loop.vbb;

        // Drop EN in the middle of a window
        wait_phase(5, found);
        #2;
        en = 1'b0;
        t_drop = $realtime;
        late_pump = 1'b0;
        stopped_at_end = 1'b0;
        n = 0;
        while (ring_en === 1'b1 && n < 30) begin
            @(period_sampled);
            n = n + 1;
            if (n > 3 && (dn_en === 1'b1 || up_en === 1'b1)) late_pump = 1'b1;
            if (ring_en === 1'b0) stopped_at_end = (last_phase == WINDOW - 1);
        end
        check(!late_pump, "pumps stop within 3 periods of EN falling");
        check(ring_en === 1'b0 && stopped_at_end, "ring stops at the end of the window after EN falls");

        // Hold for 2 ms, timing every refresh
        off_run = 1;
        on_run = 0;
        refreshes = 0;
        off_bad = 0;
        on_bad = 0;
        off_pump = 0;
        first_off = -1;
        kept = 1'b1;
        for (int i = 0; i < 40000; i++) begin
            @(period_sampled);
            if (ring_en === 1'b1) begin
                if (off_run > 0) begin
                    if (off_run != 256) off_bad = off_bad + 1;
                    if (first_off < 0) first_off = off_run;
                    refreshes = refreshes + 1;
                    off_run = 0;
                end
                on_run = on_run + 1;
            end else begin
                if (on_run > 0) begin
                    if (on_run != 2 + WINDOW) on_bad = on_bad + 1;
                    on_run = 0;
                end
                off_run = off_run + 1;
                if (dn_en !== 1'b0 || up_en !== 1'b0 || rate !== 3'b000) off_pump = off_pump + 1;
            end
            if (pcode !== 9'(saved_pcode) || pcode_valid !== 1'b1 || dut.target !== 9'(saved_target)) kept = 1'b0;
        end
        check(refreshes >= 144, $sformatf("refresh windows in 2 ms of hold, %0d", refreshes));
        check(first_off == 256, $sformatf("first refresh after 256 periods of hold, after %0d", first_off));
        check(off_bad == 0, $sformatf("ring off for 256 periods between refresh windows, %0d intervals differ", off_bad));
        check(on_bad == 0, $sformatf("each refresh runs the ring 2 clearing periods and one window, %0d differ", on_bad));
        check(off_pump == 0, $sformatf("no pump while the ring is off in hold, %0d periods", off_pump));
        check(kept, "PCODE, PCODE_VALID and the target kept through the hold");
        check(lock === 1'b1, "LOCK still high after 2 ms of hold");
        check(w_error >= -2 && w_error <= 2, $sformatf("last refresh count within 2 of the target, e %0d", w_error));
        check(loop.vbb < -0.1, $sformatf("well still below -0.1 V after 2 ms of hold, at %0.3f V", loop.vbb));
        $display("ctrl_bench: hold: %0d refresh windows in 2 ms, well from %0.3f V to %0.3f V",
                 refreshes, vbb_drop, loop.vbb);

        // Resume while the ring is off
        wait_ring(1'b1, 300, found);
        wait_ring(1'b0, 30, found);
        periods(100);
        raise_en(t_en);
        wait_ring(1'b1, 10, found);
        check(found && ($realtime - t_en) / REF_NS <= 4.0,
              $sformatf("ring restarts within 4 periods of EN, took %0.2f", ($realtime - t_en) / REF_NS));
        wait_phase(0, found);
        check(found && dut.state == dut.TRACK, "tracking resumes without a new calibration");
        check(pcode == 9'(saved_pcode) && pcode_valid === 1'b1, "PCODE kept on resume");
        kept = 1'b1;
        repeat (10) begin
            @(window_done);
            if (ring_en !== 1'b1 || phase != 0) kept = 1'b0;
        end
        check(kept, "windows run back to back after resume");
        check(lock === 1'b1, "LOCK high after resume");
        end_case(LOOP);
    endtask

    // Case 6: read a fresh first count after hold
    task automatic case_first_count_after_hold();
        bit  found, late_pump;
        int  taken, n;
        real t_en, expected;

        start_case("first_count_after_hold");
        restart(160.0e6, 60);
        raise_en(t_en);
        wait_valid(40, found);

        // Drop EN in the second window while its pump runs
        @(window_done);
        wait_phase(5, found);
        check(found && (dn_en === 1'b1 || up_en === 1'b1),
              $sformatf("a pump runs in the second window, saw %s", pump_text({rate, dn_en, up_en})));
        #2;
        en = 1'b0;
        late_pump = 1'b0;
        n = 0;
        while (ring_en === 1'b1 && n < 30) begin
            @(period_sampled);
            n = n + 1;
            if (n > 3 && (dn_en === 1'b1 || up_en === 1'b1)) late_pump = 1'b1;
        end
        check(!late_pump, "pump stops within 3 periods of EN falling in the middle of its window");
        check(ring_en === 1'b0, "ring stops for the hold");

        // Speed the ring up while it is stopped and read the first refresh
        loop.f0_hz = 200.0e6;
        wait_ring(1'b1, 300, found);
        wait_phase(8, found);
        expected = loop.ring_hz() * GATE * REF_NS * 1.0e-9;
        @(window_done);
        check(found && w_count >= expected - 2.0 && w_count <= expected + 2.0,
              $sformatf("first refresh counts the 200 MHz ring, %0d against %0.1f", w_count, expected));
        $display("ctrl_bench: first_count_after_hold: first refresh at 200 MHz counts %0d against %0.1f",
                 w_count, expected);

        // Slow the ring down while it is stopped and resume
        wait_ring(1'b0, 30, found);
        periods(50);
        loop.f0_hz = 130.0e6;
        raise_en(t_en);
        wait_phase(0, found);
        check(found && dut.state == dut.TRACK, "tracking resumes");
        wait_phase(8, found);
        expected = loop.ring_hz() * GATE * REF_NS * 1.0e-9;
        @(window_done);
        check(found && w_count >= expected - 2.0 && w_count <= expected + 2.0,
              $sformatf("first count after resume counts the 130 MHz ring, %0d against %0.1f", w_count, expected));
        $display("ctrl_bench: first_count_after_hold: first window after resume at 130 MHz counts %0d against %0.1f",
                 w_count, expected);

        // Wait for LIMIT, with the target above the ring's zero-bias count
        n = 0;
        while (limit !== 1'b1 && n < 20) begin
            @(window_done);
            n = n + 1;
        end
        check(limit === 1'b1 && lock === 1'b0,
              $sformatf("LIMIT rises with the target above the zero-bias count, after %0d windows", n));
        end_case(LOOP);
    endtask

    // Case 7: step K at every phase of a window
    task automatic k_step(input int from_k, input int to_k, input int at_phase, input int glitch,
                          input bit use_glitch);
        bit    found, odd_value;
        int    settle_edge, boundary, earliest, latest, change_edge, changes, last_target, old_target, new_target;
        string label;

        old_target = scale(from_k, pcode);
        new_target = scale(to_k, pcode);
        if (use_glitch) label = $sformatf("K %0d to %0d through %0d at phase %0d", from_k, to_k, glitch, at_phase);
        else label = $sformatf("K %0d to %0d at phase %0d", from_k, to_k, at_phase);

        wait_phase(at_phase, found);
        #2;
        if (use_glitch) begin
            k = 6'(glitch);
            @(period_sampled);
            #2;
        end
        k = 6'(to_k);
        settle_edge = ref_edges;

        // Find the first boundary edge after two synchroniser flops and after two equal samples
        boundary = ref_edges + (WINDOW - phase);
        earliest = boundary;
        while (earliest < settle_edge + 3) earliest = earliest + WINDOW;
        latest = boundary;
        while (latest < settle_edge + 5) latest = latest + WINDOW;

        odd_value = 1'b0;
        changes = 0;
        change_edge = -1;
        last_target = dut.target;
        if (last_target != old_target) odd_value = 1'b1;
        repeat (3 * WINDOW) begin
            @(period_sampled);
            if (int'(dut.target) != last_target) begin
                changes = changes + 1;
                change_edge = ref_edges;
                last_target = dut.target;
            end
            if (int'(dut.target) != old_target && int'(dut.target) != new_target) odd_value = 1'b1;
        end
        check(changes == 1 && int'(dut.target) == new_target && change_edge >= earliest && change_edge <= latest,
              $sformatf("%s: target %0d once at a boundary %0d to %0d edges after K settles, saw %0d changes, the last to %0d at edge %0d",
                        label, new_target, earliest - settle_edge, latest - settle_edge, changes, dut.target,
                        change_edge - settle_edge));
        check(!odd_value, $sformatf("%s: no target other than %0d and %0d", label, old_target, new_target));
    endtask

    task automatic case_k_step();
        bit  found;
        real t_en;

        start_case("k_step");
        restart(160.0e6, 31);
        loop.freeze = 1'b1;
        raise_en(t_en);
        wait_valid(40, found);
        check(found && pcode == 9'd128 && dut.target == 9'd62,
              $sformatf("PCODE 128 and target 62 at K 31, saw %0d and %0d", pcode, dut.target));
        for (int p = 0; p < WINDOW; p++) begin
            k_step(31, 32, p, (p % 2 == 0) ? 0 : 63, 1'b1);
            k_step(32, 31, p, 0, 1'b0);
        end
        k_step(31, 60, 9, 0, 1'b0);
        for (int p = 0; p < WINDOW; p++) begin
            k_step(60, 50, p, (p % 2 == 0) ? 48 : 62, 1'b1);
            k_step(50, 60, p, 0, 1'b0);
        end
        end_case(LOOP | (1 << BOUNDARY));
    endtask

    // Case 8: run with K = 0
    task automatic case_k_zero();
        bit  found, pumped_after, lock_seen, limit_fell;
        int  n, run, run_at_limit, count_before;
        real t_en;

        start_case("k_zero");
        restart(160.0e6, 0);
        raise_en(t_en);
        wait_valid(40, found);
        check(found && dut.target == 9'd0, $sformatf("target 0 at K 0, saw %0d", dut.target));
        check(dn_en === 1'b1 && rate === 3'b111, "negative pump at 50 MHz in the first window");

        // Run until LIMIT, following the windows that are far and still
        n = 0;
        run = 0;
        run_at_limit = 0;
        lock_seen = 1'b0;
        count_before = pcode;
        while (limit !== 1'b1 && n < 40) begin
            @(window_done);
            n = n + 1;
            if ((w_error >= 8 || w_error <= -8) && w_count - count_before <= 1 && count_before - w_count <= 1)
                run = run + 1;
            else run = 0;
            count_before = w_count;
            if (lock === 1'b1) lock_seen = 1'b1;
        end
        run_at_limit = run;
        check(limit === 1'b1, $sformatf("LIMIT rises within 40 windows, took %0d", n));
        check(run_at_limit == 4, $sformatf("LIMIT after 4 windows far and still, after %0d", run_at_limit));
        check(w_count < int'(pcode) - 20, $sformatf("count fell from %0d to %0d before LIMIT", pcode, w_count));

        // Watch 10 windows with LIMIT high
        pumped_after = 1'b0;
        limit_fell = 1'b0;
        for (int i = 0; i < 10 * WINDOW; i++) begin
            @(period_sampled);
            if (dn_en !== 1'b0 || up_en !== 1'b0 || rate !== 3'b000) pumped_after = 1'b1;
            if (limit !== 1'b1) limit_fell = 1'b1;
            if (lock === 1'b1) lock_seen = 1'b1;
        end
        check(!pumped_after, "no pump while LIMIT is high");
        check(!limit_fell, "LIMIT stays high while K holds");
        check(!lock_seen, "LOCK stays low at K 0");
        $display("ctrl_bench: k_zero: LIMIT after %0d windows, count %0d, well at %0.3f V", n, w_count, loop.vbb);

        // Clear LIMIT with a new K and lock again
        #2;
        k = 6'd60;
        n = 0;
        while (int'(dut.target) != scale(60, pcode) && n < 4) begin
            @(window_done);
            n = n + 1;
        end
        check(int'(dut.target) == scale(60, pcode) && limit === 1'b0, "new K applies and clears LIMIT");
        wait_lock(30, n);
        check(lock === 1'b1, $sformatf("loop locks after K returns to 60, took %0d windows", n));
        end_case(LOOP);
    endtask

    // Case 9: calibrate with a ring that does not run
    task automatic dead_ring(input real f0_hz, input string label, input bit fails);
        bit  found, valid_seen, opened, pump_seen, limit_seen;
        int  count;
        real t_en, latency;

        restart(f0_hz, 60);
        raise_en(t_en);
        valid_seen = 1'b0;
        opened = 1'b0;
        pump_seen = 1'b0;
        limit_seen = 1'b0;
        count = -1;
        repeat (60) begin
            @(period_sampled);
            if (pcode_valid === 1'b1 && !valid_seen) count = last_gate_edges;
            if (pcode_valid !== 1'b0) valid_seen = 1'b1;
            if (clamp !== 1'b1) opened = 1'b1;
            if (dn_en !== 1'b0 || up_en !== 1'b0 || rate !== 3'b000) pump_seen = 1'b1;
            if (limit === 1'b1) limit_seen = 1'b1;
        end
        if (fails) begin
            check(int'(dut.ring_count) == closed_gate_edges,
                  $sformatf("%s: count %0d equals the %0d ring edges in the gate", label, dut.ring_count,
                            closed_gate_edges));
            latency = (limit_time - t_en) / REF_NS;
            check(limit_seen && latency >= 24.0 && latency <= 26.0,
                  $sformatf("%s: LIMIT rises at the end of the zero-bias count, after %0.2f periods", label, latency));
            check(!valid_seen, $sformatf("%s: PCODE_VALID stays low", label));
            check(!opened, $sformatf("%s: clamp stays closed", label));
            check(!pump_seen, $sformatf("%s: no pump runs", label));
            check(ring_en === 1'b0, $sformatf("%s: ring stopped after the count", label));
        end else begin
            check(valid_seen && int'(pcode) == count,
                  $sformatf("%s: PCODE %0d valid and equal to the %0d ring edges in the gate", label, pcode, count));
            check(!limit_seen, $sformatf("%s: LIMIT stays low", label));
        end
    endtask

    task automatic case_dead_ring();
        bit  found;
        real t_en;

        start_case("dead_ring");
        dead_ring(0.0, "dead ring", 1'b1);

        // Restart EN with a ring that runs
        #2;
        en = 1'b0;
        loop.f0_hz = 160.0e6;
        periods(4);
        raise_en(t_en);
        wait_valid(40, found);
        check(found && pcode >= 127 && pcode <= 129 && limit === 1'b0,
              $sformatf("next EN after a dead ring calibrates, PCODE %0d", pcode));

        dead_ring(25.0e6, "ring at 25 MHz, 20 counts", 1'b1);
        dead_ring(38.75e6, "ring at 38.75 MHz, 31 counts", 1'b1);
        dead_ring(40.0e6, "ring at 40 MHz, 32 counts", 1'b0);
        end_case(ALWAYS);
    endtask

    // Case 10: reset in the middle of tracking
    task automatic reset_now(input string label);
        int  edge_before;

        #7;
        edge_before = ref_edges;
        rst_n = 1'b0;
        #1;
        check(clamp === 1'b1, $sformatf("%s: clamp closes at once", label));
        check(dn_en === 1'b0 && up_en === 1'b0 && rate === 3'b000, $sformatf("%s: pumps stop at once", label));
        check(ring_en === 1'b0, $sformatf("%s: ring stops at once", label));
        check(pcode_valid === 1'b0 && lock === 1'b0 && limit === 1'b0,
              $sformatf("%s: PCODE_VALID, LOCK and LIMIT clear at once", label));
        check(ref_edges == edge_before, $sformatf("%s: no REF edge before the check", label));
    endtask

    task automatic case_reset_mid_track();
        bit  found, quiet;
        int  taken;
        real t_release, latency, t_en;

        start_case("reset_mid_track");
        restart(160.0e6, 60);
        raise_en(t_en);
        wait_valid(40, found);
        wait_phase(6, found);
        check(dn_en === 1'b1, "negative pump runs before the reset");
        reset_now("reset while pumping");

        // Hold reset a few periods with a faster ring, then release with EN high
        loop.f0_hz = 200.0e6;
        quiet = 1'b1;
        repeat (5) begin
            @(period_sampled);
            if (clamp !== 1'b1 || dn_en !== 1'b0 || up_en !== 1'b0 || ring_en !== 1'b0) quiet = 1'b0;
        end
        check(quiet, "clamp closed, ring and pumps stopped through the reset");
        #2;
        rst_n = 1'b1;
        t_release = $realtime;
        wait_valid(40, found);
        latency = (valid_time - t_release) / REF_NS;
        check(found && latency >= 24.0 && latency <= 28.0,
              $sformatf("calibrates again after release, PCODE after %0.2f periods", latency));
        check(int'(pcode) == last_gate_edges && pcode >= 159 && pcode <= 161,
              $sformatf("fresh PCODE %0d of the 200 MHz ring after release", pcode));

        // Reset again once locked
        wait_lock(25, taken);
        check(lock === 1'b1, $sformatf("LOCK rises after the new calibration, took %0d windows", taken));
        wait_phase(11, found);
        reset_now("reset while locked");
        periods(3);
        #2;
        en = 1'b0;
        rst_n = 1'b1;
        periods(40);
        check(dut.state == dut.IDLE && clamp === 1'b1 && ring_en === 1'b0 && pcode_valid === 1'b0,
              "released with EN low: stays idle with the clamp closed");
        end_case(ALWAYS);
    endtask

    // Case 11: a well that stops short of the target
    // The floor of the loop's negative pump is raised so that the count settles short_by and a
    // half counts above the target, and the gate reads it short_by or short_by + 1 counts short.
    // Near its floor the drawn pump moves the well about 1% of its headroom a cycle at rate 001
    // (2.8 mV at 0.3 V from the floor at tt in the model bench), so the loop's pump does the same.
    task automatic stop_short(input int short_by, input bit locks);
        bit  found, lock_seen, limit_seen;
        int  n, target;
        real t_en, floor_count;

        restart(160.0e6, 50);
        raise_en(t_en);
        wait_valid(40, found);
        target = dut.target;
        floor_count = target + short_by + 0.5;
        loop.floor_v = (floor_count / (loop.f0_hz * GATE * REF_NS * 1.0e-9) - 1.0) / loop.RING_PER_V;
        loop.headroom_share = 0.01;

        n = 0;
        lock_seen = 1'b0;
        limit_seen = 1'b0;
        while (n < 60 && !limit_seen) begin
            @(window_done);
            n = n + 1;
            if (lock === 1'b1) lock_seen = 1'b1;
            if (limit === 1'b1) limit_seen = 1'b1;
        end
        $display("ctrl_bench: %0d short: PCODE %0d, target %0d, count %0d after %0d windows, LOCK %0b, LIMIT %0b",
                 short_by, pcode, target, w_count, n, lock, limit);
        if (locks) begin
            check(lock_seen && !limit_seen,
                  $sformatf("%0d short: LOCK rises and LIMIT stays low over 60 windows", short_by));
        end else begin
            check(limit_seen, $sformatf("%0d short: LIMIT rises within 60 windows, took %0d", short_by, n));
            check(!lock_seen, $sformatf("%0d short: LOCK stays low", short_by));
            check(target - w_count <= -short_by,
                  $sformatf("%0d short: LIMIT rises with the count above the floor, e %0d", short_by, target - w_count));
        end
    endtask

    task automatic case_stop_short();
        start_case("stop_short");
        stop_short(3, 1'b0);
        stop_short(5, 1'b0);
        stop_short(7, 1'b0);
        stop_short(1, 1'b1);
        end_case(LOOP);
    endtask

    // Case 12: a return pump that stops moving the well
    task automatic case_return_stops();
        bit  found;
        int  n, taken;
        real t_en;

        start_case("return_stops");
        restart(160.0e6, 50);
        raise_en(t_en);
        wait_valid(40, found);
        wait_lock(30, taken);
        check(lock === 1'b1, $sformatf("LOCK rises at K 50, took %0d windows", taken));

        // Raise the target 6 counts with a return pump that moves nothing
        loop.ret_fraction = 0.0;
        #2;
        k = 6'd53;
        n = 0;
        while (limit !== 1'b1 && n < 40) begin
            @(window_done);
            n = n + 1;
        end
        check(limit === 1'b1 && lock === 1'b0, $sformatf("LIMIT rises within 40 windows, took %0d", n));
        check(w_error >= 2 && w_error < 8, $sformatf("LIMIT rises near the target, e %0d", w_error));
        $display("ctrl_bench: return_stops: LIMIT after %0d windows at e %0d", n, w_error);
        end_case(LOOP);
    endtask

    // Stop a run that hangs
    initial begin
        #(LIMIT_NS);
        $display("ctrl_bench: time limit of %0.1f ms reached in case %s", LIMIT_NS / 1.0e6, case_name);
        $fflush();
        $finish(0);
    end

    // Run the cases
    initial begin
        $display("ctrl_bench: controller bench around the loop model");
        case_normal_lock();
        case_approach_from_below();
        case_orbit();
        case_en_drop();
        case_hold();
        case_first_count_after_hold();
        case_k_step();
        case_k_zero();
        case_dead_ring();
        case_reset_mid_track();
        case_stop_short();
        case_return_stops();
        $display("ctrl_bench: done at %0.1f us", $realtime / 1000.0);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $fflush();
        $finish(0);
    end

endmodule
