// Oscillator band search

`timescale 1ps/1ps
module mqc_band_search #(
    parameter int SETTLE_CYCLES = 8,
    parameter int WINDOW_CYCLES = 32,
    parameter int READ_CYCLES   = 2,
    parameter int ERROR_SHIFT   = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic [1:0]  nsel,
    input  logic [10:0] count,
    output logic        gate,
    output logic [3:0]  band,
    output logic        done,
    output logic        fail
);

    typedef enum logic [1:0] {
        IDLE    = 2'd0,
        MEASURE = 2'd1,
        DECIDE  = 2'd2
    } phase_t;

    phase_t      phase;
    logic        window_start;
    logic        window_done;
    logic [2:0]  step;
    logic [3:0]  code;
    logic [3:0]  neighbour;
    logic [10:0] count_code;
    logic [10:0] target;
    logic [10:0] error_code;
    logic [10:0] error_neighbour;
    logic [10:0] error_limit;
    logic [10:0] reading;
    logic [3:0]  bit_mask;

    // set the target count at the mid tap, 32 cycles x N / 2
    always @(*) begin
        case (nsel)
            2'b00:   target = 11'd256;
            2'b01:   target = 11'd288;
            default: target = 11'd320;
        endcase
        error_limit = target >> ERROR_SHIFT;
        bit_mask = 4'b1000 >> step[1:0];
    end

    always @(*) begin
        error_code      = (count_code >= target) ? count_code - target : target - count_code;
        error_neighbour = (reading >= target) ? reading - target : target - reading;
    end

    // begin a window on start and after each decision but the last
    always @(*) begin
        case (phase)
            IDLE:    window_start = start;
            DECIDE:  window_start = step < 3'd5;
            default: window_start = 1'b0;
        endcase
    end

    mqc_count_window #(
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .WINDOW_CYCLES (WINDOW_CYCLES),
        .READ_CYCLES   (READ_CYCLES)
    ) window (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (enable),
        .start  (window_start),
        .gate   (gate),
        .done   (window_done)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            step       <= '0;
            code       <= '0;
            neighbour  <= '0;
            count_code <= '0;
            reading    <= '0;
            band       <= 4'd8;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            done <= 1'b0;
            if (!enable) begin
                phase <= IDLE;
            end else case (phase)
                IDLE: begin
                    if (start) begin
                        step  <= 3'd0;
                        code  <= 4'd0;
                        band  <= 4'b1000;
                        fail  <= 1'b0;
                        phase <= MEASURE;
                    end
                end

                MEASURE: begin
                    if (window_done) begin
                        reading <= count;
                        phase   <= DECIDE;
                    end
                end

                DECIDE: begin
                    phase <= MEASURE;
                    step  <= step + 3'd1;
                    case (step)
                        // Frequency falls as the code rises, so a bit stays set while the
                        // band still reaches the target.
                        3'd0, 3'd1, 3'd2: begin
                            if (reading >= target) begin
                                code <= band;
                                band <= band | (bit_mask >> 1);
                            end else begin
                                band <= code | (bit_mask >> 1);
                            end
                        end
                        3'd3: begin
                            if (reading >= target) begin
                                code <= band;
                                band <= band;
                            end else begin
                                band <= code;
                            end
                        end
                        3'd4: begin
                            count_code <= reading;
                            neighbour  <= (code == 4'd15) ? 4'd14 : code + 4'd1;
                            band       <= (code == 4'd15) ? 4'd14 : code + 4'd1;
                        end
                        default: begin
                            // keep the nearer of the band and its neighbour
                            phase <= IDLE;
                            done  <= 1'b1;
                            if (error_neighbour < error_code) begin
                                band <= neighbour;
                                fail <= error_neighbour > error_limit;
                            end else begin
                                band <= code;
                                fail <= error_code > error_limit;
                            end
                        end
                    endcase
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
