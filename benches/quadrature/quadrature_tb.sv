// Skew loop against one seed's plant

`timescale 1ps/1ps
module quadrature_tb;

    localparam real PERIOD = 4000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic [6:0] trim_i, trim_q, trim_ib, trim_qb;
    logic [1:0] sel;
    logic       chop, det_rst, running, frozen, dout;
    logic [3:0] rounds;
    string      path;
    int         cycles;
    logic [3:0][6:0] middle;

    always #(PERIOD / 2) clk = ~clk;

    mqc_skew_loop skew_loop (
        .clk(clk), .rst_n(rst_n), .enable(enable), .hold(1'b0), .trim_we(4'b0000), .trim_wdata(7'd0),
        .dout(dout), .trim_i(trim_i), .trim_q(trim_q), .trim_ib(trim_ib), .trim_qb(trim_qb),
        .sel(sel), .chop(chop), .det_rst(det_rst), .running(running), .frozen(frozen), .rounds(rounds)
    );

    quadrature_plant plant (
        .trim_i(trim_i), .trim_q(trim_q), .trim_ib(trim_ib), .trim_qb(trim_qb),
        .sel(sel), .chop(chop), .dout(dout)
    );

    initial begin
        if (!$value$plusargs("plant=%s", path)) $fatal(1, "no +plant=FILE");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=N");
        plant.load(path);

        // print the plant's decisions at the untrimmed codes
        for (int k = 0; k < 4; k++) middle[k] = 7'd64;
        for (int selected = 0; selected < 4; selected++)
            for (int chopped = 0; chopped < 2; chopped++)
                $display("untrimmed sel %0d chop %0d dout %0d", selected, chopped,
                         plant.decide(selected, chopped, middle));

        // run the loop for a fixed number of reference cycles
        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1 enable = 1'b1;
        repeat (cycles) @(posedge clk);
        #1;
        $display("frozen = %0d", frozen);
        $display("rounds = %0d", rounds);
        $display("trim_i = %0d", trim_i);
        $display("trim_q = %0d", trim_q);
        $display("trim_ib = %0d", trim_ib);
        $display("trim_qb = %0d", trim_qb);
        $finish;
    end

endmodule
