// =============================================================================
// sar_cosim.sv -- sar with vector ports for ngspice d_cosim
// =============================================================================

// vlnggen sorts the ports of the top module, so the bits travel in one input
// and one output vector whose order is fixed here.
module sar_cosim (
    input  logic [3:0] din,
    output logic [9:0] dout
);

    logic [5:0] trim;
    logic       cal;
    logic       zero_en;
    logic       cal_busy;
    logic       cal_done;

    sar core (
        .sar_clk  (din[0]),
        .rst_n    (din[1]),
        .cal_en   (din[2]),
        .cmp      (din[3]),
        .trim     (trim),
        .cal      (cal),
        .zero_en  (zero_en),
        .cal_busy (cal_busy),
        .cal_done (cal_done)
    );

    assign dout = {trim, cal, zero_en, cal_busy, cal_done};

endmodule
