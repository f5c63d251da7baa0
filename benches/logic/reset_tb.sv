// Reset test of the control logic

`timescale 1ps/1fs
module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        fb = 1'b0;
    logic [10:0] count = 'x;
    logic        dout = 1'bx;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'h0;
    logic [7:0]  reg_wdata = 'x;

    wire  [7:0]  reg_rdata;
    wire         en, gate, chop, det_rst, locked, cal_fail;
    wire  [1:0]  vsel, nsel, sel;
    wire  [4:0]  icp;
    wire  [3:0]  band;
    wire  [7:0]  trim_i, trim_q, trim_ib, trim_qb;

    int          unknown = 0;

    always #2000 clk = ~clk;
    always #2500 fb = ~fb;

    mqc_logic dut (
        .clk (clk), .rst_n (rst_n), .fb (fb), .count (count), .dout (dout),
        .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
        .en (en), .vsel (vsel), .icp (icp), .band (band), .nsel (nsel), .gate (gate),
        .trim_i (trim_i), .trim_q (trim_q), .trim_ib (trim_ib), .trim_qb (trim_qb),
        .sel (sel), .chop (chop), .det_rst (det_rst), .locked (locked), .cal_fail (cal_fail)
    );

    // count output bits that are X or Z
    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int bad;
        bad = 0;
        for (int k = 0; k < width; k++) begin
            if (value[k] === 1'bx || value[k] === 1'bz) bad++;
        end
        return bad;
    endfunction

    task automatic inspect(input string when, input logic counted);
        int bad;
        bad = 0;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #(1.0);
            bad += unknown_bits(64'(reg_rdata), 8);
        end
        bad += unknown_bits(64'({en, vsel, icp, band, nsel, gate}), 16);
        bad += unknown_bits(64'({trim_i, trim_q, trim_ib, trim_qb}), 32);
        bad += unknown_bits(64'({sel, chop, det_rst, locked, cal_fail}), 6);
        if (counted) begin
            $display("reset test %s: %0d unknown output bits", when, bad);
            unknown += bad;
        end else begin
            $display("reset test %s: %0d unknown output bits, not counted", when, bad);
        end
    endtask

    initial begin
        $display("reset test: mqc_logic from power-up with count, dout and write data unknown");
        #(5300.0);
        inspect("before reset", 1'b0);
        rst_n = 1'b0;
        #(10.0);
        inspect("10 ps into reset", 1'b1);
        #(20000.0);
        inspect("after 5 reference cycles in reset", 1'b1);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #(100.0);
        inspect("3 cycles after release", 1'b1);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
