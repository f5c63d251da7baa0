// Skew loop for the whole-loop transient

`timescale 1ps/1ps
module skew_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       dout,
    output logic [6:0] trim_i_n,
    output logic [6:0] trim_q_n,
    output logic [6:0] trim_ib_n,
    output logic [6:0] trim_qb_n,
    output logic [1:0] sel_n,
    output logic       chop_n,
    output logic       det_rst_n,
    output logic       frozen
);

    logic [6:0] trim_i, trim_q, trim_ib, trim_qb;
    logic [1:0] sel;
    logic       chop, det_rst, running;
    logic [3:0] rounds;

    mqc_skew_loop skew_loop (
        .clk(clk), .rst_n(rst_n), .enable(enable), .hold(1'b0), .trim_we(4'b0000), .trim_wdata(7'd0),
        .dout(dout), .trim_i(trim_i), .trim_q(trim_q), .trim_ib(trim_ib), .trim_qb(trim_qb),
        .sel(sel), .chop(chop), .det_rst(det_rst), .running(running), .frozen(frozen), .rounds(rounds)
    );

    // drive the inverters in front of the IP's inputs
    assign trim_i_n  = ~trim_i;
    assign trim_q_n  = ~trim_q;
    assign trim_ib_n = ~trim_ib;
    assign trim_qb_n = ~trim_qb;
    assign sel_n     = ~sel;
    assign chop_n    = ~chop;
    assign det_rst_n = ~det_rst;

    // log every decision the loop reads, and the freeze
    logic reported = 1'b0;

    always @(posedge clk) begin
        if (skew_loop.phase == 3'd3) begin
            $display("decision at %0t ps: sel %0d chop %0d dout %0d trims %0d %0d %0d %0d round %0d",
                     $time, sel, chop, dout, trim_i, trim_q, trim_ib, trim_qb, rounds);
        end
        if (frozen && !reported) begin
            $display("frozen at %0t ps: trims %0d %0d %0d %0d after %0d rounds",
                     $time, trim_i, trim_q, trim_ib, trim_qb, rounds);
            reported <= 1'b1;
        end
    end

endmodule
