// =============================================================================
// spanfold_logic.sv     Decode, correction and start-up calibration
// =============================================================================

module spanfold_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] fine,
    input  logic [6:0] coarse,
    output logic [5:0] code,
    output logic [3:0] trim,
    output logic       cal_en,
    output logic       cal_done
);

    localparam int         WAKE_CYCLES   = 4;
    localparam int         SETTLE_CYCLES = 3;
    localparam int         VOTE_CYCLES   = 7;
    localparam int         BIT_CYCLES    = SETTLE_CYCLES + VOTE_CYCLES;
    localparam int         FLUSH_CYCLES  = 4;
    localparam logic [3:0] TRIM_MID      = 4'b1000;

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
    // Start-up trim search
    // =========================================================================

    typedef enum logic [1:0] {WAKE, SEARCH, FLUSH, DONE} cal_state_t;

    // timer counts the whole cycles already spent in the current step
    cal_state_t state;
    logic [3:0] timer;
    logic [1:0] bit_index;
    logic [2:0] votes;
    logic       majority;
    logic [3:0] trim_next;

    // The seventh vote is taken straight from fine_q on the deciding edge,
    // so the bit is decided without an extra cycle.
    assign majority = ({1'b0, votes} + 4'(fine_q[1])) >= 4'((VOTE_CYCLES + 1) / 2);

    always_comb begin
        trim_next            = trim;
        trim_next[bit_index] = majority;
        if (bit_index != 0)
            trim_next[bit_index - 2'd1] = 1'b1;
        else if (trim_next == 4'b0000 || trim_next == 4'b1111)
            trim_next = TRIM_MID;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= WAKE;
            timer     <= '0;
            bit_index <= 2'd3;
            votes     <= '0;
            trim      <= TRIM_MID;
            cal_en    <= 1'b0;
            cal_done  <= 1'b0;
        end else begin
            timer <= timer + 4'd1;

            case (state)
                WAKE: begin
                    cal_en <= 1'b1;
                    // trim still holds 1000 from reset, the first trial
                    if (timer == 4'(WAKE_CYCLES)) begin
                        state <= SEARCH;
                        timer <= 4'd1;
                    end
                end

                SEARCH: begin
                    if (timer > 4'(SETTLE_CYCLES))
                        votes <= votes + 3'(fine_q[1]);

                    if (timer == 4'(BIT_CYCLES)) begin
                        trim      <= trim_next;
                        votes     <= '0;
                        timer     <= 4'd1;
                        bit_index <= bit_index - 2'd1;
                        if (bit_index == 0) begin
                            state  <= FLUSH;
                            cal_en <= 1'b0;
                        end
                    end
                end

                FLUSH: begin
                    if (timer == 4'(FLUSH_CYCLES)) begin
                        state    <= DONE;
                        cal_done <= 1'b1;
                    end
                end

                default: timer <= timer;
            endcase
        end
    end

endmodule
