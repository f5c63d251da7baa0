// Control logic of magquadclock

`timescale 1ps/1ps
module mqc_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic [10:0] count,
    input  logic        dout,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    output logic        en,
    output logic [1:0]  vsel,
    output logic [4:0]  icp,
    output logic [3:0]  band,
    output logic [1:0]  nsel,
    output logic        gate,
    output logic [7:0]  trim_i,
    output logic [7:0]  trim_q,
    output logic [7:0]  trim_ib,
    output logic [7:0]  trim_qb,
    output logic [1:0]  sel,
    output logic        chop,
    output logic        det_rst,
    output logic        locked,
    output logic        cal_fail
);

    logic        reset_meta;
    logic        reset_n;

    logic [1:0]  nsel_request;
    logic        band_override;
    logic [3:0]  band_value;
    logic        icp_override;
    logic [4:0]  icp_value;
    logic        skew_hold;
    logic [3:0]  trim_we;
    logic [7:0]  trim_wdata;
    logic        restart;

    logic        band_active;
    logic        band_start;
    logic        band_done;
    logic        band_fail;
    logic        band_gate;
    logic [3:0]  band_code;

    logic        pump_active;
    logic        pump_start;
    logic        pump_done;
    logic        pump_fail;
    logic        pump_gate;
    logic [1:0]  pump_vsel;
    logic [4:0]  pump_code;
    logic [10:0] count_low;
    logic [10:0] count_high;

    logic        lock_enable;
    logic        lock_found;
    logic        lock_lost;
    logic        window_end;

    logic        skew_enable;
    logic        skew_running;
    logic        skew_frozen;
    logic [3:0]  skew_rounds;

    logic [1:0]  tries;
    logic [3:0]  state;

    // release reset on the reference clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    mqc_registers registers (
        .clk           (clk),
        .rst_n         (reset_n),
        .reg_we        (reg_we),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .nsel_request  (nsel_request),
        .band_override (band_override),
        .band_value    (band_value),
        .icp_override  (icp_override),
        .icp_value     (icp_value),
        .skew_hold     (skew_hold),
        .trim_we       (trim_we),
        .trim_wdata    (trim_wdata),
        .restart       (restart),
        .band          (band),
        .icp           (icp),
        .trim_i        (trim_i),
        .trim_q        (trim_q),
        .trim_ib       (trim_ib),
        .trim_qb       (trim_qb),
        .count_low     (count_low),
        .count_high    (count_high),
        .state         (state),
        .locked        (locked),
        .cal_fail      (cal_fail),
        .tries         (tries),
        .skew_running  (skew_running),
        .skew_frozen   (skew_frozen),
        .skew_rounds   (skew_rounds)
    );

    mqc_sequencer sequencer (
        .clk           (clk),
        .rst_n         (reset_n),
        .restart       (restart),
        .nsel_request  (nsel_request),
        .band_override (band_override),
        .icp_override  (icp_override),
        .band_done     (band_done),
        .band_fail     (band_fail),
        .pump_done     (pump_done),
        .pump_fail     (pump_fail),
        .pump_vsel     (pump_vsel),
        .lock_found    (lock_found),
        .lock_lost     (lock_lost),
        .window_end    (window_end),
        .band_active   (band_active),
        .band_start    (band_start),
        .pump_active   (pump_active),
        .pump_start    (pump_start),
        .lock_enable   (lock_enable),
        .skew_enable   (skew_enable),
        .en            (en),
        .vsel          (vsel),
        .nsel          (nsel),
        .locked        (locked),
        .cal_fail      (cal_fail),
        .tries         (tries),
        .state         (state)
    );

    mqc_band_search band_search (
        .clk    (clk),
        .rst_n  (reset_n),
        .enable (band_active),
        .start  (band_start),
        .nsel   (nsel),
        .count  (count),
        .gate   (band_gate),
        .band   (band_code),
        .done   (band_done),
        .fail   (band_fail)
    );

    mqc_pump_trim pump_trim (
        .clk        (clk),
        .rst_n      (reset_n),
        .enable     (pump_active),
        .start      (pump_start),
        .nsel       (nsel),
        .count      (count),
        .gate       (pump_gate),
        .vsel       (pump_vsel),
        .icp        (pump_code),
        .done       (pump_done),
        .fail       (pump_fail),
        .count_low  (count_low),
        .count_high (count_high)
    );

    mqc_lock_detect lock_detect (
        .clk        (clk),
        .rst_n      (reset_n),
        .fb         (fb),
        .enable     (lock_enable),
        .locked     (lock_found),
        .lost       (lock_lost),
        .window_end (window_end)
    );

    mqc_skew_loop skew_loop (
        .clk        (clk),
        .rst_n      (reset_n),
        .enable     (skew_enable),
        .hold       (skew_hold),
        .trim_we    (trim_we),
        .trim_wdata (trim_wdata),
        .dout       (dout),
        .trim_i     (trim_i),
        .trim_q     (trim_q),
        .trim_ib    (trim_ib),
        .trim_qb    (trim_qb),
        .sel        (sel),
        .chop       (chop),
        .det_rst    (det_rst),
        .running    (skew_running),
        .frozen     (skew_frozen),
        .rounds     (skew_rounds)
    );

    // select the codes in use and share the counter gate
    assign band = band_override ? band_value : band_code;
    assign icp  = icp_override ? icp_value : pump_code;
    assign gate = band_gate | pump_gate;

endmodule
