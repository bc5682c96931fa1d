// =============================================================================
// tb_logic_model.sv     Self-checking logic bench around the core model
// =============================================================================

`timescale 1ns / 1ps

module tb_logic_model;

    localparam real PERIOD_NS      = 10.0;
    localparam int  LATENCY        = 2;
    localparam int  RESET_EDGES    = 5;
    localparam int  CAL_CYCLES     = 57;
    localparam int  MAX_CAL_CYCLES = 64;
    localparam int  ZERO_EDGES     = 32;
    localparam int  FALL_EDGE      = 53;
    localparam int  SETTLE_EDGES   = 2;
    localparam int  MAX_EDGES      = 4096;
    localparam int  CTRIM_MAX      = 31;
    localparam int  RUN_CODE       = 45;   // away from comparator 2, which may keep an offset
    localparam real CAL_INPUT_V    = -0.45;
    localparam real DECISION_EPS_V = 1e-9;
    localparam int  SEARCH_COMPARATOR = 2;     // folder B's search reads it

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    real         vd;
    logic [7:0]  fine;
    logic [6:0]  coarse;
    logic [5:0]  code;
    logic [3:0]  trim;
    logic        cal_en;
    logic        cal_done;
    logic        zero;
    logic [47:0] ctrim;

    spanfold_core_model #(.PERIOD_NS(PERIOD_NS)) core (
        .clk    (clk),
        .vd     (vd),
        .cal_en (cal_en),
        .trim   (trim),
        .zero   (zero),
        .ctrim  (ctrim),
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
        .cal_done (cal_done),
        .zero     (zero),
        .ctrim    (ctrim)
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
        return (^{code, trim, cal_en, cal_done, zero, ctrim}) !== 1'bx;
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

    function automatic real mid_code(input int value);
        return (value - 32 + 0.5) * core.lsb_v;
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

    // =========================================================================
    // Planted offsets and expected trims
    // =========================================================================

    real ideal_b_amp_v;
    real ideal_step_v;

    // offsets in mV, steps equal unless set after
    task automatic plant(input real o0, input real o1, input real o2, input real o3,
                         input real o4, input real o5, input real o6, input real o7,
                         input real b_scale);
        core.fine_offset_v  = '{o0, o1, o2, o3, o4, o5, o6, o7};
        for (int n = 0; n < 8; n++) begin
            core.fine_offset_v[n] *= 1e-3;
            core.ctrim_step_v[n]   = ideal_step_v;
        end
        core.folder_b_amp_v = ideal_b_amp_v * b_scale;
    endtask

    task automatic plant_steps(input real s0, input real s1, input real s2, input real s3,
                               input real s4, input real s5, input real s6, input real s7);
        core.ctrim_step_v = '{s0, s1, s2, s3, s4, s5, s6, s7};
        for (int n = 0; n < 8; n++)
            core.ctrim_step_v[n] *= 1e-3;
    endtask

    // A positive offset of o steps keeps m while o - m is still positive, a
    // negative one while o + m is not yet positive.
    function automatic logic [5:0] expected_ctrim(input int n);
        real o;
        int  m;
        o = core.fine_offset_v[n] / core.ctrim_step_v[n];
        if (o > 0.0)
            m = int'($ceil(o)) - 1;
        else
            m = int'($floor(-o));
        if (m > CTRIM_MAX)
            m = CTRIM_MAX;
        return {o > 0.0, 5'(m)};
    endfunction

    function automatic real residual_v(input int n);
        logic [5:0] setting;
        setting = ctrim[6 * n +: 6];
        return core.fine_offset_v[n]
               + (setting[5] ? -1.0 : 1.0) * real'(int'(setting[4:0])) * core.ctrim_step_v[n];
    endfunction

    // Comparator 2 on the calibration input, with folder B linear in the
    // trim. The search ends one below the number of codes that decide 1, so
    // a code that decides within DECISION_EPS_V of zero widens the range.
    real cal_a_v;
    real cal_b_v;
    int  search_low;
    int  search_high;

    task automatic expected_search();
        real input_v;
        int  sure;
        int  maybe;
        sure  = 0;
        maybe = 0;
        for (int t = 0; t < 16; t++) begin
            input_v = core.fine_cos[SEARCH_COMPARATOR] * cal_a_v
                      + core.fine_sin[SEARCH_COMPARATOR] * cal_b_v * (1.0 + core.trim_step * (t - 8))
                      + residual_v(SEARCH_COMPARATOR);
            if (input_v > DECISION_EPS_V)
                sure++;
            if (input_v > -DECISION_EPS_V)
                maybe++;
        end
        search_low  = (sure > 0) ? sure - 1 : 0;
        search_high = (maybe > 0) ? maybe - 1 : 0;
    endtask

    // =========================================================================
    // Reset and calibration
    // =========================================================================

    int first_edge;
    int done_edge;
    int fall_edge;
    int zero_rise_edge;
    int zero_fall_edge;

    task automatic reset_and_calibrate(input string label);
        bit code_off_cal_level;
        bit cal_en_low_early;
        bit zero_outside;
        bit cal_read;

        vd = CAL_INPUT_V;
        #1;
        rst_n = 1'b0;
        #1;
        check(outputs_known(),
              $sformatf("%s: outputs unknown in reset: code %b trim %b cal_en %b cal_done %b zero %b ctrim %h",
                        label, code, trim, cal_en, cal_done, zero, ctrim));
        check(code == 6'd0 && trim == 4'b1000 && !cal_en && !cal_done && !zero && ctrim == 48'd0,
              $sformatf("%s: reset values: code %0d trim %b cal_en %b cal_done %b zero %b ctrim %h",
                        label, code, trim, cal_en, cal_done, zero, ctrim));

        // release between edges, so the next rising edge is edge 0 of the logic
        repeat (RESET_EDGES) @(negedge clk);
        rst_n          = 1'b1;
        first_edge     = edge_index + 1;
        done_edge      = -1;
        fall_edge      = -1;
        zero_rise_edge = -1;
        zero_fall_edge = -1;

        code_off_cal_level = 1'b0;
        cal_en_low_early   = 1'b0;
        zero_outside       = 1'b0;
        cal_read           = 1'b0;
        while (done_edge < 0 && edge_index - first_edge < 2 * MAX_CAL_CYCLES) begin
            @(negedge clk);
            if (!outputs_known())
                check(1'b0, $sformatf("%s: outputs unknown after edge %0d", label, edge_index));
            if (cal_done === 1'b1)
                done_edge = edge_index;
            if (fall_edge < 0 && edge_index > first_edge && cal_en !== 1'b1)
                fall_edge = edge_index;
            if (zero === 1'b1) begin
                if (zero_rise_edge < 0)
                    zero_rise_edge = edge_index;
                if (zero_fall_edge >= 0 || cal_en !== 1'b1)
                    zero_outside = 1'b1;
            end else if (zero_rise_edge >= 0 && zero_fall_edge < 0)
                zero_fall_edge = edge_index;

            // folder B and comparator 2 on the calibration input at trim 1000
            if (!cal_read && zero_fall_edge >= 0 && edge_index > zero_fall_edge) begin
                cal_a_v  = core.a_out;
                cal_b_v  = core.b_out;
                cal_read = 1'b1;
            end

            // The mux holds the tap pair at threshold 34 on the core while
            // Vd sits far below the range, so codes read 33 or 34 once the
            // fold lines are back.
            if (cal_en === 1'b1 && zero_fall_edge >= 0
                    && edge_index >= zero_fall_edge + 1 + LATENCY
                    && code != 6'd33 && code != 6'd34)
                code_off_cal_level = 1'b1;
            if (edge_index >= first_edge && fall_edge < 0 && cal_en !== 1'b1)
                cal_en_low_early = 1'b1;

            // the first settled sample is taken SETTLE_EDGES after cal_en falls
            if (fall_edge >= 0 && edge_index == fall_edge + SETTLE_EDGES - 1)
                vd = mid_code(RUN_CODE);
        end

        check(done_edge >= 0 && done_edge - first_edge == CAL_CYCLES
                  && CAL_CYCLES <= MAX_CAL_CYCLES,
              $sformatf("%s: cal_done after %0d cycles, expected %0d and at most %0d",
                        label, done_edge - first_edge, CAL_CYCLES, MAX_CAL_CYCLES));
        check(fall_edge - first_edge == FALL_EDGE,
              $sformatf("%s: cal_en fell after edge %0d, expected %0d",
                        label, fall_edge - first_edge, FALL_EDGE));
        check(zero_rise_edge == first_edge && zero_fall_edge - first_edge == ZERO_EDGES
                  && !zero_outside,
              $sformatf("%s: zero high after edges %0d to %0d, expected 0 to %0d, outside %b",
                        label, zero_rise_edge - first_edge, zero_fall_edge - first_edge - 1,
                        ZERO_EDGES - 1, zero_outside));
        check(!code_off_cal_level, {label, ": code left 33 and 34 on the calibration input"});
        check(!cal_en_low_early, {label, ": cal_en low before the search finished"});
        check(cal_read, {label, ": folded signals never read on the calibration input"});

        // Vd moved to the marker code for the first settled sample, so a
        // code from an earlier sample shows here
        for (int i = 0; i < 4; i++) begin
            check(cal_done === 1'b1 && code == RUN_CODE,
                  $sformatf("%s: code %0d at %0d cycles after cal_done, expected %0d",
                            label, code, i, RUN_CODE));
            @(negedge clk);
        end
    endtask

    task automatic check_trims(input string label);
        for (int n = 0; n < 8; n++) begin
            logic [5:0] wanted;
            real        o;
            real        step;
            real        left;
            wanted = expected_ctrim(n);
            o      = core.fine_offset_v[n];
            step   = core.ctrim_step_v[n];
            left   = residual_v(n);
            check(ctrim[6 * n +: 6] === wanted,
                  $sformatf("%s: comparator %0d at %+.3f mV trimmed to %b, expected %b",
                            label, n, o * 1e3, ctrim[6 * n +: 6], wanted));

            // within range the residual lies within one step on the sign's side
            if (o > -(CTRIM_MAX + 1) * step && o <= (CTRIM_MAX + 1) * step)
                check(o > 0.0 ? (left > 0.0 && left <= step) : (left <= 0.0 && left > -step),
                      $sformatf("%s: comparator %0d left at %+.4f mV, step %.3f mV",
                                label, n, left * 1e3, step * 1e3));
        end

        expected_search();
        check(int'(trim) >= search_low && int'(trim) <= search_high,
              $sformatf("%s: folder B trim %b, expected %0d to %0d",
                        label, trim, search_low, search_high));
    endtask

    // =========================================================================
    // Monitor after calibration
    // =========================================================================

    logic [3:0]  final_trim;
    logic [47:0] final_ctrim;
    bit          monitoring = 1'b0;

    always @(negedge clk)
        if (monitoring) begin
            check(outputs_known() && cal_done === 1'b1 && cal_en === 1'b0 && zero === 1'b0
                      && trim === final_trim && ctrim === final_ctrim,
                  $sformatf("after calibration: cal_done %b cal_en %b zero %b trim %b ctrim %h",
                            cal_done, cal_en, zero, trim, ctrim));
        end

    // =========================================================================
    // Sequence
    // =========================================================================

    initial begin
        #1;
        ideal_b_amp_v = core.folder_b_amp_v;
        ideal_step_v  = core.ctrim_step_v[0];

        // both signs, zero, beyond the range at both ends
        plant(2.1, -4.5, 0.0, 30.0, -30.0, 0.3, -0.3, 18.45, 1.0);
        reset_and_calibrate("spread offsets");
        check_trims("spread offsets");

        plant(-18.9, 18.75, 9.72, -9.72, 0.66, -0.66, 7.74, -14.22, 1.0);
        reset_and_calibrate("offsets near the range ends");
        check_trims("offsets near the range ends");

        plant(-5.31, 7.32, 13.9, -16.61, 20.4, -24.15, 23.2, -0.2, 1.0);
        plant_steps(0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.85);
        reset_and_calibrate("unequal steps");
        check_trims("unequal steps");

        // comparator 2 beyond its range drives folder B to either rail
        plant(0.0, 0.0, 30.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0);
        reset_and_calibrate("comparator 2 high");
        check_trims("comparator 2 high");
        check(trim == 4'b1111, $sformatf("comparator 2 high: trim %b, expected 1111 kept", trim));

        plant(0.0, 0.0, -30.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0);
        reset_and_calibrate("comparator 2 low");
        check_trims("comparator 2 low");
        check(trim == 4'b0000, $sformatf("comparator 2 low: trim %b, expected 0000 kept", trim));

        // folder B 2.2 % low and 1.8 % high, nulled at codes 12 and 4
        plant(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0 / (1.0 + core.trim_step * 4.5));
        reset_and_calibrate("folder B low");
        check_trims("folder B low");
        check(trim == 4'b1100, $sformatf("folder B low: trim %b, expected 1100", trim));

        plant(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0 / (1.0 - core.trim_step * 3.5));
        reset_and_calibrate("folder B high");
        check_trims("folder B high");
        check(trim == 4'b0100, $sformatf("folder B high: trim %b, expected 0100", trim));

        // ideal core, then conversion
        plant(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0);
        reset_and_calibrate("ideal");
        check_trims("ideal");
        check(ctrim == 48'd0, $sformatf("ideal: comparator trims %h, expected all 0", ctrim));
        check(trim == 4'b1000 || trim == 4'b0111,
              $sformatf("ideal: trim %b after calibration, expected 0111 or 1000", trim));
        final_trim  = trim;
        final_ctrim = ctrim;
        monitoring  = 1'b1;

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
