// =============================================================================
// tb_logic_model.sv     Self-checking logic bench around the core model
// =============================================================================

`timescale 1ns / 1ps

module tb_logic_model;

    localparam real PERIOD_NS      = 10.0;
    localparam int  LATENCY        = 2;
    localparam int  RESET_EDGES    = 5;
    localparam int  MAX_CAL_CYCLES = 64;
    localparam int  MAX_EDGES      = 4096;
    localparam real CAL_INPUT_V    = -0.45;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    real        vd;
    logic [7:0] fine;
    logic [6:0] coarse;
    logic [5:0] code;
    logic [3:0] trim;
    logic       cal_en;
    logic       cal_done;

    spanfold_core_model #(.PERIOD_NS(PERIOD_NS)) core (
        .clk    (clk),
        .vd     (vd),
        .cal_en (cal_en),
        .trim   (trim),
        .fine   (fine),
        .coarse (coarse)
    );

    spanfold_logic dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .fine     (fine),
        .coarse   (coarse),
        .code     (code),
        .trim     (trim),
        .cal_en   (cal_en),
        .cal_done (cal_done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // =========================================================================
    // Bookkeeping
    // =========================================================================

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %.1f ns: %s", $realtime, message);
        end
    endtask

    // Edge e is the e-th rising edge from time zero. Inputs are written and
    // outputs read at falling edges, half a period from either side.
    int edge_index = -1;

    always @(posedge clk)
        edge_index = edge_index + 1;

    function automatic bit outputs_known();
        return (^{code, trim, cal_en, cal_done}) !== 1'bx;
    endfunction

    function automatic int ideal_code(input real value);
        real steps;
        steps = $floor(value / core.lsb_v) + 32.0;
        if (steps < 0.0)
            return 0;
        if (steps > 63.0)
            return 63;
        return int'(steps);
    endfunction

    // =========================================================================
    // Code checker
    // =========================================================================

    int  expected [MAX_EDGES];
    real sampled  [MAX_EDGES];
    bit  booked   [MAX_EDGES];
    int  pending  = 0;

    // the code read after edge e belongs to the sample of edge e - LATENCY
    always @(negedge clk) begin : read
        int index;
        index = edge_index - LATENCY;
        if (index >= 0 && index < MAX_EDGES && booked[index]) begin
            check(outputs_known() && code == expected[index],
                  $sformatf("Vd %.5f V sampled on edge %0d gave code %0d, expected %0d",
                            sampled[index], index, code, expected[index]));
            booked[index] = 1'b0;
            pending--;
        end
    end

    // apply Vd for the next rising edge and book its code
    task automatic sample(input real value);
        int index;
        @(negedge clk);
        vd    = value;
        index = edge_index + 1;
        if (index >= MAX_EDGES)
            $fatal(1, "edge limit reached");
        expected[index] = ideal_code(value);
        sampled[index]  = value;
        booked[index]   = 1'b1;
        pending++;
    endtask

    function automatic real mid_code(input int value);
        return (value - 32 + 0.5) * core.lsb_v;
    endfunction

    // =========================================================================
    // Reset and calibration
    // =========================================================================

    int first_edge;
    int done_edge;
    int fall_edge;

    task automatic reset_and_calibrate();
        bit code_off_cal_level;
        bit cal_en_low_early;

        vd = CAL_INPUT_V;
        #1;
        rst_n = 1'b0;
        #1;
        check(outputs_known(),
              $sformatf("outputs unknown in reset: code %b trim %b cal_en %b cal_done %b",
                        code, trim, cal_en, cal_done));
        check(code == 6'd0 && trim == 4'b1000 && !cal_en && !cal_done,
              $sformatf("reset values: code %0d trim %b cal_en %b cal_done %b",
                        code, trim, cal_en, cal_done));

        // release between edges, so the next rising edge is edge 0 of the logic
        repeat (RESET_EDGES) @(negedge clk);
        rst_n      = 1'b1;
        first_edge = edge_index + 1;
        done_edge  = -1;
        fall_edge  = -1;

        code_off_cal_level = 1'b0;
        cal_en_low_early   = 1'b0;
        while (done_edge < 0 && edge_index - first_edge < 2 * MAX_CAL_CYCLES) begin
            @(negedge clk);
            if (!outputs_known())
                check(1'b0, $sformatf("outputs unknown after edge %0d", edge_index));
            if (cal_done === 1'b1)
                done_edge = edge_index;
            if (fall_edge < 0 && edge_index > first_edge && cal_en !== 1'b1)
                fall_edge = edge_index;

            // The mux holds the tap pair at threshold 33 on the core while
            // Vd sits far below the range, so codes read 32 or 33.
            if (cal_en === 1'b1 && edge_index >= first_edge + 1 + LATENCY
                    && code != 6'd32 && code != 6'd33)
                code_off_cal_level = 1'b1;
            if (edge_index >= first_edge && fall_edge < 0 && cal_en !== 1'b1)
                cal_en_low_early = 1'b1;
        end

        check(done_edge >= 0 && done_edge - first_edge <= MAX_CAL_CYCLES,
              $sformatf("cal_done after %0d cycles, at most %0d allowed",
                        done_edge - first_edge, MAX_CAL_CYCLES));
        check(fall_edge > first_edge && fall_edge <= done_edge,
              $sformatf("cal_en fell after edge %0d, cal_done after edge %0d",
                        fall_edge, done_edge));
        check(!code_off_cal_level, "code left 32 and 33 on the calibration input");

        // comparator 1 sits on the calibration level with ideal parameters
        check(trim == 4'b1000 || trim == 4'b0111,
              $sformatf("trim %b after calibration, expected 0111 or 1000", trim));
    endtask

    // =========================================================================
    // Monitor after calibration
    // =========================================================================

    logic [3:0] final_trim;
    bit         monitoring = 1'b0;

    always @(negedge clk)
        if (monitoring) begin
            check(outputs_known() && cal_done === 1'b1 && cal_en === 1'b0
                      && trim === final_trim,
                  $sformatf("after calibration: cal_done %b cal_en %b trim %b",
                            cal_done, cal_en, trim));
        end

    // =========================================================================
    // Sequence
    // =========================================================================

    initial begin
        reset_and_calibrate();
        final_trim = trim;
        monitoring = 1'b1;

        // full-scale ramp, up and down
        for (int value = 0; value < 64; value++)
            sample(mid_code(value));
        for (int value = 63; value >= 0; value--)
            sample(mid_code(value));

        // every fold boundary, both ways, from one code off and from mid-fold
        for (int fold = 1; fold < 8; fold++) begin
            for (int i = 0; i < 3; i++) begin
                sample(mid_code(8 * fold - 1));
                sample(mid_code(8 * fold));
            end
            sample(mid_code(8 * fold - 1));
            sample(mid_code(8 * fold - 4));
            sample(mid_code(8 * fold + 3));
            sample(mid_code(8 * fold - 4));
        end

        // major carry 011111 to 100000 and back
        for (int i = 0; i < 8; i++) begin
            sample(mid_code(31));
            sample(mid_code(32));
        end
        sample(mid_code(31));

        // beyond either end of the range, and full-scale jumps between them
        sample(-0.41);
        sample(-0.45);
        sample(-0.6);
        sample(-1.0);
        sample(0.41);
        sample(0.45);
        sample(0.6);
        sample(1.0);
        sample(-1.0);
        sample(mid_code(0));
        sample(1.0);
        sample(mid_code(63));
        sample(-0.45);
        sample(mid_code(32));

        repeat (LATENCY + 2) @(negedge clk);
        check(pending == 0, $sformatf("%0d booked codes never read", pending));

        $display("calibration_cycles = %0d", done_edge - first_edge);
        $display("trim_code = %0d", final_trim);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
