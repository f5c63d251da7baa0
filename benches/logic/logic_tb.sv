// Self-checking testbench of the control logic

`timescale 1ps/1fs
module logic_tb;

    localparam real REF_PERIOD = 4000.0;
    localparam real LOCK_LIMIT = 5.0e6;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'h0;
    logic [7:0]  reg_wdata = 8'h00;
    logic        fb_forced = 1'b0;
    int          fb_mode = 0;

    wire  [7:0]  reg_rdata;
    wire         en, gate, chop, det_rst, locked, cal_fail;
    wire  [1:0]  vsel, nsel, sel;
    wire  [4:0]  icp;
    wire  [3:0]  band;
    wire  [7:0]  trim_i, trim_q, trim_ib, trim_qb;
    wire         fb_plant, dout;
    wire  [10:0] count;
    wire         fb = (fb_mode != 0) ? fb_forced : fb_plant;

    int          failures = 0;
    int          cases = 0;
    string       case_name = "";
    real         release_ps;
    int          seed = 7;
    int          frozen_edges = 0;
    int          frozen_awake = 0;

    // Two skew loops stand alone beside the DUT, one with the default vote and
    // one with a single result, on a short wait against an ideal comparator.
    localparam int UNIT_SETTLE = 3;
    logic        unit_rst_n = 1'b0;
    logic        unit_enable = 1'b0;
    logic        unit_hold = 1'b0;
    logic [3:0]  unit_we = 4'b0000;
    logic [7:0]  unit_wdata = 8'd0;
    logic        voted_dout = 1'b0;
    logic        single_dout = 1'b0;
    logic        unit_scripted = 1'b0;
    logic [3:0]  unit_longer = 4'b0000;
    logic        unit_wrong = 1'b0;
    real         unit_skew_ps [0:3];
    real         unit_offset_ps = 0.0;
    int          unit_cycle = 0;
    int          wrong_votes = 0;
    int          solve_checks = 0;
    int          voted_decisions = 0;
    int          single_decisions = 0;
    int          voted_gap = 0;
    int          single_gap = 0;
    int          voted_last = 0;
    int          single_last = 0;

    wire  [3:0][7:0] voted_trim, single_trim;
    wire  [1:0]  voted_sel, single_sel;
    wire         voted_chop, voted_det_rst, voted_running, voted_frozen;
    wire         single_chop, single_det_rst, single_running, single_frozen;
    wire  [3:0]  voted_rounds, single_rounds;

    always #(REF_PERIOD / 2.0) clk = ~clk;

    mqc_logic dut (
        .clk (clk), .rst_n (rst_n), .fb (fb), .count (count), .dout (dout),
        .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
        .en (en), .vsel (vsel), .icp (icp), .band (band), .nsel (nsel), .gate (gate),
        .trim_i (trim_i), .trim_q (trim_q), .trim_ib (trim_ib), .trim_qb (trim_qb),
        .sel (sel), .chop (chop), .det_rst (det_rst), .locked (locked), .cal_fail (cal_fail)
    );

    mqc_skew_loop #(.SETTLE_CYCLES (UNIT_SETTLE)) voted (
        .clk (clk), .rst_n (unit_rst_n), .enable (unit_enable), .hold (unit_hold),
        .trim_we (unit_we), .trim_wdata (unit_wdata), .dout (voted_dout),
        .trim_i (voted_trim[0]), .trim_q (voted_trim[1]), .trim_ib (voted_trim[2]), .trim_qb (voted_trim[3]),
        .sel (voted_sel), .chop (voted_chop), .det_rst (voted_det_rst), .running (voted_running),
        .frozen (voted_frozen), .rounds (voted_rounds)
    );

    mqc_skew_loop #(.SETTLE_CYCLES (UNIT_SETTLE), .VOTES (1)) single (
        .clk (clk), .rst_n (unit_rst_n), .enable (unit_enable), .hold (unit_hold),
        .trim_we (unit_we), .trim_wdata (unit_wdata), .dout (single_dout),
        .trim_i (single_trim[0]), .trim_q (single_trim[1]), .trim_ib (single_trim[2]), .trim_qb (single_trim[3]),
        .sel (single_sel), .chop (single_chop), .det_rst (single_det_rst), .running (single_running),
        .frozen (single_frozen), .rounds (single_rounds)
    );

    mqc_plant plant (
        .en (en), .vsel (vsel), .icp (icp), .band (band), .nsel (nsel), .gate (gate),
        .trim_i (trim_i), .trim_q (trim_q), .trim_ib (trim_ib), .trim_qb (trim_qb),
        .sel (sel), .chop (chop), .det_rst (det_rst),
        .fb (fb_plant), .count (count), .dout (dout)
    );

    // force the feedback clock beside the reference edge, one edge for each reference edge
    always @(posedge clk) begin
        if (fb_mode == 1 || (fb_mode == 3 && ($random(seed) & 1))) begin
            fb_forced <= #(REF_PERIOD + 1.0) 1'b1;
            fb_forced <= #(REF_PERIOD + 1001.0) 1'b0;
        end else if (fb_mode != 0) begin
            fb_forced <= #(REF_PERIOD - 1.0) 1'b1;
            fb_forced <= #(REF_PERIOD + 999.0) 1'b0;
        end
    end

    // count edges where the detector is awake or selected while the skew loop is frozen
    always @(posedge clk) begin
        if (dut.skew_frozen === 1'b1) begin
            frozen_edges++;
            if (det_rst !== 1'b1 || sel !== 2'b00 || chop !== 1'b0) frozen_awake++;
        end
    end

    // decide as an ideal, registered comparator for the standalone loops
    function automatic real unit_spacing(input int k, input logic [3:0][7:0] trim);
        real edge_a, edge_b;
        edge_a = 100.0 * k + unit_skew_ps[k] - 0.1 * (trim[k] - 128.0);
        edge_b = 100.0 * ((k + 1) % 4) + unit_skew_ps[(k + 1) % 4] - 0.1 * (trim[(k + 1) % 4] - 128.0);
        if (k == 3) edge_b = edge_b + 400.0;
        return edge_b - edge_a;
    endfunction

    function automatic logic unit_decision(input logic [1:0] sel_now, input logic chop_now, input logic [3:0][7:0] trim);
        real difference;
        if (unit_scripted) return unit_longer[sel_now] ^ chop_now;
        difference = unit_spacing(int'(sel_now), trim) - unit_spacing((int'(sel_now) + 1) % 4, trim);
        return chop_now ? (unit_offset_ps - difference > 0.0) : (unit_offset_ps + difference > 0.0);
    endfunction

    // feed the standalone loops, one result in three wrong for the voted one, and time their decisions
    always @(posedge clk) begin
        unit_cycle++;
        voted_dout <= #(100.0) unit_decision(voted_sel, voted_chop, voted_trim) ^ (unit_wrong && unit_cycle % 3 == 0);
        single_dout <= #(100.0) unit_decision(single_sel, single_chop, single_trim);
        if (voted.phase == 3'd3) begin
            voted_decisions++;
            if (voted_last > 0 && (voted_gap == 0 || unit_cycle - voted_last < voted_gap)) voted_gap = unit_cycle - voted_last;
            voted_last = unit_cycle;
        end
        if (single.phase == 3'd3) begin
            single_decisions++;
            if (single_last > 0 && (single_gap == 0 || unit_cycle - single_last < single_gap)) single_gap = unit_cycle - single_last;
            single_last = unit_cycle;
        end
        if ((voted.phase == 3'd6 || voted.phase == 3'd3) && unit_wrong && unit_cycle % 3 == 1) wrong_votes++;
    end

    // check every correction of the standalone loops against integer arithmetic
    function automatic int expected_trim(input logic [3:0][10:0] measured, input logic [3:0][7:0] trim, input int pair);
        int weighted, target;
        weighted = 5 * int'($signed(measured[pair])) - int'($signed(measured[(pair + 3) % 4]))
                 - int'($signed(measured[(pair + 1) % 4])) - 3 * int'($signed(measured[(pair + 2) % 4]));
        target = int'(trim[(pair + 1) % 4]) + ((weighted + 16) >>> 5);
        return (target < 0) ? 0 : ((target > 255) ? 255 : target);
    endfunction

    always @(posedge clk) begin
        int voted_pair, single_pair, voted_expected, single_expected;
        logic voted_solving, single_solving;
        voted_solving = (voted.phase == 3'd4);
        single_solving = (single.phase == 3'd4);
        voted_pair = int'(voted.solve_pair);
        single_pair = int'(single.solve_pair);
        voted_expected = expected_trim(voted.measured, voted.trim, voted_pair);
        single_expected = expected_trim(single.measured, single.trim, single_pair);
        #(1.0);
        if (voted_solving) begin
            solve_checks++;
            check(int'(voted.trim[(voted_pair + 1) % 4]) == voted_expected,
                  $sformatf("voted loop corrected trim %0d to %0d, integer arithmetic gives %0d",
                            (voted_pair + 1) % 4, voted.trim[(voted_pair + 1) % 4], voted_expected));
        end
        if (single_solving) begin
            solve_checks++;
            check(int'(single.trim[(single_pair + 1) % 4]) == single_expected,
                  $sformatf("single loop corrected trim %0d to %0d, integer arithmetic gives %0d",
                            (single_pair + 1) % 4, single.trim[(single_pair + 1) % 4], single_expected));
        end
    end

    // count checks and cases
    task automatic check(input logic ok, input string what);
        if (ok !== 1'b1) begin
            failures++;
            $display("  FAIL in %s: %s", case_name, what);
        end
    endtask

    task automatic start_case(input string name);
        cases++;
        case_name = name;
        $display("case %0d: %s", cases, name);
    endtask

    task automatic end_case();
        check(plant.nsel_violations == 0, $sformatf("nsel changed %0d times while en was high", plant.nsel_violations));
        check(plant.preset_violations == 0, $sformatf("a preset tap was on with en high at %0d edges", plant.preset_violations));
        check(frozen_awake == 0, $sformatf("det_rst low, sel or chop set at %0d edges of a frozen skew loop", frozen_awake));
    endtask

    function automatic string us(input real ps);
        return $sformatf("%0.3f us", ps * 1.0e-6);
    endfunction

    // access the registers between clock edges
    task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge clk);
        reg_we = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk);
        reg_addr = address;
        #(1.0);
        data = reg_rdata;
    endtask

    // power up on one corner's plant
    task automatic power_up(input string corner, input real scale);
        rst_n = 1'b0;
        fb_mode = 0;
        plant.load_corner(corner);
        plant.freq_scale = scale;
        plant.forced_ghz = 0.0;
        plant.pump_dead = 1'b0;
        plant.leak_ua = 0.0;
        plant.vc1 = 0.0;
        #(20000.0);
        plant.nsel_violations = 0;
        plant.preset_violations = 0;
        frozen_edges = 0;
        frozen_awake = 0;
        @(negedge clk);
        rst_n = 1'b1;
        release_ps = $realtime;
    endtask

    task automatic wait_locked(input real limit_ps, output real taken_ps);
        real start_ps;
        start_ps = $realtime;
        while (!locked && $realtime - start_ps < limit_ps) @(posedge clk);
        taken_ps = $realtime - start_ps;
    endtask

    task automatic wait_unlocked(input real limit_ps, output real taken_ps);
        real start_ps;
        start_ps = $realtime;
        while (locked && $realtime - start_ps < limit_ps) @(posedge clk);
        taken_ps = $realtime - start_ps;
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // find the target and the nearest band at the mid tap for the present N
    function automatic real target_ghz();
        return 0.25 * ((nsel == 2'b00) ? 16 : ((nsel == 2'b01) ? 18 : 20));
    endfunction

    function automatic int nearest_band();
        int  best;
        real error, best_error;
        best = 0;
        best_error = 1.0e9;
        for (int b = 0; b < 16; b++) begin
            error = plant.mid_ghz(b) * plant.freq_scale - target_ghz();
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = b;
            end
        end
        return best;
    endfunction

    // check a lock and the codes that led to it
    task automatic check_lock(input real taken_ps, input real limit_ps);
        logic [7:0] low, high, msb;
        int  count_low, count_high, delta, modulus, expected_icp;
        real chosen_error, best_error, target;
        check(locked === 1'b1, $sformatf("no lock within %s", us(limit_ps)));
        if (locked !== 1'b1) return;
        check(taken_ps <= limit_ps, $sformatf("lock took %s, limit %s", us(taken_ps), us(limit_ps)));
        read_reg(4'hA, low);
        read_reg(4'hB, high);
        read_reg(4'hC, msb);
        count_low = {msb[2:0], low};
        count_high = {msb[6:4], high};
        delta = count_high - count_low;
        modulus = (nsel == 2'b00) ? 16 : ((nsel == 2'b01) ? 18 : 20);
        expected_icp = (delta > 0) ? (2 * 1720 * modulus / 20 + delta) / (2 * delta) : 0;
        if (!dut.icp_override) begin
            check(icp == expected_icp, $sformatf("pump code %0d, nearest to 1720 x N / 20 over %0d counts is %0d",
                                                 icp, delta, expected_icp));
        end
        target = target_ghz();
        chosen_error = plant.mid_ghz(band) * plant.freq_scale / target - 1.0;
        best_error = plant.mid_ghz(nearest_band()) * plant.freq_scale / target - 1.0;
        if (chosen_error < 0.0) chosen_error = -chosen_error;
        if (best_error < 0.0) best_error = -best_error;
        if (!dut.band_override) begin
            check(chosen_error <= best_error + 0.004,
                  $sformatf("band %0d is %0.2f %% off at the mid tap, band %0d only %0.2f %%",
                            band, 100.0 * chosen_error, nearest_band(), 100.0 * best_error));
        end
        wait_cycles(250);
        check(plant.vc1 >= 0.2 && plant.vc1 <= 0.5, $sformatf("lock vctrl %0.3f V outside 0.2 to 0.5 V", plant.vc1));
        check(plant.average_ghz() / target - 1.0 < 0.002 && plant.average_ghz() / target - 1.0 > -0.002,
              $sformatf("oscillator at %0.4f GHz 1 us after lock, N x 250 MHz is %0.4f GHz",
                        plant.average_ghz(), target));
        $display("  locked after %s: band %0d, pump code %0d, counts %0d and %0d, vctrl %0.3f V, %0.4f GHz",
                 us(taken_ps), band, icp, count_low, count_high, plant.vc1, plant.average_ghz());
    endtask

    // run the cases
    task automatic cold_start(input string corner);
        real taken;
        start_case({"cold start on the ", corner, " plant"});
        power_up(corner, 1.0);
        wait_locked(2.0 * LOCK_LIMIT, taken);
        check_lock(taken, LOCK_LIMIT);
        end_case();
    endtask

    task automatic band_case(input string name, input real scale, input int expected);
        real taken;
        start_case(name);
        power_up("tt_25c", scale);
        wait_locked(2.0 * LOCK_LIMIT, taken);
        check(band == expected, $sformatf("band %0d chosen, expected %0d", band, expected));
        check_lock(taken, LOCK_LIMIT);
        end_case();
    endtask

    task automatic ratio_case(input string corner, input logic [1:0] code, input int modulus);
        real taken;
        start_case($sformatf("N from 20 to %0d while locked on the %s plant", modulus, corner));
        power_up(corner, 1.0);
        wait_locked(2.0 * LOCK_LIMIT, taken);
        check(locked === 1'b1, "no first lock at N = 20");
        wait_cycles(100);
        write_reg(4'h0, {6'b000000, code});
        wait_cycles(2);
        check(en === 1'b0 && locked === 1'b0, "loop not opened by the write");
        wait_locked(2.0 * LOCK_LIMIT, taken);
        check(nsel == code, $sformatf("nsel %b, written %b", nsel, code));
        check_lock(taken, LOCK_LIMIT);
        end_case();
    endtask

    task automatic aperture_case();
        real taken, en_ps;
        string name;
        start_case("feedback edge beside the reference edge");
        power_up("tt_25c", 1.0);
        wait_cycles(50);
        write_reg(4'h1, 8'd5);
        write_reg(4'h2, 8'd12);

        // Random sides are tried several times, because each lock from them
        // samples only three window boundaries.
        for (int trial = 0; trial < 8; trial++) begin
            fb_mode = (trial < 2) ? trial + 1 : 3;
            if (fb_mode == 1) name = "fb 1 ps after the reference";
            else if (fb_mode == 2) name = "fb 1 ps before the reference";
            else name = $sformatf("fb 1 ps either side at random, try %0d", trial - 1);
            write_reg(4'h0, 8'h0E);
            en_ps = $realtime;
            while (en !== 1'b1 && $realtime - en_ps < 1.0e6) @(posedge clk);
            check(en === 1'b1, $sformatf("%s: en not raised within 1 us of the restart", name));
            en_ps = $realtime;
            wait_locked(2.0e6, taken);
            taken = $realtime - en_ps;
            check(locked === 1'b1 && taken <= 67.0 * REF_PERIOD,
                  $sformatf("%s: lock %0.0f cycles after en, two windows are 64 cycles and 2 of latency",
                            name, taken / REF_PERIOD));
            $display("  %s: locked %0.0f reference cycles after en", name, taken / REF_PERIOD);
            wait_cycles(200);
            check(locked === 1'b1, $sformatf("%s: lock lost while fb stayed beside the reference", name));
        end
        fb_mode = 0;
        write_reg(4'h0, 8'h02);
        end_case();
    endtask

    task automatic fault_case(input string name, input logic dead);
        real taken;
        start_case(name);
        power_up("tt_25c", 1.0);
        wait_locked(2.0 * LOCK_LIMIT, taken);
        check(locked === 1'b1, "no lock before the fault");
        wait_cycles(250);
        if (dead) begin
            plant.pump_dead = 1'b1;
            plant.leak_ua = 0.5;
        end else begin
            plant.forced_ghz = 1.02 * plant.average_ghz();
        end
        wait_unlocked(5.0e6, taken);
        check(locked === 1'b0, "fault not flagged within 5 us");
        $display("  loss of lock flagged %s after the fault", us(taken));
        plant.pump_dead = 1'b0;
        plant.leak_ua = 0.0;
        plant.forced_ghz = 0.0;
        write_reg(4'h0, 8'h02);
        wait_locked(2.0 * LOCK_LIMIT, taken);
        check_lock(taken, LOCK_LIMIT);
        end_case();
    endtask

    task automatic skew_case();
        real taken, worst, spacing, limit;
        int  edges;
        logic [7:0] state;
        start_case("skew loop, detector offset 3 ps, common offset 0.8 ps and comparator noise 0.14 ps");
        plant.offset_ps = 3.0;
        plant.common_ps = 0.8;
        plant.noise_ps = 0.14;
        plant.skew_ps[0] = 0.0;  plant.skew_ps[1] = 2.6;  plant.skew_ps[2] = -1.8; plant.skew_ps[3] = 1.1;

        // Trim steps are estimates: about 0.1 ps a code in the phase_buffer netlist,
        // half the 0.170 to 0.213 ps of its seven-bit trim sweeps at ss_125c.
        plant.lsb_ps[0] = 0.095; plant.lsb_ps[1] = 0.100; plant.lsb_ps[2] = 0.105; plant.lsb_ps[3] = 0.090;
        power_up("tt_25c", 1.0);
        wait_locked(2.0 * LOCK_LIMIT, taken);
        check(locked === 1'b1, "no lock, so the skew loop never starts");
        taken = $realtime;
        state = 8'h00;
        // Noise can keep a round asking for a step, so allow all eight rounds.
        while (!state[1] && $realtime - taken < 250.0e6) begin
            wait_cycles(25);
            read_reg(4'hE, state);
        end
        check(state[1] === 1'b1, "skew loop not frozen within 250 us of lock");
        // largest trim step plus a margin of 0.1 ps
        limit = 0.105 + 0.1;
        worst = 0.0;
        for (int k = 0; k < 4; k++) begin
            spacing = plant.spacing(k);
            if (spacing - 100.0 > worst) worst = spacing - 100.0;
            if (100.0 - spacing > worst) worst = 100.0 - spacing;
        end
        check(worst <= limit, $sformatf("worst spacing %0.3f ps from 100 ps, limit %0.2f ps", worst, limit));
        $display("  frozen %s after lock in %0d rounds: trims %0d %0d %0d %0d, spacings %0.2f %0.2f %0.2f %0.2f ps",
                 us($realtime - taken), state[5:2], trim_i, trim_q, trim_ib, trim_qb,
                 plant.spacing(0), plant.spacing(1), plant.spacing(2), plant.spacing(3));

        // keep the detector asleep for 10 us of the frozen loop
        edges = frozen_edges;
        wait_cycles(2500);
        check(frozen_edges - edges == 2500,
              $sformatf("skew loop frozen at %0d of 2500 edges after the freeze", frozen_edges - edges));
        check(det_rst === 1'b1 && sel === 2'b00 && chop === 1'b0,
              $sformatf("detector not asleep 10 us after the freeze: det_rst %b sel %0d chop %b", det_rst, sel, chop));

        // hold and release the loop, which must wake the detector and freeze again
        write_reg(4'h3, 8'h01);
        wait_cycles(3);
        check(det_rst === 1'b1, "detector awake while the skew loop is held");
        write_reg(4'h3, 8'h00);
        wait_cycles(3);
        check(det_rst === 1'b0 && dut.skew_running === 1'b1, "det_rst not released when the hold is cleared");
        taken = $realtime;
        state = 8'h00;
        while (!state[1] && $realtime - taken < 250.0e6) begin
            wait_cycles(25);
            read_reg(4'hE, state);
        end
        check(state[1] === 1'b1 && det_rst === 1'b1, "skew loop not frozen again within 250 us of the release");
        $display("  held and released: frozen again %s later, detector awake at %0d of %0d frozen edges",
                 us($realtime - taken), frozen_awake, frozen_edges);
        plant.offset_ps = 0.0;
        plant.common_ps = 0.0;
        plant.noise_ps = 0.0;
        for (int k = 0; k < 4; k++) plant.skew_ps[k] = 0.0;
        end_case();
    endtask

    task automatic register_case();
        logic [7:0] value;
        start_case("register write and read");
        power_up("tt_25c", 1.0);
        wait_cycles(4);
        read_reg(4'h0, value); check(value == 8'h02, $sformatf("CONTROL reset value %h", value));
        read_reg(4'h1, value); check(value == 8'h08, $sformatf("BAND_VALUE reset value %h", value));
        read_reg(4'h2, value); check(value == 8'h10, $sformatf("ICP_VALUE reset value %h", value));
        read_reg(4'h3, value); check(value == 8'h00, $sformatf("SKEW reset value %h", value));
        for (int k = 4; k < 8; k++) begin
            read_reg(4'(k), value); check(value == 8'd128, $sformatf("trim register %0d reset value %h", k, value));
        end
        read_reg(4'hF, value); check(value == 8'h00, $sformatf("unused address reads %h", value));
        write_reg(4'h1, 8'hFB);
        read_reg(4'h1, value); check(value == 8'h0B, $sformatf("BAND_VALUE reads %h after writing FB", value));
        write_reg(4'h2, 8'hF3);
        read_reg(4'h2, value); check(value == 8'h13, $sformatf("ICP_VALUE reads %h after writing F3", value));
        write_reg(4'h0, 8'h0D);
        read_reg(4'h0, value); check(value == 8'h0D, $sformatf("CONTROL reads %h after writing 0D", value));
        wait_cycles(30);
        check(band == 4'hB && icp == 5'h13 && nsel == 2'b01, $sformatf("overrides not applied: band %0d icp %0d nsel %b", band, icp, nsel));
        write_reg(4'h3, 8'h01);
        write_reg(4'h5, 8'hD0);
        read_reg(4'h5, value); check(value == 8'hD0 && trim_q == 8'hD0, $sformatf("TRIM_Q reads %h, output %h after writing D0 on hold", value, trim_q));
        write_reg(4'h7, 8'h2C);
        read_reg(4'h7, value); check(value == 8'h2C && trim_qb == 8'h2C, $sformatf("TRIM_QB reads %h, output %h after writing 2C on hold", value, trim_qb));
        write_reg(4'h8, 8'h03);
        read_reg(4'h8, value); check(value == 8'h0B, $sformatf("read-only BAND changed to %h by a write", value));
        read_reg(4'hD, value); check(value[3:0] != 4'd0 && value[5] == 1'b0, $sformatf("STATUS reads %h", value));
        write_reg(4'h3, 8'h00);
        write_reg(4'h0, 8'h02);
        $display("  reset values, read-back, overrides, trim hold and a read-only write checked");
        end_case();
    endtask

    task automatic reset_case();
        real taken;
        logic [7:0] status;
        start_case("reset during the band search");
        power_up("tt_25c", 1.0);
        status = 8'h00;
        for (int cycle = 0; cycle < 1000 && status[3:0] != 4'd2; cycle++) read_reg(4'hD, status);
        check(status[3:0] == 4'd2, "band search not reached within 1000 cycles");
        wait_cycles(100);
        #(1234.0);
        rst_n = 1'b0;
        #(10.0);
        check(en === 1'b0 && gate === 1'b0 && vsel === 2'b10 && locked === 1'b0 && cal_fail === 1'b0
              && det_rst === 1'b1 && band === 4'd8 && icp === 5'd16 && nsel === 2'b10,
              "outputs not at their reset values 10 ps into reset");
        #(20000.0);
        @(negedge clk);
        rst_n = 1'b1;
        wait_locked(2.0 * LOCK_LIMIT, taken);
        check_lock(taken, LOCK_LIMIT);
        end_case();
    endtask

    task automatic impossible_case();
        real start_ps;
        logic [7:0] status;
        start_case("calibration that cannot succeed: every band far below the target");
        power_up("tt_25c", 0.5);
        start_ps = $realtime;
        while (!cal_fail && !locked && $realtime - start_ps < 40.0e6) @(posedge clk);
        check(cal_fail === 1'b1 && locked === 1'b0, "cal_fail not set within 40 us");
        read_reg(4'hD, status);
        check(status[7:6] == 2'd3, $sformatf("STATUS shows %0d tries", status[7:6]));
        check(en === 1'b0, "PFD left enabled after cal_fail");
        $display("  cal_fail after %s and %0d tries", us($realtime - start_ps), status[7:6]);
        wait_cycles(100);
        check(cal_fail === 1'b1, "cal_fail not sticky");
        write_reg(4'h0, 8'h02);
        wait_cycles(2);
        check(cal_fail === 1'b0, "cal_fail not cleared by a restart");
        end_case();
    endtask

    // reset the standalone loops, set their trims through a hold and start them
    task automatic unit_start(input logic [3:0][7:0] codes);
        unit_enable = 1'b0;
        unit_rst_n = 1'b0;
        wait_cycles(2);
        @(negedge clk);
        unit_rst_n = 1'b1;
        unit_hold = 1'b1;
        for (int k = 0; k < 4; k++) begin
            @(negedge clk);
            unit_we = 4'(1 << k);
            unit_wdata = codes[k];
        end
        @(negedge clk);
        unit_we = 4'b0000;
        unit_hold = 1'b0;
        unit_enable = 1'b1;
        voted_decisions = 0;
        single_decisions = 0;
        voted_gap = 0;
        single_gap = 0;
        voted_last = 0;
        single_last = 0;
        wrong_votes = 0;
    endtask

    // Drive each pair's null to the far end of the trim from its start, so
    // that the nulls reach +/-1020 quarter codes and the weighted sum +/-10200.
    task automatic extreme_case(input logic positive);
        logic [3:0][7:0] codes;
        int  sign, checks, cycle;
        start_case(positive ? "skew loop solve at the widest positive null"
                            : "skew loop solve at the widest negative null");
        unit_scripted = 1'b1;
        unit_wrong = 1'b0;
        sign = positive ? 1 : -1;
        if (positive) begin
            codes = {8'd255, 8'd255, 8'd0, 8'd255};
            unit_longer = 4'b0001;
        end else begin
            codes = {8'd0, 8'd0, 8'd255, 8'd0};
            unit_longer = 4'b1110;
        end
        checks = solve_checks;
        unit_start(codes);

        // check each loop's nulls and its clamped correction after the first round
        for (cycle = 0; cycle < 20000 && single.rounds == 4'd0; cycle++) @(posedge clk);
        #(2.0);
        check(single.rounds != 4'd0, "single-result loop ended no round within 20000 cycles");
        for (int k = 0; k < 4; k++) begin
            check(int'($signed(single.measured[k])) == ((k == 0) ? sign : -sign) * 1020,
                  $sformatf("single-result loop measured pair %0d at %0d quarter codes", k, $signed(single.measured[k])));
        end
        check(single_trim[1] == (positive ? 8'd255 : 8'd0), $sformatf("single-result loop left trim 1 at %0d", single_trim[1]));
        for (cycle = 0; cycle < 40000 && voted.rounds == 4'd0; cycle++) @(posedge clk);
        #(2.0);
        check(voted.rounds != 4'd0, "voted loop ended no round within 40000 cycles");
        for (int k = 0; k < 4; k++) begin
            check(int'($signed(voted.measured[k])) == ((k == 0) ? sign : -sign) * 1020,
                  $sformatf("voted loop measured pair %0d at %0d quarter codes", k, $signed(voted.measured[k])));
        end
        check(voted_trim[1] == (positive ? 8'd255 : 8'd0), $sformatf("voted loop left trim 1 at %0d", voted_trim[1]));
        check(solve_checks - checks >= 8, $sformatf("only %0d corrections checked", solve_checks - checks));
        $display("  nulls %0d %0d %0d %0d quarter codes, trims after the first round %0d %0d %0d %0d, %0d corrections checked",
                 $signed(voted.measured[0]), $signed(voted.measured[1]), $signed(voted.measured[2]), $signed(voted.measured[3]),
                 voted_trim[0], voted_trim[1], voted_trim[2], voted_trim[3], solve_checks - checks);
        unit_enable = 1'b0;
        unit_scripted = 1'b0;
        wait_cycles(2);
    endtask

    // Give the voted loop one wrong result in every three cycles and the
    // single-result loop none, which must lead both to the same codes.
    task automatic vote_case();
        int cycle;
        start_case("skew loop majority vote, one wrong result in every three cycles");
        unit_scripted = 1'b0;
        unit_wrong = 1'b1;
        unit_offset_ps = 1.5;
        unit_skew_ps[0] = 0.0; unit_skew_ps[1] = 1.3; unit_skew_ps[2] = -0.9; unit_skew_ps[3] = 0.6;
        unit_start({4{8'd128}});
        for (cycle = 0; cycle < 40000 && !(voted_frozen && single_frozen); cycle++) @(posedge clk);
        check(voted_frozen === 1'b1 && single_frozen === 1'b1, "standalone loops not frozen within 40000 cycles");
        check(voted_trim == single_trim, $sformatf("voted loop froze at %0d %0d %0d %0d, single-result loop at %0d %0d %0d %0d",
                                                   voted_trim[0], voted_trim[1], voted_trim[2], voted_trim[3],
                                                   single_trim[0], single_trim[1], single_trim[2], single_trim[3]));
        check(voted_rounds == single_rounds && voted_decisions == single_decisions,
              $sformatf("voted loop took %0d rounds and %0d decisions, single-result loop %0d and %0d",
                        voted_rounds, voted_decisions, single_rounds, single_decisions));
        check(voted_gap == UNIT_SETTLE + voted.VOTES && single_gap == UNIT_SETTLE + 1,
              $sformatf("decisions %0d and %0d cycles apart, expected %0d and %0d",
                        voted_gap, single_gap, UNIT_SETTLE + voted.VOTES, UNIT_SETTLE + 1));
        check(wrong_votes > 0, "no wrong result reached the voted loop");
        $display("  both frozen at %0d %0d %0d %0d after %0d rounds and %0d decisions, %0d wrong results outvoted",
                 voted_trim[0], voted_trim[1], voted_trim[2], voted_trim[3], voted_rounds, voted_decisions, wrong_votes);
        unit_enable = 1'b0;
        unit_wrong = 1'b0;
        wait_cycles(2);
    endtask

    // stop a run that never finishes, so that its figures are missing
    initial begin
        #(1.0e9);
        $display("logic bench: no result after 1 ms of simulated time");
        $fatal(1);
    end

    initial begin
        real f5, f6;
        $display("logic bench: mqc_logic against the behavioural plant");
        for (int k = 0; k < 4; k++) unit_skew_ps[k] = 0.0;
        cold_start("tt_25c");
        cold_start("ss_125c");
        cold_start("ff_m40c");

        // scale the tt_25c plant so that the target sits at the band ends and between bands
        plant.load_corner("tt_25c");
        band_case("target just above band 0, the fastest", 5.0 / (1.01 * plant.mid_ghz(0)), 0);
        band_case("target just below band 15, the slowest", 5.0 / (0.99 * plant.mid_ghz(15)), 15);
        f5 = plant.mid_ghz(5);
        f6 = plant.mid_ghz(6);
        band_case("target 0.9 of a step from band 5 towards band 6", 5.0 / (f5 - 0.9 * (f5 - f6)), 6);
        band_case("target 0.1 of a step from band 5 towards band 6", 5.0 / (f5 - 0.1 * (f5 - f6)), 5);

        ratio_case("tt_25c", 2'b00, 16);
        ratio_case("tt_25c", 2'b01, 18);
        ratio_case("ff_m40c", 2'b00, 16);
        ratio_case("ss_125c", 2'b01, 18);
        aperture_case();
        fault_case("oscillator 2 % fast after lock", 1'b0);
        fault_case("dead pump after lock, 0.5 uA leakage", 1'b1);
        skew_case();
        extreme_case(1'b1);
        extreme_case(1'b0);
        vote_case();
        register_case();
        reset_case();
        impossible_case();

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
