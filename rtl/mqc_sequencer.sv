// Start-up and calibration sequencer

`timescale 1ps/1ps
module mqc_sequencer #(
    parameter int BIAS_CYCLES   = 16,
    parameter int PRESET_CYCLES = 18,
    parameter int LOCK_WINDOWS  = 16,
    parameter int MAX_TRIES     = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic [1:0] nsel_request,
    input  logic       band_override,
    input  logic       icp_override,
    input  logic       band_done,
    input  logic       band_fail,
    input  logic       pump_done,
    input  logic       pump_fail,
    input  logic [1:0] pump_vsel,
    input  logic       lock_found,
    input  logic       lock_lost,
    input  logic       window_end,
    output logic       band_active,
    output logic       band_start,
    output logic       pump_active,
    output logic       pump_start,
    output logic       lock_enable,
    output logic       skew_enable,
    output logic       en,
    output logic [1:0] vsel,
    output logic [1:0] nsel,
    output logic       locked,
    output logic       cal_fail,
    output logic [1:0] tries,
    output logic [3:0] state
);

    localparam logic [3:0] S_BIAS    = 4'd0;
    localparam logic [3:0] S_PRESET  = 4'd1;
    localparam logic [3:0] S_BAND    = 4'd2;
    localparam logic [3:0] S_PUMP    = 4'd3;
    localparam logic [3:0] S_MID     = 4'd4;
    localparam logic [3:0] S_ACQUIRE = 4'd5;
    localparam logic [3:0] S_LOCKED  = 4'd6;
    localparam logic [3:0] S_FAILED  = 4'd7;

    localparam logic [1:0] TAP_OFF = 2'b00;
    localparam logic [1:0] TAP_MID = 2'b10;

    logic [4:0] timer;
    logic [4:0] windows;
    logic       try_failed;

    // fail a try on a bad band, a bad pump code or no lock in time
    always @(*) begin
        try_failed = 1'b0;
        case (state)
            S_BAND:    try_failed = band_done && band_fail;
            S_PUMP:    try_failed = pump_done && pump_fail;
            S_ACQUIRE: try_failed = window_end && !lock_found && windows == 5'(LOCK_WINDOWS - 1);
            default: ;
        endcase
    end

    // enable each step in its own state
    always @(*) begin
        band_active = (state == S_BAND) && !band_override;
        pump_active = (state == S_PUMP);
        lock_enable = (state == S_ACQUIRE) || (state == S_LOCKED);
        skew_enable = (state == S_LOCKED);
    end

    // Drive the preset from registers only. en is high exactly in the acquire and
    // locked states, and the pump trim holds the mid tap at both ends of its
    // state, so the tap cannot glitch while the state changes.
    assign vsel = (state == S_PUMP) ? pump_vsel : (en ? TAP_OFF : TAP_MID);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_BIAS;
            timer      <= '0;
            windows    <= '0;
            tries      <= '0;
            cal_fail   <= 1'b0;
            en         <= 1'b0;
            locked     <= 1'b0;
            nsel       <= 2'b10;
            band_start <= 1'b0;
            pump_start <= 1'b0;
        end else begin
            band_start <= 1'b0;
            pump_start <= 1'b0;

            // A write during the bias wait is applied when the wait ends.
            if (restart && state != S_BIAS) begin
                en       <= 1'b0;
                locked   <= 1'b0;
                tries    <= '0;
                cal_fail <= 1'b0;
                timer    <= '0;
                state    <= S_PRESET;
            end else if (try_failed) begin
                en    <= 1'b0;
                timer <= '0;
                tries <= tries + 2'd1;
                if (tries == 2'(MAX_TRIES - 1)) begin
                    cal_fail <= 1'b1;
                    state    <= S_FAILED;
                end else begin
                    state <= S_PRESET;
                end
            end else begin
                case (state)
                    S_BIAS: begin
                        if (timer == 5'(BIAS_CYCLES - 1)) begin
                            timer <= '0;
                            state <= S_PRESET;
                        end else begin
                            timer <= timer + 5'd1;
                        end
                    end

                    // The divide ratio changes here only, because en is already low.
                    S_PRESET: begin
                        nsel <= nsel_request;
                        if (timer == 5'(PRESET_CYCLES - 1)) begin
                            timer      <= '0;
                            band_start <= !band_override;
                            state      <= S_BAND;
                        end else begin
                            timer <= timer + 5'd1;
                        end
                    end

                    S_BAND: begin
                        if (band_override || band_done) begin
                            if (icp_override) begin
                                state <= S_MID;
                            end else begin
                                pump_start <= 1'b1;
                                state      <= S_PUMP;
                            end
                        end
                    end

                    S_PUMP: begin
                        if (pump_done) begin
                            state <= S_MID;
                        end
                    end

                    S_MID: begin
                        if (timer == 5'(PRESET_CYCLES - 1)) begin
                            timer   <= '0;
                            windows <= '0;
                            en      <= 1'b1;
                            state   <= S_ACQUIRE;
                        end else begin
                            timer <= timer + 5'd1;
                        end
                    end

                    S_ACQUIRE: begin
                        if (lock_found) begin
                            tries  <= '0;
                            locked <= 1'b1;
                            state  <= S_LOCKED;
                        end else if (window_end) begin
                            windows <= windows + 5'd1;
                        end
                    end

                    S_LOCKED: begin
                        if (lock_lost) begin
                            en     <= 1'b0;
                            locked <= 1'b0;
                            timer  <= '0;
                            state  <= S_PRESET;
                        end
                    end

                    S_FAILED: begin
                        en <= 1'b0;
                    end

                    default: state <= S_BIAS;
                endcase
            end
        end
    end

endmodule
