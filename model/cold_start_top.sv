// Cold-start top for d_cosim

`timescale 1ps/1ps

module cold_start_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       ck2,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic       en,
    output logic [1:0] vsel,
    output logic [4:0] icp,
    output logic [3:0] band,
    output logic [1:0] nsel,
    output logic       gate,
    output logic       locked,
    output logic       cal_fail
);

    logic [10:0] count;
    logic        gate_sampled, gate_counting;
    logic [1:0]  vsel_open;
    logic [3:0]  band_open;
    logic        opened = 1'b0;
    integer      records;

    // Retime the gate on falling ck2, clear for one ck2 cycle as it opens, then count rising ck2
    always @(negedge ck2) begin
        gate_sampled <= gate;
        gate_counting <= gate_sampled;
    end

    always @(posedge ck2) begin
        if (gate_sampled && !gate_counting)
            count <= '0;
        else if (gate_counting)
            count <= count + 1'b1;
    end

    initial count = '0;

    mqc_logic core (
        .clk(clk), .rst_n(rst_n), .fb(fb), .count(count), .dout(1'b0),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(),
        .en(en), .vsel(vsel), .icp(icp), .band(band), .nsel(nsel), .gate(gate),
        .trim_i(), .trim_q(), .trim_ib(), .trim_qb(), .sel(), .chop(), .det_rst(),
        .locked(locked), .cal_fail(cal_fail)
    );

    // Report every count window and the end of calibration for the bench
    // The records go to a file of their own, because ngspice's notes can split a line of its log.
    initial records = $fopen("cold_start_records.txt", "w");

    always @(posedge gate) begin
        vsel_open = vsel;
        band_open = band;
        opened = 1'b1;
    end

    // The gate leaves x at reset, which is no window.
    always @(negedge gate) if (opened) begin
        repeat (2) @(posedge clk);
        #1;
        $fdisplay(records, "cold_start window t_ps=%0t vsel=%0d band=%0d vsel_open=%0d band_open=%0d nsel=%0d count=%0d",
                  $time, vsel, band, vsel_open, band_open, nsel, count);
        $fflush(records);
    end

    always @(posedge locked) begin
        $fdisplay(records, "cold_start locked t_ps=%0t band=%0d icp=%0d nsel=%0d", $time, band, icp, nsel);
        $fflush(records);
    end

    always @(posedge cal_fail) begin
        $fdisplay(records, "cold_start cal_fail t_ps=%0t band=%0d icp=%0d", $time, band, icp);
        $fflush(records);
    end

endmodule
