// junwell controller reset test

`timescale 1ns / 1ps

module ctrl_reset;

    localparam real REF_NS       = 50.0;
    localparam real RING_HALF_NS = 3.125;
    localparam real LIMIT_NS     = 1.0e5;
    localparam int  BITS         = 19;

    logic       ref_clk = 1'b0;
    logic       ring_clk;
    logic       rst_n;
    logic       en;
    logic [5:0] k;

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

    always #(REF_NS / 2.0) ref_clk = ~ref_clk;

    // Run the ring clock, with unknown high halves while ring_unknown is set
    bit ring_unknown = 1'b1;
    initial ring_clk = 1'bx;
    always begin
        #(RING_HALF_NS);
        if (ring_clk === 1'b0) ring_clk = ring_unknown ? 1'bx : 1'b1;
        else ring_clk = 1'b0;
    end

    // Count output bits
    int unknown_outputs = 0;
    int outputs_checked = 0;
    int misses = 0;
    int phase_checked = 0;
    int phase_unknown = 0;

    function automatic string bit_name(input int index);
        case (index)
            19:         return "ring_en";
            18:         return "clamp";
            17:         return "dn_en";
            16:         return "up_en";
            13, 14, 15: return $sformatf("rate[%0d]", index - 13);
            4, 5, 6, 7, 8, 9, 10, 11, 12: return $sformatf("pcode[%0d]", index - 4);
            3:          return "pcode_valid";
            2:          return "lock";
            1:          return "limit";
            default:    return "none";
        endcase
    endfunction

    task automatic expect_value(input string name, input logic [2:0] seen, input logic [2:0] wanted,
                                input string when);
        // An unknown bit is counted among the unknown outputs, not here
        if (!$isunknown(seen) && seen !== wanted) begin
            misses = misses + 1;
            if (misses <= 20)
                $display("ctrl_reset: MISS reset value %s is %b, not %b, at %0.1f ns %s", name, seen, wanted,
                         $realtime, when);
        end
    endtask

    // Check every output bit, and the reset values where asked
    task automatic sample(input bit reset_values, input string when);
        logic [BITS:1] outputs;
        outputs = {ring_en, clamp, dn_en, up_en, rate, pcode, pcode_valid, lock, limit};
        for (int i = 1; i <= BITS; i++) begin
            outputs_checked = outputs_checked + 1;
            phase_checked = phase_checked + 1;
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_outputs = unknown_outputs + 1;
                phase_unknown = phase_unknown + 1;
                if (unknown_outputs <= 20)
                    $display("ctrl_reset: unknown output %s is %b at %0.1f ns %s", bit_name(i), outputs[i],
                             $realtime, when);
            end
        end
        if (reset_values) begin
            expect_value("clamp", {2'b00, clamp}, 3'b001, when);
            expect_value("ring_en", {2'b00, ring_en}, 3'b000, when);
            expect_value("dn_en", {2'b00, dn_en}, 3'b000, when);
            expect_value("up_en", {2'b00, up_en}, 3'b000, when);
            expect_value("rate", rate, 3'b000, when);
            expect_value("pcode_valid", {2'b00, pcode_valid}, 3'b000, when);
            expect_value("lock", {2'b00, lock}, 3'b000, when);
            expect_value("limit", {2'b00, limit}, 3'b000, when);
        end
    endtask

    // Sample twice a period, in the middle and just after the edge
    task automatic sample_periods(input int count, input bit reset_values, input string when);
        repeat (count) begin
            @(negedge ref_clk);
            sample(reset_values, when);
            @(posedge ref_clk);
            #1;
            sample(reset_values, when);
        end
    endtask

    task automatic report(input string name);
        $display("ctrl_reset: %s, %0d output bits checked, %0d unknown, PCODE %0d, PCODE_VALID %b", name,
                 phase_checked, phase_unknown, pcode, pcode_valid);
        $fflush();
        phase_checked = 0;
        phase_unknown = 0;
    endtask

    // Drive EN and K through unknown and toggling values, one step a period
    integer seed = 17;

    function automatic int pick(input int choices);
        return $unsigned($random(seed)) % choices;
    endfunction

    task automatic scramble(input int count);
        repeat (count) begin
            @(negedge ref_clk);
            #2;
            case (pick(4))
                0: en = 1'bx;
                1: en = 1'b0;
                2: en = 1'b1;
                default: en = 1'bz;
            endcase
            case (pick(3))
                0: k = 6'bxxxxxx;
                1: k = 6'(pick(64));
                default: k = 6'b1x0x1z;
            endcase
        end
    endtask

    // Stop a run that hangs
    initial begin
        #(LIMIT_NS);
        $display("ctrl_reset: time limit of %0.1f us reached", LIMIT_NS / 1000.0);
        $fflush();
        $finish(0);
    end

    initial begin
        $display("ctrl_reset: reset test of the controller, %0d output bits a sample", BITS);

        // Power up with every input unknown, then assert reset between REF edges
        #3;
        rst_n = 1'b0;
        #1;
        sample(1'b1, "just after reset is asserted at power-up");
        fork
            scramble(12);
            sample_periods(12, 1'b1, "in power-up reset with EN and K unknown or toggling");
        join
        ring_unknown = 1'b0;

        // Release with EN low and K known
        @(negedge ref_clk);
        #2;
        en = 1'b0;
        k = 6'd60;
        sample_periods(2, 1'b1, "in power-up reset with EN low");
        @(negedge ref_clk);
        #2;
        rst_n = 1'b1;
        sample_periods(10, 1'b1, "after release with EN low");
        report("power-up reset and release");

        // Calibrate and track
        @(negedge ref_clk);
        #2;
        en = 1'b1;
        sample_periods(120, 1'b0, "calibrating and tracking");
        report("calibration and tracking after release");

        // Reset while tracking, away from a REF edge
        @(posedge ref_clk);
        #10;
        rst_n = 1'b0;
        ring_unknown = 1'b1;
        #1;
        sample(1'b1, "just after reset is asserted while tracking");
        fork
            scramble(8);
            sample_periods(8, 1'b1, "in reset while tracking, EN, K and the ring unknown");
        join
        ring_unknown = 1'b0;
        @(negedge ref_clk);
        #2;
        en = 1'b1;
        k = 6'd60;
        sample_periods(2, 1'b1, "in reset with EN high");
        @(negedge ref_clk);
        #2;
        rst_n = 1'b1;
        sample_periods(120, 1'b0, "calibrating again after release");
        report("reset while tracking and release with EN high");

        // Pulse reset between REF edges
        @(posedge ref_clk);
        #5;
        rst_n = 1'b0;
        en = 1'bx;
        #2;
        sample(1'b1, "in a 10 ns reset pulse");
        #8;
        rst_n = 1'b1;
        en = 1'b1;
        sample_periods(60, 1'b0, "after a 10 ns reset pulse");
        report("short reset pulse");

        $display("ctrl_reset: %0d wrong reset values", misses);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("outputs_checked = %0d", outputs_checked);
        $fflush();
        $finish(0);
    end

endmodule
