// Lock detector

`timescale 1ps/1ps
module mqc_lock_detect #(
    parameter int WINDOW_CYCLES = 32,
    parameter int GOOD_WINDOWS  = 2,
    parameter int LOSS_COUNTS   = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic fb,
    input  logic enable,
    output logic locked,
    output logic lost,
    output logic window_end
);

    localparam logic [6:0] EXPECTED = 7'(WINDOW_CYCLES);
    localparam logic signed [7:0] LOSS = 8'(LOSS_COUNTS);

    logic [6:0] fb_count;
    logic [6:0] fb_count_next;
    logic [6:0] fb_gray;
    logic [6:0] gray_capture;
    logic [6:0] gray_meta;
    logic [6:0] gray_sync;
    logic [6:0] count_sync;
    logic [6:0] count_previous;
    logic [6:0] edges;
    logic [4:0] timer;
    logic [1:0] good;
    logic       running;
    logic signed [7:0] error_sum;
    logic signed [7:0] error_next;
    logic signed [7:0] window_error;

    // count feedback edges in Gray code
    assign fb_count_next = fb_count + 7'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            fb_count <= fb_count_next;
            fb_gray  <= fb_count_next ^ (fb_count_next >> 1);
        end
    end

    // Capture on the falling reference edge. In lock fb rises within picoseconds
    // of the rising edge, so a rising-edge capture would sit in the Gray code's
    // transition and read 31 or 33 edges in a window.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_capture <= '0;
        end else begin
            gray_capture <= fb_gray;
        end
    end

    // synchronise into the reference domain
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray_capture;
            gray_sync <= gray_meta;
        end
    end

    // convert to binary and count the window's edges
    always @(*) begin
        count_sync[6] = gray_sync[6];
        for (int k = 5; k >= 0; k--) begin
            count_sync[k] = count_sync[k + 1] ^ gray_sync[k];
        end
        edges = count_sync - count_previous;
        window_error = $signed({1'b0, edges}) - $signed({1'b0, EXPECTED});
        error_next = error_sum + window_error;
    end

    // judge each window, then track the error after lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running        <= 1'b0;
            timer          <= '0;
            count_previous <= '0;
            good           <= '0;
            locked         <= 1'b0;
            lost           <= 1'b0;
            window_end     <= 1'b0;
            error_sum      <= '0;
        end else begin
            lost       <= 1'b0;
            window_end <= 1'b0;
            if (!enable) begin
                running   <= 1'b0;
                timer     <= '0;
                good      <= '0;
                locked    <= 1'b0;
                error_sum <= '0;
            end else if (!running) begin
                running        <= 1'b1;
                timer          <= '0;
                count_previous <= count_sync;
            end else if (timer == 5'(WINDOW_CYCLES - 1)) begin
                timer          <= '0;
                count_previous <= count_sync;
                window_end     <= 1'b1;
                if (!locked) begin
                    if (edges == EXPECTED) begin
                        if (good == 2'(GOOD_WINDOWS - 1)) begin
                            locked    <= 1'b1;
                            error_sum <= '0;
                        end else begin
                            good <= good + 2'd1;
                        end
                    end else begin
                        good <= '0;
                    end
                end else if (error_next >= LOSS || error_next <= -LOSS) begin
                    // The error accumulates as phase, so a small frequency offset
                    // adds up across windows where a per-window check would pass.
                    locked    <= 1'b0;
                    lost      <= 1'b1;
                    good      <= '0;
                    error_sum <= '0;
                end else begin
                    error_sum <= error_next;
                end
            end else begin
                timer <= timer + 5'd1;
            end
        end
    end

endmodule
