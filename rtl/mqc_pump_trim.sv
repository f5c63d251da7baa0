// Pump current trim

`timescale 1ps/1ps
module mqc_pump_trim #(
    parameter int PUMP_TARGET   = 1720,
    parameter int SETTLE_CYCLES = 18,
    parameter int WINDOW_CYCLES = 128,
    parameter int READ_CYCLES   = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic [1:0]  nsel,
    input  logic [10:0] count,
    output logic        gate,
    output logic [1:0]  vsel,
    output logic [4:0]  icp,
    output logic        done,
    output logic        fail,
    output logic [10:0] count_low,
    output logic [10:0] count_high
);

    localparam logic [1:0] TAP_LOW  = 2'b01;
    localparam logic [1:0] TAP_MID  = 2'b10;
    localparam logic [1:0] TAP_HIGH = 2'b11;

    // scale the target by N / 20, so that the loop bandwidth holds at every N
    localparam logic [17:0] TARGET_16 = 18'(PUMP_TARGET * 16 / 20);
    localparam logic [17:0] TARGET_18 = 18'(PUMP_TARGET * 18 / 20);
    localparam logic [17:0] TARGET_20 = 18'(PUMP_TARGET);

    typedef enum logic [1:0] {
        IDLE    = 2'd0,
        MEASURE = 2'd1,
        DIVIDE  = 2'd2,
        ROUND   = 2'd3
    } phase_t;

    phase_t      phase;
    logic        window_start;
    logic        window_done;
    logic        high_tap;
    logic [2:0]  bit_index;
    logic [4:0]  code;
    logic [4:0]  trial;
    logic [17:0] target;
    logic [10:0] delta;
    logic [17:0] product;
    logic [17:0] trial_product;
    logic [17:0] half_step_product;
    logic        delta_valid;

    always @(*) begin
        case (nsel)
            2'b00:   target = TARGET_16;
            2'b01:   target = TARGET_18;
            default: target = TARGET_20;
        endcase
        delta_valid = count_high > count_low;
        delta = delta_valid ? count_high - count_low : 11'd0;
        trial = code | (5'b10000 >> bit_index);
        trial_product = product + ({7'd0, delta} << (3'd4 - bit_index));
        half_step_product = {product[16:0], 1'b0} + {7'd0, delta};
    end

    // start the low tap window on start and the high tap window as the low count is read
    always @(*) begin
        case (phase)
            IDLE:    window_start = start;
            MEASURE: window_start = window_done && !high_tap;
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
            high_tap   <= 1'b0;
            bit_index  <= '0;
            code       <= '0;
            product    <= '0;
            vsel       <= TAP_MID;
            icp        <= 5'd16;
            done       <= 1'b0;
            fail       <= 1'b0;
            count_low  <= '0;
            count_high <= '0;
        end else begin
            done <= 1'b0;
            if (!enable) begin
                phase <= IDLE;
                vsel  <= TAP_MID;
            end else case (phase)
                IDLE: begin
                    if (start) begin
                        high_tap <= 1'b0;
                        vsel     <= TAP_LOW;
                        fail     <= 1'b0;
                        phase    <= MEASURE;
                    end
                end

                MEASURE: begin
                    if (window_done) begin
                        if (high_tap) begin
                            count_high <= count;
                            vsel       <= TAP_MID;
                            bit_index  <= 3'd0;
                            code       <= 5'd0;
                            product    <= 18'd0;
                            phase      <= DIVIDE;
                        end else begin
                            count_low <= count;
                            high_tap  <= 1'b1;
                            vsel      <= TAP_HIGH;
                        end
                    end
                end

                // divide the target by delta, one bit a cycle, keeping code x delta
                DIVIDE: begin
                    if (trial_product <= target) begin
                        code    <= trial;
                        product <= trial_product;
                    end
                    if (bit_index == 3'd4) begin
                        phase <= ROUND;
                    end else begin
                        bit_index <= bit_index + 3'd1;
                    end
                end

                // round to the nearer code, then check the range
                ROUND: begin
                    phase <= IDLE;
                    done  <= 1'b1;
                    if (!delta_valid) begin
                        fail <= 1'b1;
                    end else if ({target, 1'b0} > {1'b0, half_step_product}) begin
                        if (code == 5'd31) begin
                            fail <= 1'b1;
                        end else begin
                            icp <= code + 5'd1;
                        end
                    end else if (code == 5'd0) begin
                        fail <= 1'b1;
                    end else begin
                        icp <= code;
                    end
                end
            endcase
        end
    end

endmodule
