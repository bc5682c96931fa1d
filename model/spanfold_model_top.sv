// =============================================================================
// spanfold_model_top.sv     Model run: stimulus, core, logic, record
// =============================================================================

`timescale 1ns / 1ps

module spanfold_model_top;

    // A period that is no whole number of sub-steps in picoseconds (6.667 ns
    // at 150 MS/s) rounds each delay to 1 ps. The input is computed from
    // the step count and stays exact, and the poles' steps grow by 0.2 %.
    parameter  real PERIOD_NS     = 10.0;
    parameter  int  SUBSTEPS      = 40;
    localparam int  RELEASE_EDGE  = 5;
    localparam int  SETTLE_EDGES  = 2;
    localparam int  MAX_CAL_EDGES = 1000;
    localparam real PI            = 3.14159265358979323846;

    logic        clk = 1'b0;
    logic        rst_n;
    real         vd;
    logic [7:0]  fine;
    logic [6:0]  coarse;
    logic [5:0]  code;
    logic [3:0]  trim;
    logic        cal_en;
    logic        cal_done;
    logic        zero;
    logic [47:0] ctrim;

    spanfold_core_model #(
        .PERIOD_NS (PERIOD_NS),
        .SUBSTEPS  (SUBSTEPS)
    ) core (
        .clk    (clk),
        .vd     (vd),
        .cal_en (cal_en),
        .trim   (trim),
        .zero   (zero),
        .ctrim  (ctrim),
        .fine   (fine),
        .coarse (coarse)
    );

    spanfold_logic logic_block (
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

    // =========================================================================
    // Stimulus
    // =========================================================================

    string kind;
    real   sine_hz;
    real   sine_amp_v;
    real   levels [];
    int    start_edge = -1;
    real   start_ns;

    task automatic load_stimulus(input string path);
        int    handle;
        int    count;
        string line;
        real   value;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open stimulus file %s", path);
        if ($fscanf(handle, "%s", kind) != 1)
            $fatal(1, "model: %s: no stimulus kind", path);

        if (kind == "sine") begin
            if ($fscanf(handle, "%f %f", sine_hz, sine_amp_v) != 2)
                $fatal(1, "model: %s: sine needs a frequency and an amplitude", path);
        end else if (kind == "levels") begin
            if ($fscanf(handle, "%d", count) != 1 || count < 1)
                $fatal(1, "model: %s: levels needs a count", path);
            levels = new[count];
            for (int i = 0; i < count; i++) begin
                if ($fscanf(handle, "%f", value) != 1)
                    $fatal(1, "model: %s: level %0d of %0d missing", path, i, count);
                levels[i] = value;
            end
        end else
            $fatal(1, "model: %s: unknown stimulus kind %s", path, kind);

        if ($fscanf(handle, "%s", line) == 1)
            $fatal(1, "model: %s: text after the stimulus", path);
        $fclose(handle);
    endtask

    // Input at time t. Level n is applied from the falling edge before
    // sampling edge start_edge + n, and the first level is held before it.
    function automatic real input_at(input real t, input int next_edge);
        int n;
        if (kind == "sine") begin
            if (start_edge < 0)
                return 0.0;
            return sine_amp_v * $sin(2.0 * PI * sine_hz * (t - start_ns) * 1e-9);
        end
        n = (start_edge < 0) ? 0 : next_edge - start_edge;
        if (n < 0)
            n = 0;
        if (n >= levels.size())
            n = levels.size() - 1;
        return levels[n];
    endfunction

    // =========================================================================
    // Sequence
    // =========================================================================

    string stimulus_file;
    string record_file;
    int    edges_after_start;
    int    record;

    function automatic real edge_time(input int index);
        return PERIOD_NS / 2.0 + index * PERIOD_NS;
    endfunction

    initial begin : drive
        int  step;
        int  clock_edge;
        int  phase;
        real t;
        real vd_at_edge;
        bit  cal_en_seen;

        if (!$value$plusargs("stimulus=%s", stimulus_file))
            $fatal(1, "model: no +stimulus=FILE given");
        if (!$value$plusargs("record=%s", record_file))
            $fatal(1, "model: no +record=FILE given");
        if (!$value$plusargs("edges=%d", edges_after_start) || edges_after_start < 1)
            $fatal(1, "model: no +edges=N given");
        if (SUBSTEPS % 2 != 0)
            $fatal(1, "model: SUBSTEPS must be even");
        load_stimulus(stimulus_file);

        record = $fopen(record_file, "w");
        if (record == 0)
            $fatal(1, "model: cannot write %s", record_file);
        $fdisplay(record, "release_edge %0d", RELEASE_EDGE);

        // after #0 every always block waits on its event, so the reset edge
        // is seen at time zero
        #0;
        rst_n       = 1'b0;
        vd          = input_at(0.0, 0);
        clock_edge  = -1;
        cal_en_seen = 1'b0;

        // Edge e rises at (e + 1/2) periods. Every event falls on a sub-step,
        // and the input is written before the clock moves.
        for (step = 1; ; step++) begin
            #(PERIOD_NS / SUBSTEPS);
            t     = step * PERIOD_NS / SUBSTEPS;
            phase = step % SUBSTEPS;

            if (cal_en === 1'b1)
                cal_en_seen = 1'b1;
            if (start_edge < 0 && cal_en_seen && cal_en === 1'b0) begin
                start_edge = clock_edge + SETTLE_EDGES;
                start_ns   = edge_time(start_edge);
                $fdisplay(record, "start_edge %0d", start_edge);
            end
            if (start_edge < 0 && clock_edge > MAX_CAL_EDGES)
                $fatal(1, "model: cal_en did not fall within %0d edges", MAX_CAL_EDGES);

            if (phase == 0) begin
                // mid-cycle read of the edge before
                $fdisplay(record, "edge %0d %.16e %b %b %b %b %b %b",
                          clock_edge, vd_at_edge, code, cal_en, cal_done, trim,
                          zero, ctrim);
                if (start_edge >= 0 && clock_edge >= start_edge + edges_after_start - 1) begin
                    $fdisplay(record, "end");
                    $fclose(record);
                    $finish(0);
                end
                if (clock_edge + 1 == RELEASE_EDGE)
                    rst_n = 1'b1;
                vd  = input_at(t, clock_edge + 1);
                clk = 1'b0;
            end else if (phase == SUBSTEPS / 2) begin
                clock_edge = clock_edge + 1;
                vd         = input_at(t, clock_edge);
                vd_at_edge = vd;
                clk        = 1'b1;
            end else if (phase < SUBSTEPS / 2)
                vd = input_at(t, clock_edge + 1);
            else
                vd = input_at(t, clock_edge);
        end
    end

endmodule
