// =============================================================================
// spanfold_core_model.sv     Real-number model of the converter core
// =============================================================================

`timescale 1ns / 1ps

module spanfold_core_model #(
    parameter real PERIOD_NS = 10.0,
    parameter int  SUBSTEPS  = 40
) (
    input  logic        clk,
    input  real         vd,
    input  logic        cal_en,
    input  logic [3:0]  trim,
    input  logic        zero,
    input  logic [47:0] ctrim,
    output logic [7:0]  fine,
    output logic [6:0]  coarse
);

    localparam int  QUADS        = 17;
    localparam int  NAMES        = 76;
    localparam int  TRIM_MID     = 8;
    localparam real OUTPUT_DELAY = 1.0;      // ns, clock to latch output
    localparam real PI           = 3.14159265358979323846;

    // =========================================================================
    // Parameters
    // =========================================================================

    real lsb_v;
    real ladder_threshold_v [QUADS];
    real quad_offset_v      [QUADS];
    real crossing_v         [QUADS];
    real folder_a_amp_v;
    real folder_b_amp_v;
    real folder_a_width_v;
    real folder_b_width_v;
    real trim_step;
    real folder_pole_hz;
    real array_pole_hz;
    real fine_angle_deg     [8];
    real fine_offset_v      [8];
    real ctrim_step_v       [8];
    real coarse_offset_v    [1:7];
    real noise_v;
    real cal_level_v;
    int  seed;

    real fine_cos           [8];
    real fine_sin           [8];
    real folder_tau_ns;
    real array_tau_ns;

    // =========================================================================
    // State
    // =========================================================================

    real a_out;              // folded signals at the comparators
    real b_out;
    real p_out;              // Vd as the array outputs follow it
    real a_in;               // pole inputs at t_state
    real b_in;
    real p_in;
    real b_amp;              // folder B amplitude at the present trim
    real t_state = -1.0;

    real step_ns;            // step of the coefficients below
    real folder_decay;
    real folder_gain;
    real array_decay;
    real array_gain;

    string names  [NAMES];
    real   values [NAMES];
    bit    seen   [NAMES];

    // The order here is the order of spanfold/model.py PARAMETER_NAMES.
    function automatic void list_names();
        int i;
        i = 0;
        names[i++] = "lsb_v";
        for (int k = 0; k < QUADS; k++) names[i++] = $sformatf("ladder_threshold_v_%0d", k);
        for (int k = 0; k < QUADS; k++) names[i++] = $sformatf("quad_offset_v_%0d", k);
        names[i++] = "folder_a_amp_v";
        names[i++] = "folder_b_amp_v";
        names[i++] = "folder_a_width_v";
        names[i++] = "folder_b_width_v";
        names[i++] = "trim_step";
        names[i++] = "folder_pole_hz";
        names[i++] = "array_pole_hz";
        for (int n = 0; n < 8; n++) names[i++] = $sformatf("fine_angle_deg_%0d", n);
        for (int n = 0; n < 8; n++) names[i++] = $sformatf("fine_offset_v_%0d", n);
        for (int n = 0; n < 8; n++) names[i++] = $sformatf("ctrim_step_v_%0d", n);
        for (int c = 1; c <= 7; c++) names[i++] = $sformatf("coarse_offset_v_%0d", c);
        names[i++] = "noise_v";
        names[i++] = "cal_level_v";
        names[i++] = "seed";
        if (i != NAMES)
            $fatal(1, "model: %0d parameter names listed, %0d expected", i, NAMES);
    endfunction

    function automatic int name_index(input string name);
        for (int i = 0; i < NAMES; i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    // A value is a number that %f reads to its end, or inf for a pole
    // that is not modelled.
    function automatic real number(input string text, input string where);
        real   value;
        string rest;
        if (text == "inf")
            return 1.0 / 0.0;
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "model: %s: '%s' is not a number", where, text);
        return value;
    endfunction

    task automatic load_parameters(input string path);
        int    handle;
        int    line_number;
        int    count;
        int    index;
        int    hash;
        string line;
        string name;
        string equals;
        string text;
        string extra;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open parameter file %s", path);

        line_number = 0;
        while ($fgets(line, handle)) begin
            line_number++;

            // comment
            hash = -1;
            for (int i = 0; i < line.len() && hash < 0; i++)
                if (line[i] == "#")
                    hash = i;
            if (hash == 0)
                continue;
            if (hash > 0)
                line = line.substr(0, hash - 1);

            count = $sscanf(line, "%s %s %s %s", name, equals, text, extra);
            if (count <= 0)
                continue;
            if (count != 3 || equals != "=")
                $fatal(1, "model: %s:%0d: expected 'name = value'", path, line_number);

            index = name_index(name);
            if (index < 0)
                $fatal(1, "model: %s:%0d: unknown parameter %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "model: %s:%0d: %s given twice", path, line_number, name);
            values[index] = number(text, $sformatf("%s:%0d", path, line_number));
            seen[index]   = 1'b1;
        end
        $fclose(handle);

        for (int i = 0; i < NAMES; i++)
            if (!seen[i])
                $fatal(1, "model: %s: parameter %s missing", path, names[i]);
    endtask

    task automatic unpack_parameters();
        int i;
        i = 0;
        lsb_v = values[i++];
        for (int k = 0; k < QUADS; k++) ladder_threshold_v[k] = values[i++];
        for (int k = 0; k < QUADS; k++) quad_offset_v[k] = values[i++];
        folder_a_amp_v   = values[i++];
        folder_b_amp_v   = values[i++];
        folder_a_width_v = values[i++];
        folder_b_width_v = values[i++];
        trim_step        = values[i++];
        folder_pole_hz   = values[i++];
        array_pole_hz    = values[i++];
        for (int n = 0; n < 8; n++) fine_angle_deg[n] = values[i++];
        for (int n = 0; n < 8; n++) fine_offset_v[n] = values[i++];
        for (int n = 0; n < 8; n++) ctrim_step_v[n] = values[i++];
        for (int c = 1; c <= 7; c++) coarse_offset_v[c] = values[i++];
        noise_v     = values[i++];
        cal_level_v = values[i++];
        seed        = int'(values[i++]);

        if (folder_a_width_v <= 0.0 || folder_b_width_v <= 0.0)
            $fatal(1, "model: folder widths must be positive");
        if (folder_pole_hz <= 0.0 || array_pole_hz <= 0.0)
            $fatal(1, "model: poles must be positive");
        if (noise_v < 0.0)
            $fatal(1, "model: noise_v must not be negative");
        for (int n = 0; n < 8; n++)
            if (!(ctrim_step_v[n] > 0.0))
                $fatal(1, "model: ctrim_step_v_%0d must be positive", n);

        for (int k = 0; k < QUADS; k++)
            crossing_v[k] = ladder_threshold_v[k] + quad_offset_v[k];
        for (int n = 0; n < 8; n++) begin
            fine_cos[n] = $cos(fine_angle_deg[n] * PI / 180.0);
            fine_sin[n] = $sin(fine_angle_deg[n] * PI / 180.0);
        end

        // an infinite pole has a time constant of zero
        folder_tau_ns = 1e9 / (2.0 * PI * folder_pole_hz);
        array_tau_ns  = 1e9 / (2.0 * PI * array_pole_hz);
        step_ns       = -1.0;
        b_amp         = trimmed_b_amp();
    endtask

    // =========================================================================
    // Input mux and folded signals
    // =========================================================================

    function automatic real mux_output();
        return cal_en ? cal_level_v : vd;
    endfunction

    // folder A, quads 0, 2 ... 16 with alternating sign
    function automatic real folded_a(input real v);
        real g;
        g = 1.0 / folder_a_width_v;
        return folder_a_amp_v * (  $tanh((v - crossing_v[0])  * g) - $tanh((v - crossing_v[2])  * g)
                                 + $tanh((v - crossing_v[4])  * g) - $tanh((v - crossing_v[6])  * g)
                                 + $tanh((v - crossing_v[8])  * g) - $tanh((v - crossing_v[10]) * g)
                                 + $tanh((v - crossing_v[12]) * g) - $tanh((v - crossing_v[14]) * g)
                                 + $tanh((v - crossing_v[16]) * g));
    endfunction

    // Folder B, quads 1, 3 ... 15. The balance pair adds one saturated pair
    // of negative sign, so B sits at its negative peak beyond either end.
    function automatic real folded_b(input real v, input real amplitude);
        real g;
        g = 1.0 / folder_b_width_v;
        return amplitude * (  $tanh((v - crossing_v[1])  * g) - $tanh((v - crossing_v[3])  * g)
                            + $tanh((v - crossing_v[5])  * g) - $tanh((v - crossing_v[7])  * g)
                            + $tanh((v - crossing_v[9])  * g) - $tanh((v - crossing_v[11]) * g)
                            + $tanh((v - crossing_v[13]) * g) - $tanh((v - crossing_v[15]) * g)
                            - 1.0);
    endfunction

    function automatic real trimmed_b_amp();
        return folder_b_amp_v * (1.0 + trim_step * (real'(int'(trim)) - TRIM_MID));
    endfunction

    // =========================================================================
    // First-order poles
    // =========================================================================

    // Exact step of dy/dt = (u - y) / tau over h for an input that moves
    // linearly from u0 to u1:
    //   y1 = u1 + (y0 - u0) decay - (u1 - u0) gain
    // with decay = exp(-h / tau) and gain = (tau / h) (1 - decay), so the
    // delay is tau at any step. A time constant of zero gives y1 = u1.
    function automatic real decay_over(input real tau, input real h);
        return (tau > 0.0) ? $exp(-h / tau) : 0.0;
    endfunction

    function automatic real gain_over(input real tau, input real h);
        return (tau > 0.0) ? (tau / h) * (1.0 - $exp(-h / tau)) : 0.0;
    endfunction

    // bring the folded signals and the array input up to the present time
    task automatic advance();
        real now;
        real v;
        real a_next;
        real b_next;
        real h;

        now = $realtime;
        if (now == t_state)
            return;
        if ((^{cal_en, trim}) === 1'bx)
            $fatal(1, "model: cal_en %b or trim %b unknown at %0t", cal_en, trim, $realtime);

        v      = mux_output();
        b_amp  = trimmed_b_amp();
        a_next = folded_a(v);
        b_next = folded_b(v, b_amp);

        if (t_state < 0.0) begin
            a_out = a_next;
            b_out = b_next;
            p_out = v;
        end else begin
            h = now - t_state;
            if (h != step_ns) begin
                step_ns      = h;
                folder_decay = decay_over(folder_tau_ns, h);
                folder_gain  = gain_over(folder_tau_ns, h);
                array_decay  = decay_over(array_tau_ns, h);
                array_gain   = gain_over(array_tau_ns, h);
            end
            a_out = a_next + (a_out - a_in) * folder_decay - (a_next - a_in) * folder_gain;
            b_out = b_next + (b_out - b_in) * folder_decay - (b_next - b_in) * folder_gain;
            p_out = v + (p_out - p_in) * array_decay - (v - p_in) * array_gain;
        end
        a_in    = a_next;
        b_in    = b_next;
        p_in    = v;
        t_state = now;
    endtask

    // =========================================================================
    // Comparators
    // =========================================================================

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) * 1e-6;
    endfunction

    // sign 1 sinks the trim current from op, which lowers the offset
    function automatic real trimmed_offset(input int n);
        logic [5:0] setting;
        setting = ctrim[6 * n +: 6];
        return fine_offset_v[n]
               + (setting[5] ? -1.0 : 1.0) * real'(int'(setting[4:0])) * ctrim_step_v[n];
    endfunction

    // Fine n decides on cos(angle) A + sin(angle) B, as wired in the core.
    // With zero high both of its pairs see zero difference.
    function automatic logic [7:0] fine_decisions();
        logic [7:0] bits;
        real        input_v;
        if ((^{zero, ctrim}) === 1'bx)
            $fatal(1, "model: zero %b or ctrim %h unknown at %0t", zero, ctrim, $realtime);
        for (int n = 0; n < 8; n++) begin
            input_v = zero ? 0.0 : fine_cos[n] * a_out + fine_sin[n] * b_out;
            input_v += trimmed_offset(n);
            if (noise_v > 0.0)
                input_v += noise_v * gaussian();
            bits[n] = (input_v > 0.0);
        end
        return bits;
    endfunction

    // coarse i decides on the array output P(8i), on coarse[i-1]
    function automatic logic [6:0] coarse_decisions();
        logic [6:0] bits;
        for (int c = 1; c <= 7; c++)
            bits[c - 1] = (p_out - crossing_v[2 * c] - coarse_offset_v[c] > 0.0);
        return bits;
    endfunction

    // =========================================================================
    // Start-up and timing
    // =========================================================================

    string parameter_file;

    initial begin
        fine   = '0;
        coarse = '0;
        list_names();
        if (!$value$plusargs("params=%s", parameter_file))
            $fatal(1, "model: no +params=FILE given");
        load_parameters(parameter_file);
        unpack_parameters();
        if (SUBSTEPS < 1)
            $fatal(1, "model: SUBSTEPS must be at least 1");
    end

    // Sub-steps run only when a pole is modelled. Each waits #0 so that a
    // stimulus written at the same time is seen, and nonblocking outputs of
    // the logic (cal_en, trim, zero, ctrim) are not seen until the next step.
    initial begin
        #0;
        if (folder_tau_ns > 0.0 || array_tau_ns > 0.0)
            forever begin
                #(PERIOD_NS / SUBSTEPS);
                #0;
                advance();
            end
    end

    // sample on the rising edge, latch outputs valid after OUTPUT_DELAY
    always @(posedge clk) begin : sample
        logic [7:0] fine_bits;
        logic [6:0] coarse_bits;
        #0;
        advance();
        fine_bits   = fine_decisions();
        coarse_bits = coarse_decisions();
        fine   <= #(OUTPUT_DELAY) fine_bits;
        coarse <= #(OUTPUT_DELAY) coarse_bits;
    end

endmodule
