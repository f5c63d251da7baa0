// Counter gate window

`timescale 1ps/1ps
module mqc_count_window #(
    parameter int SETTLE_CYCLES = 8,
    parameter int WINDOW_CYCLES = 32,
    parameter int READ_CYCLES   = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic start,
    output logic gate,
    output logic done
);

    localparam int LONGEST = (SETTLE_CYCLES > WINDOW_CYCLES) ? SETTLE_CYCLES : WINDOW_CYCLES;
    localparam int TIMER_BITS = $clog2(((LONGEST > READ_CYCLES) ? LONGEST : READ_CYCLES) + 1);
    localparam logic [TIMER_BITS-1:0] SETTLE_LAST = TIMER_BITS'(SETTLE_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] WINDOW_LAST = TIMER_BITS'(WINDOW_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] READ_LAST   = TIMER_BITS'(READ_CYCLES - 1);

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        SETTLE = 2'd1,
        COUNT  = 2'd2,
        READ   = 2'd3
    } phase_t;

    phase_t                phase;
    logic [TIMER_BITS-1:0] timer;

    // Raise done during the last read cycle rather than after it, so that the caller
    // takes count on the read edge and can start the next window with no gap.
    assign done = (phase == READ) && (timer == READ_LAST);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            timer <= '0;
            gate  <= 1'b0;
        end else if (!enable) begin
            phase <= IDLE;
            gate  <= 1'b0;
        end else case (phase)
            IDLE: begin
                if (start) begin
                    timer <= '0;
                    phase <= SETTLE;
                end
            end

            SETTLE: begin
                if (timer == SETTLE_LAST) begin
                    timer <= '0;
                    gate  <= 1'b1;
                    phase <= COUNT;
                end else begin
                    timer <= timer + 1'b1;
                end
            end

            COUNT: begin
                if (timer == WINDOW_LAST) begin
                    timer <= '0;
                    gate  <= 1'b0;
                    phase <= READ;
                end else begin
                    timer <= timer + 1'b1;
                end
            end

            // start the next window at once if asked
            READ: begin
                if (done && start) begin
                    timer <= '0;
                    phase <= SETTLE;
                end else if (done) begin
                    timer <= '0;
                    phase <= IDLE;
                end else begin
                    timer <= timer + 1'b1;
                end
            end
        endcase
    end

endmodule
