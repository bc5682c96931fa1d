// =============================================================================
// spanfold_cosim.sv     Single-vector wrapper for ngspice d_cosim
// =============================================================================

// vlnggen does not keep the port order, so every input is packed into din
// and every output into dout. The MSB is the first node of an A-element list.
module spanfold_cosim (
    input  logic [16:0] din,
    output logic [11:0] dout
);

    logic [5:0] code;
    logic [3:0] trim;
    logic       cal_en;
    logic       cal_done;

    spanfold_logic logic_core (
        .clk      (din[16]),
        .rst_n    (din[15]),
        .fine     (din[14:7]),
        .coarse   (din[6:0]),
        .code     (code),
        .trim     (trim),
        .cal_en   (cal_en),
        .cal_done (cal_done)
    );

    assign dout = {cal_done, cal_en, trim, code};

endmodule
