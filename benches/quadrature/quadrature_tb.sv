// Skew loop against one seed's plant

`timescale 1ps/1ps
module quadrature_tb;

    localparam real PERIOD = 4000.0;
    localparam logic [2:0] DECIDE = 3'd3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic [7:0] trim_i, trim_q, trim_ib, trim_qb;
    logic [1:0] sel;
    logic       chop, det_rst, running, frozen, dout;
    logic [3:0] rounds;
    string      path;
    int         cycles;
    logic [3:0][7:0] middle;
    logic [3:0][7:0] codes;
    int         cycle = 0;
    int         calibration_cycles = 0;
    int         decisions = 0;
    int         unsettled = 0;
    int         unsettled_first = 0;

    always #(PERIOD / 2) clk = ~clk;

    mqc_skew_loop skew_loop (
        .clk(clk), .rst_n(rst_n), .enable(enable), .hold(1'b0), .trim_we(4'b0000), .trim_wdata(8'd0),
        .dout(dout), .trim_i(trim_i), .trim_q(trim_q), .trim_ib(trim_ib), .trim_qb(trim_qb),
        .sel(sel), .chop(chop), .det_rst(det_rst), .running(running), .frozen(frozen), .rounds(rounds)
    );

    quadrature_plant plant (
        .clk(clk), .det_rst(det_rst), .trim_i(trim_i), .trim_q(trim_q), .trim_ib(trim_ib), .trim_qb(trim_qb),
        .sel(sel), .chop(chop), .dout(dout)
    );

    // compare every majority the loop takes with the settled plant's noiseless decision
    assign codes = {trim_qb, trim_ib, trim_q, trim_i};
    always @(posedge clk) begin
        if (frozen && calibration_cycles == 0) calibration_cycles = cycle;
        if (enable) cycle++;
        if (skew_loop.phase == DECIDE) begin
            decisions++;
            if ((skew_loop.longer ^ chop) !== plant.decide(int'(sel), int'(chop), codes)) begin
                unsettled++;
                if (skew_loop.first) unsettled_first++;
                $display("unsettled decision in cycle %0d: sel %0d chop %0d first %0d majority %0d", cycle, sel,
                         chop, skew_loop.first, skew_loop.longer ^ chop);
            end
        end
    end

    initial begin
        if (!$value$plusargs("plant=%s", path)) $fatal(1, "no +plant=FILE");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=N");
        plant.load(path);

        // print the plant's decisions at the untrimmed codes, and start it settled at the first
        for (int k = 0; k < 4; k++) middle[k] = 8'd128;
        plant.settle(0, 0, middle);
        for (int selected = 0; selected < 4; selected++)
            for (int chopped = 0; chopped < 2; chopped++)
                $display("untrimmed sel %0d chop %0d dout %0d", selected, chopped,
                         plant.decide(selected, chopped, middle));

        // run the loop until it freezes, for at most the given number of reference cycles
        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1 enable = 1'b1;
        while (cycle < cycles && !frozen) @(posedge clk);
        repeat (4) @(posedge clk);
        #1;
        $display("frozen = %0d", frozen);
        $display("rounds = %0d", rounds);
        $display("calibration_cycles = %0d", calibration_cycles);
        $display("decisions = %0d", decisions);
        $display("unsettled_decisions = %0d", unsettled);
        $display("unsettled_first_decisions = %0d", unsettled_first);
        $display("trim_i = %0d", trim_i);
        $display("trim_q = %0d", trim_q);
        $display("trim_ib = %0d", trim_ib);
        $display("trim_qb = %0d", trim_qb);
        $finish;
    end

endmodule
