// =============================================================================
// tb_spanfold_logic.sv     Self-checking testbench for spanfold_logic
// =============================================================================

`timescale 1ns / 1ps

module tb_spanfold_logic;

    localparam int SIGN_EDGE    = 2;
    localparam int STEP_CYCLES  = 5;
    localparam int ZERO_EDGES   = 32;
    localparam int SEARCH_EDGE  = 33;
    localparam int FALL_EDGE    = 53;
    localparam int FLUSH_CYCLES = 4;
    localparam int CAL_CYCLES   = 57;
    localparam int MAX_CYCLES   = 64;
    localparam int MAX_EDGES    = 8192;
    localparam int MARKER_CODE  = 21;
    localparam int SEARCH       = 2;      // comparator of folder B's search
    localparam int RUN_CODE     = 42;
    localparam int CTRIM_MAX    = 31;

    typedef enum {HOLD, MARKER, SEARCH_FIXED, THRESHOLD} model_t;
    typedef enum {CLEAN, SPARSE, SKEWED} noise_t;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [7:0]  fine;
    logic [6:0]  coarse;
    logic [5:0]  code;
    logic [3:0]  trim;
    logic        cal_en;
    logic        cal_done;
    logic        zero;
    logic [47:0] ctrim;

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

    always #5 clk = ~clk;

    // =========================================================================
    // Bookkeeping
    // =========================================================================

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string message);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0d ns: %s", $time, message);
        end
    endtask

    // edge_count is N from 1 ns after rising edge N until rising edge N+1
    int edge_count = 0;

    always @(posedge clk)
        edge_count <= edge_count + 1;

    always @(posedge clk)
        if (edge_count > MAX_EDGES - 8) begin
            $display("FAIL at %0d ns: edge limit reached", $time);
            failed++;
            $display("%0d passed, %0d failed", passed, failed);
            $fatal(1);
        end

    // =========================================================================
    // Ideal comparator patterns
    // =========================================================================

    // fold -1 and fold 8 give the patterns beyond either end of the range
    function automatic logic [7:0] fine_pattern(input int fold, input int position);
        logic [7:0] bits;
        for (int n = 0; n < 8; n++)
            bits[n] = (fold % 2 == 0) ? (n <= position) : (n > position);
        return bits;
    endfunction

    function automatic logic [6:0] coarse_pattern(input int fold);
        logic [6:0] bits;
        for (int i = 0; i < 7; i++)
            bits[i] = (i < fold);
        return bits;
    endfunction

    // Icarus evaluates $isunknown of a concatenation wrongly inside a task
    // argument, so the outputs are checked through this reduction instead.
    function automatic bit outputs_known();
        return ^{code, trim, cal_en, cal_done, zero, ctrim} !== 1'bx;
    endfunction

    function automatic int distance(input int a, input int b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic logic [5:0] ctrim_of(input logic [47:0] bits, input int n);
        return bits[6 * n +: 6];
    endfunction

    // Search result for an offset of o trim steps at m = 0. A positive offset
    // keeps m while o - m is still positive, a negative one while o + m is
    // not yet positive.
    function automatic logic [5:0] expected_ctrim(input real o);
        int m;
        if (o > 0.0)
            m = int'($ceil(o)) - 1;
        else
            m = int'($floor(-o));
        if (m > CTRIM_MAX)
            m = CTRIM_MAX;
        return {o > 0.0, 5'(m)};
    endfunction

    function automatic real offset_left(input real o, input logic [5:0] setting);
        return o + (setting[5] ? -1.0 : 1.0) * real'(int'(setting[4:0]));
    endfunction

    // =========================================================================
    // Comparator model
    // =========================================================================

    // Every model drives fine and coarse 1 ns after the sampling edge and
    // holds them through the next edge, as the comparator latches do. The
    // outputs of the logic are read on the edge, before it updates them.
    model_t      model = HOLD;
    logic [7:0]  marker_fine;
    logic [6:0]  marker_coarse;
    logic [7:0]  run_fine;
    logic [6:0]  run_coarse;
    bit          search_level;
    int          threshold;
    noise_t      noise;
    real         offset_steps [8];
    int          first_edge;
    int          fall_edge;
    logic [3:0]  trim_at_edge;
    logic [47:0] ctrim_at_edge;
    logic        zero_at_edge;

    // Slot of a sample within its 5-cycle step: 1 to 3 are the decisions
    // that the votes count.
    function automatic int slot_of(input int logic_edge);
        if (logic_edge < SIGN_EDGE || logic_edge == ZERO_EDGES)
            return 0;
        if (logic_edge < ZERO_EDGES)
            return (logic_edge - SIGN_EDGE) % STEP_CYCLES;
        return (logic_edge - SEARCH_EDGE) % STEP_CYCLES;
    endfunction

    // SPARSE flips every third decision, which leaves at most one of any
    // three votes wrong. SKEWED flips every sample outside the vote window
    // and the middle one inside it, so a window off by one edge reaches the
    // wrong majority.
    function automatic bit flipped(input int logic_edge);
        int slot;
        slot = slot_of(logic_edge);
        case (noise)
            SPARSE:  return (logic_edge % 3 == 0);
            SKEWED:  return (slot == 0 || slot == 2 || slot == 4);
            default: return 1'b0;
        endcase
    endfunction

    function automatic logic [7:0] zeroed_decisions(input logic [47:0] setting, input bit wrong);
        logic [7:0] bits;
        for (int n = 0; n < 8; n++)
            bits[n] = (offset_left(offset_steps[n], ctrim_of(setting, n)) > 0.0) ^ wrong;
        return bits;
    endfunction

    always @(posedge clk) begin
        int logic_edge;
        trim_at_edge  = trim;
        ctrim_at_edge = ctrim;
        zero_at_edge  = zero;
        #1;
        logic_edge = edge_count - first_edge;
        case (model)
            MARKER:
                if (fall_edge >= 0 && edge_count >= fall_edge + 2) begin
                    fine   = run_fine;
                    coarse = run_coarse;
                end else begin
                    fine   = marker_fine;
                    coarse = marker_coarse;
                end

            SEARCH_FIXED: begin
                fine   = zero_at_edge ? zeroed_decisions(ctrim_at_edge, 1'b0) : marker_fine;
                coarse = marker_coarse;
                if (!zero_at_edge)
                    fine[SEARCH] = search_level;
            end

            THRESHOLD: begin
                if (zero_at_edge)
                    fine = zeroed_decisions(ctrim_at_edge, flipped(logic_edge));
                else begin
                    fine    = marker_fine;
                    fine[SEARCH] = (int'(trim_at_edge) < threshold) ^ flipped(logic_edge);
                end
                coarse = marker_coarse;
            end

            default: ;
        endcase
    end

    // =========================================================================
    // Calibration monitor
    // =========================================================================

    int          done_edge;
    int          zero_rise_edge;
    int          zero_fall_edge;
    int          zero_high_cycles;
    bit          zero_outside;
    bit          cal_en_before;
    bit          cal_en_dropped_early;
    bit          unknown_seen;
    bit          moved_after_done;
    logic [3:0]  trim_steps [8];
    int          trim_step_count;
    logic [3:0]  trim_at_done;
    logic [47:0] ctrim_at_done;

    always @(posedge clk) begin
        #2;
        if (rst_n === 1'b1 && first_edge >= 0) begin
            if (done_edge < 0 && cal_done === 1'b1) begin
                done_edge     = edge_count;
                trim_at_done  = trim;
                ctrim_at_done = ctrim;
            end else if (done_edge >= 0
                         && (trim !== trim_at_done || ctrim !== ctrim_at_done))
                moved_after_done = 1'b1;
            if (cal_en_before && cal_en === 1'b0)
                fall_edge = edge_count;
            if (zero === 1'b1) begin
                zero_high_cycles++;
                if (zero_rise_edge < 0)
                    zero_rise_edge = edge_count;
                if (zero_fall_edge >= 0 || cal_en !== 1'b1)
                    zero_outside = 1'b1;
            end else if (zero_rise_edge >= 0 && zero_fall_edge < 0)
                zero_fall_edge = edge_count;
            if (cal_en === 1'b1 && zero === 1'b0 && trim_step_count < 8
                    && (trim_step_count == 0 || trim_steps[trim_step_count - 1] !== trim)) begin
                trim_steps[trim_step_count] = trim;
                trim_step_count++;
            end
            if (edge_count >= first_edge && fall_edge < 0 && cal_en !== 1'b1)
                cal_en_dropped_early = 1'b1;
            if (!outputs_known())
                unknown_seen = 1'b1;
            cal_en_before = (cal_en === 1'b1);
        end
    end

    // =========================================================================
    // Code checker
    // =========================================================================

    int         expected_code [MAX_EDGES];
    int         tolerance     [MAX_EDGES];
    logic [7:0] sample_fine   [MAX_EDGES];
    logic [6:0] sample_coarse [MAX_EDGES];

    initial
        for (int i = 0; i < MAX_EDGES; i++)
            tolerance[i] = -1;

    always @(posedge clk) begin
        #2;
        if (edge_count >= 2 && tolerance[edge_count - 2] >= 0) begin
            int index;
            index = edge_count - 2;
            check(distance(int'(code), expected_code[index]) <= tolerance[index],
                  $sformatf("fine %b coarse %b gave code %0d, expected %0d (tolerance %0d)",
                            sample_fine[index], sample_coarse[index], code,
                            expected_code[index], tolerance[index]));
            tolerance[index] = -1;
        end
    end

    // drive one sample and book the code expected two edges later
    task automatic sample(input logic [7:0] fine_bits, input logic [6:0] coarse_bits,
                          input int expected, input int allowed);
        @(posedge clk);
        #1;
        fine                      = fine_bits;
        coarse                    = coarse_bits;
        expected_code[edge_count] = expected;
        tolerance[edge_count]     = allowed;
        sample_fine[edge_count]   = fine_bits;
        sample_coarse[edge_count] = coarse_bits;
    endtask

    // =========================================================================
    // Reset and calibration
    // =========================================================================

    task automatic apply_reset();
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check(outputs_known(),
              $sformatf("outputs unknown in reset: code %b trim %b cal_en %b cal_done %b zero %b ctrim %h",
                        code, trim, cal_en, cal_done, zero, ctrim));
        check(code == 6'd0 && trim == 4'b1000 && cal_en == 1'b0 && cal_done == 1'b0
                  && zero == 1'b0 && ctrim == 48'd0,
              $sformatf("reset values: code %0d trim %b cal_en %b cal_done %b zero %b ctrim %h",
                        code, trim, cal_en, cal_done, zero, ctrim));

        first_edge           = -1;
        done_edge            = -1;
        fall_edge            = -1;
        zero_rise_edge       = -1;
        zero_fall_edge       = -1;
        zero_high_cycles     = 0;
        zero_outside         = 1'b0;
        cal_en_before        = 1'b0;
        cal_en_dropped_early = 1'b0;
        unknown_seen         = 1'b0;
        moved_after_done     = 1'b0;
        trim_step_count      = 0;
        repeat (3) @(negedge clk);

        // release between edges, so the next rising edge is the first one
        rst_n      = 1'b1;
        first_edge = edge_count + 1;
    endtask

    task automatic await_calibration(input string label);
        for (int i = 0; i < 2 * MAX_CYCLES && done_edge < 0; i++) begin
            @(posedge clk);
            #3;
        end
        check(done_edge >= 0, {label, ": cal_done never rose"});
        check(done_edge - first_edge == CAL_CYCLES && CAL_CYCLES <= MAX_CYCLES,
              $sformatf("%s: cal_done rose %0d cycles after the first edge, expected %0d",
                        label, done_edge - first_edge, CAL_CYCLES));
        check(fall_edge - first_edge == FALL_EDGE && done_edge - fall_edge == FLUSH_CYCLES,
              $sformatf("%s: cal_en fell on edge %0d and %0d cycles before cal_done, expected %0d and %0d",
                        label, fall_edge - first_edge, done_edge - fall_edge,
                        FALL_EDGE, FLUSH_CYCLES));
        check(zero_rise_edge == first_edge && zero_fall_edge - first_edge == ZERO_EDGES
                  && zero_high_cycles == ZERO_EDGES && !zero_outside,
              $sformatf("%s: zero high from edge %0d to edge %0d (%0d cycles), expected 0 to %0d",
                        label, zero_rise_edge - first_edge, zero_fall_edge - first_edge,
                        zero_high_cycles, ZERO_EDGES));
        check(!cal_en_dropped_early, {label, ": cal_en low before the search finished"});
        check(!unknown_seen, {label, ": outputs unknown during calibration"});
    endtask

    task automatic hold_after_done(input string label, input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #3;
        end
        check(!moved_after_done && !zero_outside && cal_done === 1'b1 && !unknown_seen,
              $sformatf("%s: trim, comparator trim, zero or cal_done moved in the %0d cycles after cal_done",
                        label, cycles));
    endtask

    task automatic check_ctrim(input string label);
        for (int n = 0; n < 8; n++) begin
            logic [5:0] expected;
            expected = expected_ctrim(offset_steps[n]);
            check(ctrim_of(ctrim, n) === expected,
                  $sformatf("%s: comparator %0d at %.2f steps trimmed to %b, expected %b",
                            label, n, offset_steps[n], ctrim_of(ctrim, n), expected));
        end
    endtask

    task automatic calibrate_with_threshold(input int value, input noise_t kind);
        string label = $sformatf("threshold %0d, %s", value, kind.name());
        logic [3:0] expected = (value < 1) ? 4'd0 : 4'(value - 1);
        model     = THRESHOLD;
        threshold = value;
        noise     = kind;
        apply_reset();
        await_calibration(label);
        hold_after_done(label, 4);
        check(trim == expected,
              $sformatf("%s: trim %b, expected %b", label, trim, expected));
        check_ctrim(label);
    endtask

    // Folder B at 1111 or 0000 keeps its code.
    task automatic calibrate_at_rail(input bit level);
        string label = $sformatf("fine[%0d] held at %0d", SEARCH, level);
        logic [3:0] path [4];
        path[0] = 4'b1000;
        for (int b = 2; b >= 0; b--) begin
            path[3 - b]    = path[2 - b];
            path[3 - b][b] = 1'b1;
            if (!level)
                path[3 - b][b + 1] = 1'b0;
        end
        model       = SEARCH_FIXED;
        search_level = level;
        for (int n = 0; n < 8; n++)
            offset_steps[n] = 0.0;
        apply_reset();
        await_calibration(label);
        hold_after_done(label, 4);
        check(trim_step_count == 4,
              $sformatf("%s: %0d trim steps seen, expected 4", label, trim_step_count));
        for (int i = 0; i < 4 && i < trim_step_count; i++)
            check(trim_steps[i] == path[i],
                  $sformatf("%s: trim step %0d is %b, expected %b",
                            label, i, trim_steps[i], path[i]));
        check(trim == {4{level}},
              $sformatf("%s: trim %b after the search, expected %b", label, trim, {4{level}}));
    endtask

    task automatic plant_offsets(input real o0, input real o1, input real o2, input real o3,
                                 input real o4, input real o5, input real o6, input real o7);
        offset_steps = '{o0, o1, o2, o3, o4, o5, o6, o7};
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================

    initial begin
        rst_n         = 1'bx;
        fine          = 'x;
        coarse        = 'x;
        marker_fine   = fine_pattern(MARKER_CODE / 8, MARKER_CODE % 8);
        marker_coarse = coarse_pattern(MARKER_CODE / 8);
        run_fine      = fine_pattern(RUN_CODE / 8, RUN_CODE % 8);
        run_coarse    = coarse_pattern(RUN_CODE / 8);
        first_edge    = -1;
        fall_edge     = -1;
        noise         = CLEAN;
        plant_offsets(0, 0, 0, 0, 0, 0, 0, 0);
        #2;

        // Calibration with a marker on the inputs. Comparators that never
        // change their decision end at full magnitude on their own sign.
        model = MARKER;
        apply_reset();
        await_calibration("marker");
        for (int n = 0; n < 8; n++)
            check(ctrim_of(ctrim, n) == {marker_fine[n], 5'd31},
                  $sformatf("marker: comparator %0d trimmed to %b, expected %b",
                            n, ctrim_of(ctrim, n), {marker_fine[n], 5'd31}));
        for (int i = 0; i < 8; i++) begin
            check(code == RUN_CODE,
                  $sformatf("marker: code %0d at %0d cycles after cal_done, expected %0d",
                            code, i, RUN_CODE));
            @(posedge clk);
            #3;
        end
        hold_after_done("marker", 0);
        model = HOLD;

        // every code from its ideal pattern
        for (int value = 0; value < 64; value++)
            sample(fine_pattern(value / 8, value % 8), coarse_pattern(value / 8), value, 0);

        // coarse one fold late in the lower half, one fold early in the upper half
        for (int value = 0; value < 64; value++) begin
            int fold;
            int position;
            fold     = value / 8;
            position = value % 8;
            if (position <= 3 && fold >= 1)
                sample(fine_pattern(fold, position), coarse_pattern(fold - 1), value, 0);
            if (position >= 4 && fold <= 6)
                sample(fine_pattern(fold, position), coarse_pattern(fold + 1), value, 0);
        end

        // overrange
        for (int position = 5; position <= 6; position++)
            sample(fine_pattern(-1, position), coarse_pattern(0), 0, 0);
        for (int position = 1; position <= 2; position++)
            sample(fine_pattern(8, position), coarse_pattern(7), 63, 0);

        // Single bubbles. fine[0] also carries the fold parity, so it is
        // only flipped where it sits next to the thermometer edge.
        for (int value = 0; value < 64; value++) begin
            logic [7:0] ideal;
            ideal = fine_pattern(value / 8, value % 8);
            for (int n = 1; n < 8; n++)
                sample(ideal ^ (8'b1 << n), coarse_pattern(value / 8), value, 1);
            if (value % 8 == 0 || value % 8 == 7)
                sample(ideal ^ 8'b1, coarse_pattern(value / 8), value, 1);
        end

        // latency
        begin
            repeat (4)
                sample(fine_pattern(1, 2), coarse_pattern(1), 10, 0);
            sample(fine_pattern(6, 5), coarse_pattern(6), 53, 0);
            @(posedge clk);
            #3;
            check(code == 6'd10,
                  $sformatf("latency: code %0d one cycle after the sample, expected 10", code));
            @(posedge clk);
            #3;
            check(code == 6'd53,
                  $sformatf("latency: code %0d two cycles after the sample, expected 53", code));
        end
        repeat (4) @(posedge clk);

        // folder B rails, both kept
        calibrate_at_rail(1'b1);
        calibrate_at_rail(1'b0);

        // Comparator trims: both signs, zero, beyond the range at both ends,
        // and every comparator at its own offset.
        plant_offsets(3.5, -7.5, 0.0, 50.0, -50.0, 0.5, -0.5, 30.75);
        calibrate_with_threshold(2, CLEAN);
        calibrate_with_threshold(12, SKEWED);
        plant_offsets(-31.5, 31.25, 16.2, -16.2, 1.1, -1.1, 12.9, -23.7);
        calibrate_with_threshold(5, CLEAN);
        calibrate_with_threshold(11, SPARSE);
        calibrate_with_threshold(9, SKEWED);
        plant_offsets(21.5, -10.7, 10.2, -21.4, 31.9, -0.25, 0.25, 32.5);
        calibrate_with_threshold(8, SPARSE);
        calibrate_with_threshold(13, SKEWED);

        // folder B search across its range, rails included
        plant_offsets(0.4, -0.4, 0.6, -0.6, 2.7, -2.7, 0.9, -0.9);
        calibrate_with_threshold(0, CLEAN);
        calibrate_with_threshold(1, CLEAN);
        calibrate_with_threshold(15, CLEAN);
        calibrate_with_threshold(16, CLEAN);
        calibrate_with_threshold(6, SPARSE);
        calibrate_with_threshold(4, SKEWED);
        calibrate_with_threshold(10, SKEWED);
        calibrate_with_threshold(16, SKEWED);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1);
        $finish(0);
    end

endmodule
