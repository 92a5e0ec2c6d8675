// junwell loop model

`timescale 1ns / 1ps

module ctrl_loop #(
    parameter real F0_HZ          = 160.0e6,
    parameter real RING_PER_V     = 0.18,
    parameter real WELL_F         = 20.0e-12,
    parameter real LEAK_A         = 10.0e-9,
    parameter real LEAK_KNEE_V    = 0.05,
    parameter real NEG_STEP_V     = 6.0e-3,
    parameter real NEG_FLOOR_V    = -1.5,
    parameter real RET_FRACTION   = 0.013,
    parameter real CLAMP_OHM      = 1.0e3,
    parameter real SLOW_HZ        = 15.0e6,
    parameter real MIDDLE_HZ      = 33.0e6,
    parameter real FAST_HZ        = 50.0e6,
    parameter real STEP_NS        = 10.0,
    parameter real RING_START_NS  = 1.001,
    parameter real PULSE_NS       = 0.1
) (
    input  logic       ring_en,
    input  logic       clamp,
    input  logic       dn_en,
    input  logic       up_en,
    input  logic [2:0] rate,
    output logic       ring_clk,
    output logic       pump_clk
);

    // Let the bench change these while it runs
    real f0_hz;
    real vbb;
    real floor_v;
    real headroom_share;
    real ret_fraction;
    bit  freeze;
    int  edge_shift;

    // Count for the bench
    int  ring_edges;
    int  neg_cycles;
    int  ret_cycles;
    real vbb_low;
    real vbb_high;

    initial begin
        f0_hz          = F0_HZ;
        vbb            = 0.0;
        floor_v        = NEG_FLOOR_V;
        headroom_share = NEG_STEP_V / (0.0 - NEG_FLOOR_V);
        ret_fraction   = RET_FRACTION;
        freeze         = 1'b0;
        edge_shift     = 0;
        ring_edges     = 0;
        neg_cycles     = 0;
        ret_cycles     = 0;
        vbb_low        = 0.0;
        vbb_high       = 0.0;
        ring_clk       = 1'b0;
        pump_clk       = 1'b0;
    end

    // Find the ring frequency from the well level
    // RING_PER_V of 0.18 gives 23 counts per volt at 160 MHz over the 800 ns gate.
    function automatic real ring_hz();
        real f;
        f = f0_hz * (1.0 + RING_PER_V * vbb);
        return (f > 0.0) ? f : 0.0;
    endfunction

    // Find the pump clock from the rate code
    function automatic real pump_hz(input logic [2:0] code);
        case (code)
            3'b001:  return SLOW_HZ;
            3'b011:  return MIDDLE_HZ;
            3'b111:  return FAST_HZ;
            default: return 0.0;
        endcase
    endfunction

    // Track the extremes of the well
    task automatic note_level();
        if (vbb < vbb_low) vbb_low = vbb;
        if (vbb > vbb_high) vbb_high = vbb;
    endtask

    // Run the ring while enabled
    // Every period is a whole even number of picoseconds and the first rising edge
    // comes an odd number of picoseconds after the enable, which changes on a REF edge.
    // Rising edges therefore never meet a REF edge, and the count in a gate is exact.
    integer half_ps;
    integer extra;
    always begin
        wait (ring_en === 1'b1 && f0_hz > 0.0);
        #(RING_START_NS);
        while (ring_en === 1'b1 && ring_hz() > 0.0) begin
            half_ps = $rtoi(0.5e12 / ring_hz() + 0.5);
            if (edge_shift < 0) begin
                // Swallow one rising edge
                edge_shift = edge_shift + 1;
                #(2.0 * half_ps / 1000.0);
            end else begin
                ring_clk   = 1'b1;
                ring_edges = ring_edges + 1;
                #(half_ps / 1000.0);
                ring_clk = 1'b0;
                extra = edge_shift;
                edge_shift = 0;
                if (extra > 0 && half_ps / 1000.0 > (2.0 * extra + 1.0) * PULSE_NS) begin
                    // Add short pulses at the end of the low half
                    #(half_ps / 1000.0 - 2.0 * extra * PULSE_NS);
                    repeat (extra) begin
                        ring_clk   = 1'b1;
                        ring_edges = ring_edges + 1;
                        #(PULSE_NS);
                        ring_clk = 1'b0;
                        #(PULSE_NS);
                    end
                end else begin
                    edge_shift = extra;
                    #(half_ps / 1000.0);
                end
            end
        end
    end

    // Run the pump clock while a pump is enabled
    real pump_period_ns;
    always begin
        wait ((dn_en === 1'b1 || up_en === 1'b1) && pump_hz(rate) > 0.0);
        pump_period_ns = 1.0e9 / pump_hz(rate);
        #(pump_period_ns / 2.0);
        if ((dn_en === 1'b1 || up_en === 1'b1) && pump_hz(rate) > 0.0) begin
            pump_clk = 1'b1;

            // Step the well once a cycle
            // The step is a share of the headroom to the floor, and the bench may change both.
            if (dn_en === 1'b1) begin
                neg_cycles = neg_cycles + 1;
                if (!freeze && vbb > floor_v)
                    vbb = vbb - headroom_share * (vbb - floor_v);
            end else begin
                ret_cycles = ret_cycles + 1;
                if (!freeze) vbb = vbb - ret_fraction * vbb;
            end
            if (vbb > 0.0) vbb = 0.0;
            note_level();

            #(pump_period_ns / 2.0);
            pump_clk = 1'b0;
        end
    end

    // Leak toward 0 V and follow the clamp
    always begin
        #(STEP_NS);
        if (!freeze) begin
            vbb = vbb + LEAK_A * $tanh(-vbb / LEAK_KNEE_V) / WELL_F * STEP_NS * 1.0e-9;
            if (clamp === 1'b1) vbb = vbb * $exp(-STEP_NS * 1.0e-9 / (CLAMP_OHM * WELL_F));
            note_level();
        end
    end

endmodule
