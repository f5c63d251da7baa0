// Skew loop for the whole-loop transient

`timescale 1ps/1ps
module skew_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       dout,
    output logic [7:0] trim_i_n,
    output logic [7:0] trim_q_n,
    output logic [7:0] trim_ib_n,
    output logic [7:0] trim_qb_n,
    output logic [1:0] sel_n,
    output logic       chop_n,
    output logic       det_rst_n,
    output logic       finished
);

    localparam logic [2:0] DECIDE = 3'd3;
    localparam logic [2:0] VOTE   = 3'd6;

    logic [7:0] trim_i, trim_q, trim_ib, trim_qb;
    logic [1:0] sel;
    logic       chop, det_rst, running, frozen;
    logic [3:0] rounds;

    mqc_skew_loop skew_loop (
        .clk(clk), .rst_n(rst_n), .enable(enable), .hold(1'b0), .trim_we(4'b0000), .trim_wdata(8'd0),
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

    // End the run two cycles after the freeze, because ngspice stops at once
    // and the last round and the freeze are logged on the cycle after it.
    // Both flops start low and ignore an unknown state before the reset.
    logic seen = 1'b0;

    initial finished = 1'b0;

    always @(posedge clk) begin
        seen     <= (frozen === 1'b1);
        finished <= seen;
    end

    // log every decision with its votes, each round and the freeze
    // Flush after each line, because the log is the only sign of progress in
    // a run of hours and ngspice buffers its output.
    logic       reported = 1'b0;
    logic [3:0] last_rounds = 4'd0;
    string      votes = "";

    always @(posedge clk) begin
        if (skew_loop.phase == VOTE) begin
            votes = {votes, dout ? "1" : "0"};
        end
        if (skew_loop.phase == DECIDE) begin
            votes = {votes, dout ? "1" : "0"};
            $display("decision at %0t ps: sel %0d chop %0d votes %s trims %0d %0d %0d %0d round %0d",
                     $time, sel, chop, votes, trim_i, trim_q, trim_ib, trim_qb, rounds);
            $fflush;
            votes = "";
        end
        if (rounds != last_rounds) begin
            $display("round %0d ended at %0t ps: trims %0d %0d %0d %0d", rounds, $time, trim_i, trim_q, trim_ib,
                     trim_qb);
            $fflush;
            last_rounds <= rounds;
        end
        if (frozen && !reported) begin
            $display("frozen at %0t ps: trims %0d %0d %0d %0d after %0d rounds",
                     $time, trim_i, trim_q, trim_ib, trim_qb, rounds);
            $fflush;
            reported <= 1'b1;
        end
    end

endmodule
