// =============================================================================
// tb_spanfold_reset.sv     Reset at every clock phase and calibration step
// =============================================================================

`timescale 1ns / 1ps

module tb_spanfold_reset;

    localparam real PERIOD = 10.0;
    localparam real FIRST  = 5.0;
    localparam int  WINDOW = 64;
    localparam int  SEED   = 1;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [7:0]  fine;
    logic [6:0]  coarse;
    wire  [5:0]  code;
    wire  [3:0]  trim;
    wire         cal_en;
    wire         cal_done;
    wire         zero;
    wire  [47:0] ctrim;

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

    // rising edges at FIRST + n * PERIOD
    always #(PERIOD / 2) clk = ~clk;

    // =========================================================================
    // Cases
    // =========================================================================

    // Edges after the release (edge 0 is the first rising edge with rst_n
    // high): wake, the sign step while voting and on its decision, magnitude
    // bit 4 while voting and on its decision, bit 1 voting, bit 0's decision
    // as zero falls, the reconnect cycle, folder B bit 3 while voting and on
    // its decision, bit 1 voting, bit 0's decision with the start of the
    // flush, flush, the edge that raises cal_done, and done.
    localparam int POINTS = 15;
    int point_edge [POINTS] = '{1, 5, 7, 10, 12, 25, 32, 33, 36, 38, 45, 53, 55, 57, 62};

    // Offsets from a rising edge in ns: around the rising edge, clock high,
    // around the falling edge, clock low.
    localparam int PHASES = 8;
    real phase_offset [PHASES] = '{-0.1, 0.0, 0.1, 2.5, 4.9, 5.0, 5.1, 7.5};

    localparam int HOLDS = 2;
    int hold_cycles [HOLDS] = '{1, 3};

    // =========================================================================
    // Comparator model
    // =========================================================================

    // Random decisions 1 ns after each rising edge while driving is set,
    // unknown otherwise.
    int seed = SEED;
    bit driving = 1'b0;

    task automatic drive_random();
        fine   = 8'($random(seed));
        coarse = 7'($random(seed));
    endtask

    always @(posedge clk) begin
        #1;
        if (driving)
            drive_random();
        else begin
            fine   = 'x;
            coarse = 'x;
        end
    end

    // =========================================================================
    // Unknown-output checker
    // =========================================================================

    // Four samples a cycle, each after one group of reset phases. A cycle
    // counts once for each output seen unknown in any of its samples, and
    // ctrim counts as one output whichever of its 48 bits is unknown.
    bit checking = 1'b0;
    int cycles_checked = 0;
    int unknown_outputs = 0;
    int reset_value_errors = 0;
    bit [5:0] unknown_in_cycle;

    always @(posedge clk) begin
        if (checking) begin
            unknown_in_cycle = '0;
            for (int sample = 0; sample < 4; sample++) begin
                #(sample == 0 ? 0.5 : 2.5);
                if ($isunknown(code))     unknown_in_cycle[0] = 1'b1;
                if ($isunknown(trim))     unknown_in_cycle[1] = 1'b1;
                if ($isunknown(cal_en))   unknown_in_cycle[2] = 1'b1;
                if ($isunknown(cal_done)) unknown_in_cycle[3] = 1'b1;
                if ($isunknown(zero))     unknown_in_cycle[4] = 1'b1;
                if ($isunknown(ctrim))    unknown_in_cycle[5] = 1'b1;
                if (rst_n === 1'b0
                        && (code !== 6'd0 || trim !== 4'b1000 || cal_en !== 1'b0
                            || cal_done !== 1'b0 || zero !== 1'b0 || ctrim !== 48'd0))
                    reset_value_errors++;
            end
            cycles_checked++;
            unknown_outputs += $countones(unknown_in_cycle);
        end
    end

    // =========================================================================
    // Test of the checker
    // =========================================================================

    // +inject=N forces trim to x, cal_en to z, zero to x and the top bit of
    // ctrim to x, each for N cycles in the window of the first case, so the
    // count must rise by exactly 4N.
    int inject = 0;

    task automatic inject_unknowns(input real release_edge);
        wait_until(release_edge + 10 * PERIOD + 0.2);
        force trim = 'x;
        wait_until(release_edge + (10 + inject) * PERIOD + 0.2);
        release trim;
        wait_until(release_edge + (20 + inject) * PERIOD + 0.2);
        force cal_en = 1'bz;
        wait_until(release_edge + (20 + 2 * inject) * PERIOD + 0.2);
        release cal_en;
        wait_until(release_edge + (30 + 2 * inject) * PERIOD + 0.2);
        force zero = 1'bx;
        wait_until(release_edge + (30 + 3 * inject) * PERIOD + 0.2);
        release zero;
        wait_until(release_edge + (40 + 3 * inject) * PERIOD + 0.2);
        force ctrim[47] = 1'bx;
        wait_until(release_edge + (40 + 4 * inject) * PERIOD + 0.2);
        release ctrim[47];
    endtask

    // =========================================================================
    // Timing helpers
    // =========================================================================

    task automatic wait_until(input real moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    // first rising edge at or after a moment
    function automatic real edge_after(input real moment);
        real count;
        count = $ceil((moment - FIRST) / PERIOD - 1e-6);
        return FIRST + (count < 0 ? 0 : count) * PERIOD;
    endfunction

    task automatic assert_reset();
        rst_n   = 1'b0;
        driving = 1'b0;
        fine    = 'x;
        coarse  = 'x;
    endtask

    // inputs known before rst_n rises, in the same time step
    task automatic release_reset();
        driving = 1'b1;
        drive_random();
        rst_n = 1'b1;
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================

    int cases = 0;
    int releases = 0;

    initial begin
        real start;
        real edge_zero;
        real asserted;
        real released;

        if (!$value$plusargs("inject=%d", inject))
            inject = 0;
        if (inject < 0 || 40 + 4 * inject > WINDOW)
            $fatal(1, "inject=%0d does not fit in one window", inject);

        // power-up with reset and inputs unknown
        rst_n  = 1'bx;
        fine   = 'x;
        coarse = 'x;
        wait_until(FIRST + 3 * PERIOD + 7.5);

        for (int point = 0; point < POINTS; point++)
            for (int hold = 0; hold < HOLDS; hold++)
                for (int a = 0; a < PHASES; a++)
                    for (int r = 0; r < PHASES; r++) begin
                        // start the calibration with a reset clear of both edges
                        start = edge_after($realtime) + 7.5;
                        wait_until(start);
                        assert_reset();
                        checking = 1'b1;
                        wait_until(start + 2 * PERIOD);
                        release_reset();
                        releases++;
                        edge_zero = start + 3 * PERIOD - 7.5;

                        // reset at the chosen step and phase, held hold_cycles or more
                        asserted = edge_zero + point_edge[point] * PERIOD + phase_offset[a];
                        wait_until(asserted);
                        assert_reset();
                        released = edge_after(asserted + hold_cycles[hold] * PERIOD
                                              - phase_offset[r]) + phase_offset[r];
                        wait_until(released);
                        release_reset();
                        releases++;
                        cases++;

                        if (inject > 0 && cases == 1)
                            inject_unknowns(edge_after(released));

                        // window after the release
                        wait_until(edge_after(released) + WINDOW * PERIOD);
                    end

        @(posedge clk);
        #9;
        checking = 1'b0;
        $display("cases = %0d", cases);
        $display("releases = %0d", releases);
        $display("window_cycles = %0d", WINDOW);
        $display("cycles_checked = %0d", cycles_checked);
        $display("reset_value_errors = %0d", reset_value_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset test complete");
        $finish(0);
    end

endmodule
