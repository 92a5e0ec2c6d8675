// Controller shell for ngspice d_cosim

`timescale 1ns / 100ps

module junwell_cosim (
    input  logic [9:0]  din,
    output logic [18:0] dout
);

    logic [2:0] rate;
    logic [8:0] pcode;
    logic ring_en, clamp, dn_en, up_en, pcode_valid, lock, limit;

    junwell_ctrl ctrl (
        .ref_clk    (din[0]),
        .ring_clk   (din[1]),
        .rst_n      (din[2]),
        .en         (din[3]),
        .k          (din[9:4]),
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

    assign dout = {limit, lock, pcode_valid, pcode, rate, up_en, dn_en, clamp, ring_en};

    // Log each window as the controller reads it
    integer log_file;
    initial log_file = $fopen("windows.log", "w");

    always @(posedge din[0])
        if (ctrl.window_end && (ctrl.state == ctrl.COUNT0 || ctrl.state == ctrl.TRACK || ctrl.state == ctrl.REFRESH)) begin
            $fdisplay(log_file, "window %0.1f %0d %0d %0d %0d %0d %0d", $realtime, ctrl.state, ctrl.ring_count, ctrl.target, ctrl.lock, ctrl.limit, ctrl.pcode);
            $fflush(log_file);
        end

endmodule
