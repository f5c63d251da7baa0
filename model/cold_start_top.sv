// Cold-start top for d_cosim

`timescale 1ps/1ps

module cold_start_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       ck2,
    input  logic       change,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic       en,
    output logic [1:0] vsel,
    output logic [4:0] icp,
    output logic [3:0] band,
    output logic [1:0] nsel,
    output logic       gate,
    output logic       locked,
    output logic       cal_fail,
    output logic       finished
);

    // A lock is held at least HOLD_CYCLES, and then until the phase error of
    // fb against clk has stayed within QUIET_PS for QUIET_CYCLES, before the
    // ratio changes and before the run ends. The error settles with the filter
    // zero (R1 C1, 160 ns and more) for up to several hundred ns after the lock
    // flag, and the bench must see it settled. The PFD's own input delays, a
    // few ps, are left out here and added by the bench.
    localparam int  HOLD_CYCLES = 50;
    localparam int  QUIET_CYCLES = 50;
    localparam real QUIET_PS = 10.0;

    logic [10:0] count;
    logic        gate_sampled, gate_counting;
    logic [1:0]  vsel_open;
    logic [3:0]  band_open;
    logic        opened = 1'b0;
    integer      records;
    integer      edges;
    logic        reg_we = 1'b0;
    logic        written = 1'b0;
    real         ref_last = -1.0e9, fb_last = -1.0e9, fb_before = -1.0e9, fb_after = -1.0e9;
    int          quiet = 0;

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
    initial edges = $fopen("cold_start_edges.txt", "w");
    initial finished = 1'b0;

    // Count reference cycles whose error lies within QUIET_PS
    // Each reference edge pairs with the nearer of the feedback edges either
    // side of it, so it is judged at the next reference edge.
    always @(posedge fb) begin
        fb_last = $realtime;
        if (fb_after < ref_last) fb_after = $realtime;
    end

    always @(posedge clk) begin
        real error_before, error_after;
        error_before = ref_last - fb_before;
        error_after = (fb_after >= ref_last) ? fb_after - ref_last : 1.0e9;
        if (error_before <= QUIET_PS || error_after <= QUIET_PS) quiet = quiet + 1;
        else quiet = 0;
        ref_last = $realtime;
        fb_before = fb_last;
    end

    // Write the register once the reset ratio has held lock, as a user changes the ratio
    always @(posedge locked) begin
        repeat (HOLD_CYCLES) @(posedge clk);
        while (locked && quiet < QUIET_CYCLES) @(posedge clk);
        if (locked && change && !written) begin
            reg_we <= 1'b1;
            written = 1'b1;
            $fdisplay(records, "cold_start write t_ps=%0d addr=%0d data=%0d", $time, reg_addr, reg_wdata);
            $fflush(records);
            @(posedge clk) reg_we <= 1'b0;
        end else if (locked && (written || !change)) begin
            finished <= 1'b1;
        end
    end

    // Log the reference and feedback edges in fs, to the nearest ps
    // A finer precision makes Icarus report time reversals whenever ngspice
    // steps back by less than a ps, which it does after a rejected step.
    always @(posedge clk) $fdisplay(edges, "ref %0d", $time * 1000);
    always @(posedge fb) $fdisplay(edges, "fb %0d", $time * 1000);
    always @(posedge finished or posedge cal_fail) $fflush(edges);

    always @(posedge gate) begin
        vsel_open = vsel;
        band_open = band;
        opened = 1'b1;
    end

    // The gate leaves x at reset, which is no window.
    always @(negedge gate) if (opened) begin
        repeat (2) @(posedge clk);
        #1;
        $fdisplay(records, "cold_start window t_ps=%0d vsel=%0d band=%0d vsel_open=%0d band_open=%0d nsel=%0d count=%0d",
                  $time, vsel, band, vsel_open, band_open, nsel, count);
        $fflush(records);
    end

    always @(posedge locked) begin
        $fdisplay(records, "cold_start locked t_ps=%0d band=%0d icp=%0d nsel=%0d", $time, band, icp, nsel);
        $fflush(records);
    end

    always @(posedge cal_fail) begin
        $fdisplay(records, "cold_start cal_fail t_ps=%0d band=%0d icp=%0d", $time, band, icp);
        $fflush(records);
    end

endmodule
