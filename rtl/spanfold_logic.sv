// =============================================================================
// spanfold_logic.sv     Decode, correction and start-up calibration
// =============================================================================

module spanfold_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  fine,
    input  logic [6:0]  coarse,
    output logic [5:0]  code,
    output logic [3:0]  trim,
    output logic        cal_en,
    output logic        cal_done,
    output logic        zero,
    output logic [47:0] ctrim
);

    localparam int         WAKE_CYCLES      = 2;
    localparam int         STEP_CYCLES      = 5;
    localparam int         RECONNECT_CYCLES = 1;
    localparam int         FLUSH_CYCLES     = 4;
    localparam int         MAGNITUDE_BITS   = 5;
    localparam int         TRIM_BITS        = 4;
    localparam logic [3:0] TRIM_MID         = 4'b1000;
    // Folder B's search reads the 45-degree comparator, which weighs A and B
    // equally: a B/A error moves its threshold most, and the interpolation's
    // shape error least (design note 45).
    localparam int         SEARCH_COMPARATOR = 2;

    // =========================================================================
    // Comparator capture
    // =========================================================================

    logic [7:0] fine_q;
    logic [6:0] coarse_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_q   <= '0;
            coarse_q <= '0;
        end else begin
            fine_q   <= fine;
            coarse_q <= coarse;
        end
    end

    // =========================================================================
    // Decode and fold correction
    // =========================================================================

    function automatic logic [5:0] decode(input logic [7:0] fine_bits,
                                          input logic [6:0] coarse_bits);
        logic [3:0]        fine_ones;
        logic [3:0]        coarse_ones;
        logic [2:0]        position;
        logic signed [4:0] fold;

        fine_ones = '0;
        for (int n = 0; n < 8; n++)
            fine_ones += 4'(fine_bits[n]);

        coarse_ones = '0;
        for (int i = 0; i < 7; i++)
            coarse_ones += 4'(coarse_bits[i]);

        // position within the fold
        if (fine_bits[0])
            position = 3'(fine_ones - 4'd1);
        else
            position = 3'(4'd7 - fine_ones);

        // An even fold has fine[0] set, so a fold index whose LSB equals
        // fine[0] is off by one and is moved toward the fine position.
        fold = 5'(coarse_ones);
        if (coarse_ones[0] == fine_bits[0])
            fold = position[2] ? fold - 5'sd1 : fold + 5'sd1;

        // clamp
        if (fold < 0)
            return 6'd0;
        else if (fold > 7)
            return 6'd63;
        else
            return {fold[2:0], position};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= decode(fine_q, coarse_q);
    end

    // =========================================================================
    // Majority votes
    // =========================================================================

    // A trial set on edge E is first decided by the comparators on edge E+1
    // and reaches fine_q on edge E+2. The votes are fine_q as seen on edges
    // E+3, E+4 and E+5, the last taken straight from fine_q on the deciding
    // edge, so the two before it are held in a short delay line.
    logic [7:0] fine_d1;
    logic [7:0] fine_d2;
    logic [7:0] majority;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_d1 <= '0;
            fine_d2 <= '0;
        end else if (cal_en) begin
            fine_d1 <= fine_q;
            fine_d2 <= fine_d1;
        end
    end

    assign majority = (fine_q & fine_d1) | (fine_q & fine_d2) | (fine_d1 & fine_d2);

    // =========================================================================
    // Start-up calibration
    // =========================================================================

    typedef enum logic [2:0] {WAKE, SIGN, MAGNITUDE, RECONNECT, SEARCH, FLUSH, DONE}
        cal_state_t;

    // timer counts the whole cycles already spent in the current step
    cal_state_t state;
    logic [2:0] timer;
    logic [2:0] bit_index;
    logic [7:0] sign;
    logic [4:0] magnitude [8];
    logic [1:0] trim_bit;
    logic       trim_vote;
    logic [3:0] trim_next;

    // comparator trims
    always_comb
        for (int n = 0; n < 8; n++)
            ctrim[6 * n +: 6] = {sign[n], magnitude[n]};

    // A rail result keeps its code, since the comparator's own offset is
    // trimmed before the search.
    assign trim_bit  = bit_index[1:0];
    assign trim_vote = majority[SEARCH_COMPARATOR];

    always_comb begin
        trim_next           = trim;
        trim_next[trim_bit] = trim_vote;
        if (trim_bit != 0)
            trim_next[trim_bit - 2'd1] = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= WAKE;
            timer     <= '0;
            bit_index <= '0;
            sign      <= '0;
            for (int n = 0; n < 8; n++)
                magnitude[n] <= '0;
            trim      <= TRIM_MID;
            cal_en    <= 1'b0;
            zero      <= 1'b0;
            cal_done  <= 1'b0;
        end else begin
            timer <= timer + 3'd1;

            case (state)
                // the sign trial at m = 0 holds from reset
                WAKE: begin
                    cal_en <= 1'b1;
                    zero   <= 1'b1;
                    if (timer == 3'(WAKE_CYCLES)) begin
                        state <= SIGN;
                        timer <= 3'd1;
                    end
                end

                SIGN: begin
                    if (timer == 3'(STEP_CYCLES)) begin
                        sign <= majority;
                        for (int n = 0; n < 8; n++)
                            magnitude[n][MAGNITUDE_BITS - 1] <= 1'b1;
                        bit_index <= 3'(MAGNITUDE_BITS - 1);
                        state     <= MAGNITUDE;
                        timer     <= 3'd1;
                    end
                end

                // a bit is kept while the comparator still reads its sign
                MAGNITUDE: begin
                    if (timer == 3'(STEP_CYCLES)) begin
                        for (int n = 0; n < 8; n++) begin
                            magnitude[n][bit_index] <= (majority[n] == sign[n]);
                            if (bit_index != 0)
                                magnitude[n][bit_index - 3'd1] <= 1'b1;
                        end
                        timer <= 3'd1;
                        if (bit_index != 0)
                            bit_index <= bit_index - 3'd1;
                        else begin
                            state <= RECONNECT;
                            zero  <= 1'b0;
                        end
                    end
                end

                // folder B's first trial, 1000, holds from reset
                RECONNECT: begin
                    if (timer == 3'(RECONNECT_CYCLES)) begin
                        bit_index <= 3'(TRIM_BITS - 1);
                        state     <= SEARCH;
                        timer     <= 3'd1;
                    end
                end

                SEARCH: begin
                    if (timer == 3'(STEP_CYCLES)) begin
                        trim  <= trim_next;
                        timer <= 3'd1;
                        if (bit_index != 0)
                            bit_index <= bit_index - 3'd1;
                        else begin
                            state  <= FLUSH;
                            cal_en <= 1'b0;
                        end
                    end
                end

                FLUSH: begin
                    if (timer == 3'(FLUSH_CYCLES)) begin
                        state    <= DONE;
                        cal_done <= 1'b1;
                    end
                end

                default: timer <= timer;
            endcase
        end
    end

endmodule
