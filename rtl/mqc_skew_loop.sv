// Quadrature skew loop

`timescale 1ps/1ps
module mqc_skew_loop #(
    // The averagers' slow pole is about 15 ns at ss_125c, from R1 15k plus
    // about 1k of driver, C1 480f, R2 30k and C2 240f (R and C +20 %). Five
    // time constants are 75 ns, so each decision waits 19 reference cycles
    // (76 ns), which leaves under 1 % of the step between two states.
    parameter int SETTLE_CYCLES = 19,
    // Each decision is the majority of VOTES comparator results on consecutive
    // cycles. The comparator's own noise (0.10 to 0.14 ps of spacing
    // difference a decision) is independent from cycle to cycle, and seven
    // results (28 ns) span about two time constants of the averagers' slow
    // pole at ss_125c, so part of their kT/C noise averages out too. On the
    // quadrature bench's plants of 16 draws at ss_125c with the passives at
    // 0.8, seven results gave 0.257 ps of skew after trim (3 sigma) where
    // three gave 0.358 ps.
    parameter int VOTES         = 7,
    parameter int MAX_ROUNDS    = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       hold,
    input  logic [3:0] trim_we,
    input  logic [7:0] trim_wdata,
    input  logic       dout,
    output logic [7:0] trim_i,
    output logic [7:0] trim_q,
    output logic [7:0] trim_ib,
    output logic [7:0] trim_qb,
    output logic [1:0] sel,
    output logic       chop,
    output logic       det_rst,
    output logic       running,
    output logic       frozen,
    output logic [3:0] rounds
);

    // Spacing k runs from the rising edge of phase k to that of phase k + 1
    // (i, q, ib, qb). Pair k compares spacing k with spacing k + 1, and the edge
    // between them is phase k + 1: raising its trim moves that edge earlier, which
    // shortens spacing k and lengthens spacing k + 1 by one step each. Pair k
    // therefore searches on trim k + 1, and a longer spacing A asks for a higher code.
    //
    // A flip code is the sum of the two codes either side of a reversal, twice
    // their mean. Each pair's null is the mean of its flips at chop 0 and chop 1,
    // which cancels the comparator and averager offsets, and is kept in quarter
    // codes relative to the trim it started from. An offset common to every pair
    // shifts all four nulls alike. The correction is the pseudo-inverse of the ring
    // of pairs, (5, -1, -3, -1) / 16, times two because one code moves the pair's
    // difference by two steps. Its rows sum to zero, so it ignores the common shift
    // and holds the mean of the four trims to within rounding.
    //
    // Widths hold the extremes of codes 0 to 255. A flip code lies in 0 to 510,
    // a null in -1020 to 1020 quarter codes, the weighted sum within
    // +/-10 x 1020 = +/-10200, the step within +/-319 and the target in -319 to 574.

    if (VOTES < 1 || VOTES % 2 == 0) begin : g_votes_odd
        $error("VOTES must be odd and at least 1");
    end

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        START  = 3'd1,
        WAIT   = 3'd2,
        DECIDE = 3'd3,
        SOLVE  = 3'd4,
        FROZEN = 3'd5,
        VOTE   = 3'd6
    } phase_t;

    localparam int TIMER_BITS = $clog2((SETTLE_CYCLES > VOTES ? SETTLE_CYCLES : VOTES) + 1);
    localparam int TALLY_BITS = $clog2(VOTES + 1);

    phase_t                phase;
    logic [3:0][7:0]       trim;
    logic [3:0][10:0]      measured;
    logic [1:0]            solve_pair;
    logic                  moved;
    logic signed [14:0]    weighted;
    logic signed [14:0]    step;
    logic signed [10:0]    target;
    logic [7:0]            corrected;
    logic [TIMER_BITS-1:0] timer;
    logic [TALLY_BITS-1:0] tally;
    logic [TALLY_BITS:0]   highs;
    logic [1:0]            owner;
    logic [7:0]            base;
    logic [7:0]            code;
    logic [8:0]            flip_chop0;
    logic [8:0]            flip;
    logic                  first;
    logic                  last_longer;
    logic                  longer;
    logic                  at_end;

    assign trim_i  = trim[0];
    assign trim_q  = trim[1];
    assign trim_ib = trim[2];
    assign trim_qb = trim[3];
    assign running = (phase != IDLE) && (phase != FROZEN);
    assign frozen  = (phase == FROZEN);

    // decode the majority, the decision and the flip code of the current search
    always @(*) begin
        owner  = sel + 2'd1;
        code   = trim[owner];
        highs  = {1'b0, tally} + (TALLY_BITS + 1)'(dout);
        longer = (highs > (TALLY_BITS + 1)'(VOTES / 2)) ^ chop;
        at_end = (longer && code == 8'd255) || (!longer && code == 8'd0);
        if (first || longer == last_longer) begin
            flip = {code, 1'b0};
        end else if (last_longer) begin
            flip = {code, 1'b0} - 9'd1;
        end else begin
            flip = {code, 1'b0} + 9'd1;
        end
    end

    // correct one pair's trim, in codes rounded to the nearest
    function automatic logic signed [14:0] widen(input logic [10:0] value);
        return {{4{value[10]}}, value};
    endfunction

    always @(*) begin
        weighted = 15'sd5 * widen(measured[solve_pair]) - widen(measured[solve_pair - 2'd1])
                 - widen(measured[solve_pair + 2'd1]) - 15'sd3 * widen(measured[solve_pair + 2'd2]);
        step = (weighted + 15'sd16) >>> 5;
        target = $signed({3'b000, trim[solve_pair + 2'd1]}) + step[10:0];
        if (target < 11'sd0) begin
            corrected = 8'd0;
        end else if (target > 11'sd255) begin
            corrected = 8'd255;
        end else begin
            corrected = target[7:0];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            trim        <= {4{8'd128}};
            measured    <= '0;
            solve_pair  <= '0;
            moved       <= 1'b0;
            timer       <= '0;
            tally       <= '0;
            base        <= 8'd128;
            flip_chop0  <= '0;
            first       <= 1'b1;
            last_longer <= 1'b0;
            sel         <= 2'd0;
            chop        <= 1'b0;
            det_rst     <= 1'b1;
            rounds      <= '0;
        end else begin
            case (phase)
                IDLE: begin
                    det_rst <= 1'b1;
                    chop    <= 1'b0;
                    sel     <= 2'd0;
                    if (hold) begin
                        if (trim_we[0]) trim[0] <= trim_wdata;
                        if (trim_we[1]) trim[1] <= trim_wdata;
                        if (trim_we[2]) trim[2] <= trim_wdata;
                        if (trim_we[3]) trim[3] <= trim_wdata;
                    end else if (enable) begin
                        det_rst <= 1'b0;
                        rounds  <= '0;
                        phase   <= START;
                    end
                end

                // start the first pair of a round
                // The detector's input rotator moves every toggle to another
                // phase when sel changes, so det_rst is held for the first
                // cycle of the wait and the toggles restart in order.
                START: begin
                    det_rst <= (sel != 2'd0);
                    sel   <= 2'd0;
                    chop  <= 1'b0;
                    base  <= trim[1];
                    first <= 1'b1;
                    timer <= '0;
                    phase <= WAIT;
                end

                // let the averagers settle, then one cycle for the comparator
                WAIT: begin
                    det_rst <= 1'b0;
                    if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                        timer <= '0;
                        tally <= '0;
                        phase <= (VOTES > 1) ? VOTE : DECIDE;
                    end else begin
                        timer <= timer + TIMER_BITS'(1);
                    end
                end

                // count the comparator's high results before the last vote
                VOTE: begin
                    tally <= tally + TALLY_BITS'(dout);
                    if (timer == TIMER_BITS'(VOTES - 2)) begin
                        timer <= '0;
                        phase <= DECIDE;
                    end else begin
                        timer <= timer + TIMER_BITS'(1);
                    end
                end

                DECIDE: begin
                    phase <= WAIT;
                    if ((first || longer == last_longer) && !at_end) begin
                        trim[owner] <= longer ? code + 8'd1 : code - 8'd1;
                        first       <= 1'b0;
                        last_longer <= longer;
                    end else if (!chop) begin
                        flip_chop0 <= flip;
                        chop       <= 1'b1;
                        first      <= 1'b1;
                    end else begin
                        measured[sel] <= {2'b00, flip_chop0} + {2'b00, flip} - {1'b0, base, 2'b00};
                        trim[owner]   <= base;
                        chop          <= 1'b0;
                        first         <= 1'b1;
                        if (sel == 2'd3) begin
                            solve_pair <= 2'd0;
                            moved      <= 1'b0;
                            phase      <= SOLVE;
                        end else begin
                            det_rst <= 1'b1;
                            sel     <= sel + 2'd1;
                            base    <= trim[owner + 2'd1];
                        end
                    end
                end

                // apply one pair's correction a cycle
                SOLVE: begin
                    trim[solve_pair + 2'd1] <= corrected;
                    solve_pair <= solve_pair + 2'd1;
                    if (solve_pair == 2'd3) begin
                        rounds <= rounds + 4'd1;
                        if ((!moved && step == 15'sd0) || rounds == 4'(MAX_ROUNDS - 1)) begin
                            det_rst <= 1'b1;
                            sel     <= 2'd0;
                            chop    <= 1'b0;
                            phase   <= FROZEN;
                        end else begin
                            phase <= START;
                        end
                    end else if (step != 15'sd0) begin
                        moved <= 1'b1;
                    end
                end

                // Hold the detector in reset once the trims are fixed, because its
                // toggles and drivers add supply current and a kick on the
                // sampling phases. A new lock or a restart runs the loop again.
                FROZEN: begin
                    det_rst <= 1'b1;
                    sel     <= 2'd0;
                    chop    <= 1'b0;
                end

                default: phase <= IDLE;
            endcase

            // stop on loss of lock or hold, and put back a trim left mid-search
            if ((!enable || hold) && phase != IDLE) begin
                if (phase == WAIT || phase == VOTE || phase == DECIDE) begin
                    trim[owner] <= base;
                end
                chop  <= 1'b0;
                phase <= IDLE;
            end
        end
    end

endmodule
