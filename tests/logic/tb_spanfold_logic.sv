// =============================================================================
// tb_spanfold_logic.sv     Self-checking testbench for spanfold_logic
// =============================================================================

`timescale 1ns / 1ps

module tb_spanfold_logic;

    localparam int WAKE_CYCLES  = 4;
    localparam int BIT_CYCLES   = 10;
    localparam int FLUSH_CYCLES = 4;
    localparam int CAL_CYCLES   = 48;
    localparam int MAX_EDGES    = 4096;
    localparam int MARKER_CODE  = 21;
    localparam int RUN_CODE     = 42;

    typedef enum {HOLD, MARKER, FINE1_FIXED, THRESHOLD} model_t;
    typedef enum {CLEAN, SPARSE, SKEWED} noise_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] fine;
    logic [6:0] coarse;
    logic [5:0] code;
    logic [3:0] trim;
    logic       cal_en;
    logic       cal_done;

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
        return ^{code, trim, cal_en, cal_done} !== 1'bx;
    endfunction

    function automatic int distance(input int a, input int b);
        return (a > b) ? a - b : b - a;
    endfunction

    // =========================================================================
    // Comparator model
    // =========================================================================

    // Every model drives fine and coarse 1 ns after the sampling edge and
    // holds them through the next edge, as the comparator latches do.
    model_t     model = HOLD;
    logic [7:0] marker_fine;
    logic [6:0] marker_coarse;
    logic [7:0] run_fine;
    logic [6:0] run_coarse;
    bit         fine1_level;
    int         threshold;
    noise_t     noise;
    int         slot_edge;
    bit         wrong;
    int         first_edge;
    int         fall_edge;
    logic [3:0] trim_at_edge;

    always @(posedge clk) begin
        trim_at_edge = trim;
        #1;
        case (model)
            MARKER:
                if (fall_edge >= 0 && edge_count >= fall_edge + 2) begin
                    fine   = run_fine;
                    coarse = run_coarse;
                end else begin
                    fine   = marker_fine;
                    coarse = marker_coarse;
                end

            FINE1_FIXED: begin
                fine    = marker_fine;
                fine[1] = fine1_level;
                coarse  = marker_coarse;
            end

            // SPARSE flips every third decision, which leaves at most three
            // of any seven votes wrong. SKEWED flips every sample outside the
            // vote window (2 to 8 edges after a trim step) and three inside
            // it, so a window off by one edge reaches the wrong majority.
            THRESHOLD: begin
                slot_edge = (edge_count - first_edge - WAKE_CYCLES) % BIT_CYCLES;
                case (noise)
                    SPARSE:  wrong = (edge_count % 3 == 0);
                    SKEWED:  wrong = (slot_edge == 0 || slot_edge % 2 == 1);
                    default: wrong = 1'b0;
                endcase
                fine    = marker_fine;
                fine[1] = (int'(trim_at_edge) < threshold) ^ wrong;
                coarse  = marker_coarse;
            end

            default: ;
        endcase
    end

    // =========================================================================
    // Calibration monitor
    // =========================================================================

    int         done_edge;
    bit         cal_en_before;
    bit         cal_en_dropped_early;
    bit         unknown_seen;
    logic [3:0] trim_steps [8];
    int         trim_step_count;

    always @(posedge clk) begin
        #2;
        if (rst_n === 1'b1 && first_edge >= 0) begin
            if (done_edge < 0 && cal_done === 1'b1)
                done_edge = edge_count;
            if (cal_en_before && cal_en === 1'b0)
                fall_edge = edge_count;
            if (cal_en === 1'b1 && trim_step_count < 8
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
              $sformatf("outputs unknown in reset: code %b trim %b cal_en %b cal_done %b",
                        code, trim, cal_en, cal_done));
        check(code == 6'd0 && trim == 4'b1000 && cal_en == 1'b0 && cal_done == 1'b0,
              $sformatf("reset values: code %0d trim %b cal_en %b cal_done %b",
                        code, trim, cal_en, cal_done));

        first_edge           = -1;
        done_edge            = -1;
        fall_edge            = -1;
        cal_en_before        = 1'b0;
        cal_en_dropped_early = 1'b0;
        unknown_seen         = 1'b0;
        trim_step_count      = 0;
        repeat (3) @(negedge clk);

        // release between edges, so the next rising edge is the first one
        rst_n      = 1'b1;
        first_edge = edge_count + 1;
    endtask

    task automatic await_calibration(input string label);
        for (int i = 0; i < 2 * CAL_CYCLES && done_edge < 0; i++) begin
            @(posedge clk);
            #3;
        end
        check(done_edge >= 0, {label, ": cal_done never rose"});
        check(done_edge - first_edge == CAL_CYCLES,
              $sformatf("%s: cal_done rose %0d cycles after the first edge, expected %0d",
                        label, done_edge - first_edge, CAL_CYCLES));
        check(fall_edge >= 0 && done_edge - fall_edge == FLUSH_CYCLES,
              $sformatf("%s: cal_en fell %0d cycles before cal_done, expected %0d",
                        label, done_edge - fall_edge, FLUSH_CYCLES));
        check(!cal_en_dropped_early, {label, ": cal_en low before the search finished"});
        check(!unknown_seen, {label, ": outputs unknown during calibration"});
    endtask

    task automatic calibrate_with_threshold(input int value, input noise_t kind);
        string label = $sformatf("threshold %0d, %s", value, kind.name());
        logic [3:0] expected = 4'(value - 1);
        model     = THRESHOLD;
        threshold = value;
        noise     = kind;
        apply_reset();
        await_calibration(label);
        check(trim == expected,
              $sformatf("%s: trim %b, expected %b", label, trim, expected));
    endtask

    task automatic calibrate_at_rail(input bit level);
        string label = $sformatf("fine[1] held at %0d", level);
        logic [3:0] path [4];
        path[0] = 4'b1000;
        for (int b = 2; b >= 0; b--) begin
            path[3 - b]    = path[2 - b];
            path[3 - b][b] = 1'b1;
            if (!level)
                path[3 - b][b + 1] = 1'b0;
        end
        model       = FINE1_FIXED;
        fine1_level = level;
        apply_reset();
        await_calibration(label);
        check(trim_step_count == 4,
              $sformatf("%s: %0d trim steps seen, expected 4", label, trim_step_count));
        for (int i = 0; i < 4 && i < trim_step_count; i++)
            check(trim_steps[i] == path[i],
                  $sformatf("%s: trim step %0d is %b, expected %b",
                            label, i, trim_steps[i], path[i]));
        check(trim == 4'b1000,
              $sformatf("%s: trim %b after the search, expected 1000", label, trim));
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
        #2;

        // calibration with a marker on the inputs
        model = MARKER;
        apply_reset();
        await_calibration("marker");
        for (int i = 0; i < 8; i++) begin
            check(code == RUN_CODE,
                  $sformatf("marker: code %0d at %0d cycles after cal_done, expected %0d",
                            code, i, RUN_CODE));
            @(posedge clk);
            #3;
        end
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

        // trim rails
        calibrate_at_rail(1'b1);
        calibrate_at_rail(1'b0);

        // mid-range search
        calibrate_with_threshold(2, CLEAN);
        calibrate_with_threshold(5, CLEAN);
        calibrate_with_threshold(8, CLEAN);
        calibrate_with_threshold(9, CLEAN);
        calibrate_with_threshold(12, CLEAN);
        calibrate_with_threshold(15, CLEAN);
        calibrate_with_threshold(6, SPARSE);
        calibrate_with_threshold(11, SPARSE);
        calibrate_with_threshold(4, SKEWED);
        calibrate_with_threshold(10, SKEWED);
        calibrate_with_threshold(13, SKEWED);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1);
        $finish(0);
    end

endmodule
