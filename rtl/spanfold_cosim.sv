// =============================================================================
// spanfold_cosim.sv     Single-vector wrapper for ngspice d_cosim
// =============================================================================

// vlnggen does not keep the port order, so every input is packed into din
// and every output into dout. The MSB is the first node of an A-element list.
//
// The d_cosim shim tests output bits with an int mask (1 << i), which fails
// from bit 32 up, so dout leaves through two ports of at most 31 bits. The
// build checks that vlnggen lists dout_high first, which keeps the A-element
// node list that of dout.
module spanfold_cosim (
    input  logic [16:0] din,
    output logic [29:0] dout_high,
    output logic [30:0] dout_low
);

    logic [5:0]  code;
    logic [3:0]  trim;
    logic        cal_en;
    logic        cal_done;
    logic        zero;
    logic [47:0] ctrim;
    logic [60:0] dout;

    spanfold_logic logic_core (
        .clk      (din[16]),
        .rst_n    (din[15]),
        .fine     (din[14:7]),
        .coarse   (din[6:0]),
        .code     (code),
        .trim     (trim),
        .cal_en   (cal_en),
        .cal_done (cal_done),
        .zero     (zero),
        .ctrim    (ctrim)
    );

    assign dout                  = {ctrim, zero, cal_done, cal_en, trim, code};
    assign {dout_high, dout_low} = dout;

endmodule
