// Behavioural plant of magquadclock for the logic testbench

`timescale 1ps/1fs
module mqc_plant (
    input  logic        en,
    input  logic [1:0]  vsel,
    input  logic [4:0]  icp,
    input  logic [3:0]  band,
    input  logic [1:0]  nsel,
    input  logic        gate,
    input  logic [7:0]  trim_i,
    input  logic [7:0]  trim_q,
    input  logic [7:0]  trim_ib,
    input  logic [7:0]  trim_qb,
    input  logic [1:0]  sel,
    input  logic        chop,
    input  logic        det_rst,
    output logic        fb,
    output logic [10:0] count,
    output logic        dout
);

    localparam real REF_PERIOD = 4000.0;
    localparam real FIRST_EDGE = 2000.0;
    localparam real PUMP_STEP = 10.0;
    localparam real PRESET_STEP = 200.0;
    localparam real DRIFT_STEP = 500.0;
    localparam real PRESET_OHMS = 1.0e3;

    // Averager ladders of quad_detector, with about 3k of driver as its
    // netlist gives, at the corner's rscale and cscale
    localparam real DRIVER_OHMS = 3.0e3;
    localparam real AVERAGER_R1 = 50.0e3;
    localparam real AVERAGER_C1 = 100.0e-15;
    localparam real AVERAGER_R2 = 100.0e3;
    localparam real AVERAGER_C2 = 50.0e-15;

    // corner data, loaded by load_corner
    real    table_ghz [0:63];
    real    pump_ua_1, pump_ua_16, pump_ua_31;
    real    vdd, rscale, cscale;
    string  corner_name;

    // test settings
    real    freq_scale;
    real    forced_ghz;
    logic   pump_dead;
    real    leak_ua;
    real    skew_ps [0:3];
    real    lsb_ps [0:3];
    real    offset_ps;
    real    common_ps;
    real    noise_ps;
    int     noise_seed;

    // state
    real    now_ps;
    real    next_ref_ps;
    real    vc1;
    real    phase_total;
    real    divider_phase;
    logic   up, dn;
    real    gate_phase;
    logic   gate_seen;
    int     modulus;
    real    last_fb_ps;
    real    fb_period_ps;
    int     nsel_violations;
    int     preset_violations;
    int     fb_edges;

    // detector state, the averagers in picoseconds of spacing
    logic   en_s, det_rst_s, chop_s;
    logic [1:0] vsel_s, nsel_s, sel_s;
    logic [4:0] icp_s;
    logic [3:0] band_s;
    logic [7:0] trim_s [0:3];
    real    update [0:5];
    real    a1, a2, b1, b2;
    logic   decision;

    // load one corner's block-bench figures
    task automatic set_band(input int b, input real f20, input real f30, input real f40, input real f50);
        table_ghz[4 * b]     = f20;
        table_ghz[4 * b + 1] = f30;
        table_ghz[4 * b + 2] = f40;
        table_ghz[4 * b + 3] = f50;
    endtask

    // Set the exact update of one averager over a reference cycle, x' = A x + B u,
    // from the two real poles of its ladder.
    task automatic set_averager();
        real g1, g2, c1, c2, m00, m01, m10, m11, trace, root, fast, slow, e_fast, e_slow;
        g1 = 1.0 / (DRIVER_OHMS + AVERAGER_R1 * rscale);
        g2 = 1.0 / (AVERAGER_R2 * rscale);
        c1 = AVERAGER_C1 * cscale;
        c2 = AVERAGER_C2 * cscale;
        m00 = -(g1 + g2) / c1;
        m01 = g2 / c1;
        m10 = g2 / c2;
        m11 = -g2 / c2;
        trace = m00 + m11;
        root = $sqrt(trace * trace - 4.0 * (m00 * m11 - m01 * m10));
        fast = 0.5 * (trace - root);
        slow = 0.5 * (trace + root);
        e_fast = $exp(fast * REF_PERIOD * 1.0e-12);
        e_slow = $exp(slow * REF_PERIOD * 1.0e-12);
        update[0] = (e_slow * (m00 - fast) - e_fast * (m00 - slow)) / (slow - fast);
        update[1] = (e_slow - e_fast) * m01 / (slow - fast);
        update[2] = (e_slow - e_fast) * m10 / (slow - fast);
        update[3] = (e_slow * (m11 - fast) - e_fast * (m11 - slow)) / (slow - fast);
        update[4] = 1.0 - update[0] - update[1];
        update[5] = 1.0 - update[2] - update[3];
    endtask

    task automatic load_corner(input string name);
        corner_name = name;
        if (name == "tt_25c") begin
                // vco bench, signoff sim at tt_25c: each band at vctrl 0.2, 0.3, 0.4 and 0.5 V
                vdd = 0.70; rscale = 1.0; cscale = 1.0;
                set_band( 0, 5.987, 6.229, 6.486, 6.715);
                set_band( 1, 5.603, 5.838, 6.095, 6.325);
                set_band( 2, 5.227, 5.450, 5.697, 5.917);
                set_band( 3, 4.870, 5.085, 5.324, 5.539);
                set_band( 4, 4.580, 4.780, 5.002, 5.202);
                set_band( 5, 4.274, 4.464, 4.676, 4.867);
                set_band( 6, 4.015, 4.194, 4.393, 4.573);
                set_band( 7, 3.761, 3.929, 4.118, 4.288);
                set_band( 8, 3.629, 3.788, 3.964, 4.124);
                set_band( 9, 3.413, 3.563, 3.731, 3.882);
                set_band(10, 3.240, 3.382, 3.540, 3.683);
                set_band(11, 3.062, 3.197, 3.347, 3.483);
                set_band(12, 2.946, 3.073, 3.217, 3.345);
                set_band(13, 2.795, 2.916, 3.053, 3.175);
                set_band(14, 2.676, 2.792, 2.921, 3.038);
                set_band(15, 2.549, 2.660, 2.783, 2.894);
                // pump bench, signoff sim at tt_25c: mean of up and down currents
                pump_ua_1 = 5.240; pump_ua_16 = 82.43; pump_ua_31 = 157.21;
        end else if (name == "ss_125c") begin
                // vco bench, signoff sim at ss_125c: each band at vctrl 0.2, 0.3, 0.4 and 0.5 V
                vdd = 0.665; rscale = 1.2; cscale = 1.2;
                set_band( 0, 4.872, 5.037, 5.235, 5.397);
                set_band( 1, 4.565, 4.725, 4.927, 5.093);
                set_band( 2, 4.214, 4.365, 4.561, 4.723);
                set_band( 3, 3.894, 4.041, 4.233, 4.393);
                set_band( 4, 3.601, 3.733, 3.907, 4.052);
                set_band( 5, 3.319, 3.444, 3.610, 3.749);
                set_band( 6, 3.076, 3.191, 3.344, 3.471);
                set_band( 7, 2.845, 2.952, 3.095, 3.215);
                set_band( 8, 2.722, 2.820, 2.950, 3.059);
                set_band( 9, 2.529, 2.620, 2.743, 2.845);
                set_band(10, 2.378, 2.463, 2.577, 2.672);
                set_band(11, 2.227, 2.306, 2.413, 2.502);
                set_band(12, 2.129, 2.204, 2.304, 2.388);
                set_band(13, 2.003, 2.073, 2.168, 2.246);
                set_band(14, 1.906, 1.973, 2.062, 2.135);
                set_band(15, 1.803, 1.866, 1.950, 2.020);
                // pump bench, signoff sim at ss_125c: mean of up and down currents
                pump_ua_1 = 4.364; pump_ua_16 = 65.21; pump_ua_31 = 123.10;
        end else begin
                // vco bench, signoff sim at ff_m40c: each band at vctrl 0.2, 0.3, 0.4 and 0.5 V
                vdd = 0.735; rscale = 0.8; cscale = 0.8;
                set_band( 0, 7.208, 7.487, 7.793, 8.073);
                set_band( 1, 6.825, 7.096, 7.396, 7.671);
                set_band( 2, 6.475, 6.735, 7.024, 7.290);
                set_band( 3, 6.130, 6.381, 6.661, 6.920);
                set_band( 4, 5.862, 6.101, 6.367, 6.613);
                set_band( 5, 5.561, 5.791, 6.048, 6.285);
                set_band( 6, 5.305, 5.525, 5.771, 5.998);
                set_band( 7, 5.046, 5.257, 5.492, 5.711);
                set_band( 8, 4.908, 5.110, 5.336, 5.545);
                set_band( 9, 4.680, 4.874, 5.091, 5.292);
                set_band(10, 4.493, 4.679, 4.887, 5.079);
                set_band(11, 4.297, 4.476, 4.676, 4.861);
                set_band(12, 4.163, 4.335, 4.528, 4.706);
                set_band(13, 3.992, 4.157, 4.342, 4.514);
                set_band(14, 3.853, 4.012, 4.190, 4.355);
                set_band(15, 3.704, 3.857, 4.028, 4.187);
                // pump bench, signoff sim at ff_m40c: mean of up and down currents
                pump_ua_1 = 6.850; pump_ua_16 = 108.09; pump_ua_31 = 206.76;
        end
        set_averager();
    endtask

    // model the oscillator, pump and preset
    function automatic real vco_ghz(input real v);
        real position, f;
        int  segment, b;
        if (forced_ghz > 0.0) return forced_ghz;
        b = band_s;
        position = (v - 0.2) / 0.1;
        segment = (position < 1.0) ? 0 : ((position < 2.0) ? 1 : 2);
        f = table_ghz[4 * b + segment]
            + (position - segment) * (table_ghz[4 * b + segment + 1] - table_ghz[4 * b + segment]);
        f = f * freq_scale;
        return (f < 0.1) ? 0.1 : f;
    endfunction

    function automatic real pump_amps();
        real ua;
        if (pump_dead || icp_s == 5'd0) return 0.0;
        if (icp_s <= 5'd16) ua = pump_ua_1 + (icp_s - 1) * (pump_ua_16 - pump_ua_1) / 15.0;
        else ua = pump_ua_16 + (icp_s - 16) * (pump_ua_31 - pump_ua_16) / 15.0;
        return ua * 1.0e-6;
    endfunction

    function automatic real tap_volts();
        case (vsel_s)
            2'b01:   return 0.35 * vdd;
            2'b10:   return 0.50 * vdd;
            default: return 0.65 * vdd;
        endcase
    endfunction

    function automatic real pump_net();
        if (!en_s) return 0.0;
        if (up && !dn) return pump_amps();
        if (dn && !up) return -pump_amps();
        return 0.0;
    endfunction

    function automatic real vctrl_now();
        if (vsel_s != 2'b00) return vc1;
        return vc1 + pump_net() * 1.0e4 * rscale;
    endfunction

    // predict the control voltages after dt picoseconds of the present drive
    function automatic real vc1_after(input real dt);
        real c1, v;
        c1 = 16.0e-12 * cscale;
        if (vsel_s != 2'b00) begin
            v = tap_volts() + (vc1 - tap_volts()) * $exp(-dt * 1.0e-12 / (PRESET_OHMS * c1));
        end else begin
            v = vc1 + (pump_net() - leak_ua * 1.0e-6) * dt * 1.0e-12 / c1;
        end
        if (v < 0.0) v = 0.0;
        if (v > vdd) v = vdd;
        return v;
    endfunction

    function automatic real vctrl_after(input real dt);
        if (vsel_s != 2'b00) return vc1_after(dt);
        return vc1_after(dt) + pump_net() * 1.0e4 * rscale;
    endfunction

    function automatic logic varying();
        return (vsel_s != 2'b00) || (pump_net() != 0.0) || (leak_ua != 0.0);
    endfunction

    function automatic real step_limit();
        if (pump_net() != 0.0) return PUMP_STEP;
        if (vsel_s != 2'b00) return PRESET_STEP;
        return DRIFT_STEP;
    endfunction

    // decide as the detector does from the four spacings
    function automatic real spacing(input int k);
        real edge_a, edge_b;
        edge_a = 100.0 * k + skew_ps[k] - lsb_ps[k] * (trim_s[k] - 128.0);
        edge_b = 100.0 * ((k + 1) % 4) + skew_ps[(k + 1) % 4] - lsb_ps[(k + 1) % 4] * (trim_s[(k + 1) % 4] - 128.0);
        if (k == 3) edge_b = edge_b + 400.0;
        return edge_b - edge_a;
    endfunction

    // The comparator offset splits between the two averagers, and the common
    // offset follows the spacings through chop.
    function automatic real averager_input(input logic side_b);
        real first, second;
        first = spacing(sel_s) + 0.5 * common_ps;
        second = spacing((sel_s + 1) % 4) - 0.5 * common_ps;
        if (side_b) return ((chop_s ? first : second) - 0.5 * offset_ps);
        return ((chop_s ? second : first) + 0.5 * offset_ps);
    endfunction

    // Step the averagers over the cycle just ended, then compare with the
    // comparator's own noise, a fresh draw each cycle. Both hold in reset.
    task automatic step_detector();
        real input_a, input_b, next, noise;
        if (det_rst_s) return;
        input_a = averager_input(1'b0);
        input_b = averager_input(1'b1);
        next = update[0] * a1 + update[1] * a2 + update[4] * input_a;
        a2 = update[2] * a1 + update[3] * a2 + update[5] * input_a;
        a1 = next;
        next = update[0] * b1 + update[1] * b2 + update[4] * input_b;
        b2 = update[2] * b1 + update[3] * b2 + update[5] * input_b;
        b1 = next;
        noise = noise_ps * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        decision = (a2 - b2 + noise) > 0.0;
    endtask

    task automatic reset_state();
        now_ps = $realtime;
        next_ref_ps = FIRST_EDGE + REF_PERIOD * $ceil((now_ps - FIRST_EDGE + 1.0) / REF_PERIOD);
        vc1 = 0.0;
        phase_total = 0.0;
        divider_phase = 0.0;
        up = 1'b0;
        dn = 1'b0;
        gate_seen = 1'b0;
        gate_phase = 0.0;
        last_fb_ps = 0.0;
        fb_period_ps = 0.0;
        fb_edges = 0;
        nsel_violations = 0;
        preset_violations = 0;
        decision = 1'b0;
    endtask

    initial begin
        fb = 1'b0;
        count = '0;
        dout = 1'b0;
        freq_scale = 1.0;
        forced_ghz = 0.0;
        pump_dead = 1'b0;
        leak_ua = 0.0;
        offset_ps = 0.0;
        common_ps = 0.0;
        noise_ps = 0.0;
        noise_seed = 11;
        for (int k = 0; k < 4; k++) begin
            skew_ps[k] = 0.0;
            lsb_ps[k] = 0.1;
            trim_s[k] = 8'd128;
        end
        en_s = 1'b0; det_rst_s = 1'b1; chop_s = 1'b0;
        vsel_s = 2'b10; nsel_s = 2'b10; sel_s = 2'b00; icp_s = 5'd16; band_s = 4'd8;
        modulus = 20;

        // start the averagers discharged, which reads as 400 ps
        a1 = 400.0; a2 = 400.0; b1 = 400.0; b2 = 400.0;
        load_corner("tt_25c");
        reset_state();
    end

    // sample the logic just after each reference edge
    task automatic sample_controls();
        if (en_s && nsel != nsel_s) nsel_violations++;
        if (en && vsel != 2'b00) preset_violations++;
        if (!en) begin
            up = 1'b0;
            dn = 1'b0;
        end
        en_s = en; vsel_s = vsel; icp_s = icp; band_s = band; nsel_s = nsel;
        sel_s = sel; chop_s = chop; det_rst_s = det_rst;
        trim_s[0] = trim_i; trim_s[1] = trim_q; trim_s[2] = trim_ib; trim_s[3] = trim_qb;
        modulus = (nsel_s == 2'b00) ? 16 : ((nsel_s == 2'b01) ? 18 : 20);

        // count VCO/2 edges while the gate is open
        if (gate && !gate_seen) begin
            gate_phase = phase_total;
            count = 'x;
        end else if (!gate && gate_seen) begin
            count <= #(6000.0) 11'(($rtoi($floor(phase_total / 2.0)) - $rtoi($floor(gate_phase / 2.0))) % 2048);
        end
        gate_seen = gate;
    endtask

    // advance the oscillator and filter by dt picoseconds
    task automatic advance(input real dt);
        real f0, f1;
        f0 = vco_ghz(vctrl_now());
        f1 = vco_ghz(vctrl_after(dt));
        vc1 = vc1_after(dt);
        phase_total = phase_total + 0.5 * (f0 + f1) * dt * 1.0e-3;
        divider_phase = divider_phase + 0.5 * (f0 + f1) * dt * 1.0e-3;
        now_ps = now_ps + dt;
    endtask

    // find the next divider edge within dt, or return a negative number
    function automatic real crossing(input real dt);
        real f0, f1, need, slope, root;
        f0 = vco_ghz(vctrl_now()) * 1.0e-3;
        f1 = vco_ghz(vctrl_after(dt)) * 1.0e-3;
        need = modulus - divider_phase;
        if (need <= 0.0) return 0.0;
        if (0.5 * (f0 + f1) * dt < need) return -1.0;
        slope = (f1 - f0) / dt;
        if (slope > -1.0e-12 && slope < 1.0e-12) return need / f0;
        root = f0 * f0 + 2.0 * slope * need;
        if (root < 0.0) root = 0.0;
        return (-f0 + $sqrt(root)) / slope;
    endfunction

    // step from event to event: reference edges, divider edges and steps while vctrl moves
    initial begin
        real dt, hit;
        int  kind;
        #1;
        reset_state();
        forever begin
            dt = next_ref_ps - now_ps;
            kind = 0;
            if (varying() && dt > step_limit()) begin
                dt = step_limit();
                kind = 2;
            end
            hit = crossing(dt);
            if (hit >= 0.0) begin
                dt = hit;
                kind = 1;
            end
            if (dt < 0.0) dt = 0.0;
            #(dt);
            advance($realtime - now_ps);
            case (kind)
                0: begin
                    // compare at the reference edge, then read the logic's new outputs
                    if (en_s) begin
                        if (dn) dn = 1'b0;
                        else up = 1'b1;
                    end
                    step_detector();
                    dout <= #(100.0) decision;
                    next_ref_ps = next_ref_ps + REF_PERIOD;
                    #(0.001);
                    advance($realtime - now_ps);
                    sample_controls();
                end
                1: begin
                    divider_phase = divider_phase - modulus;
                    if (divider_phase < 0.0) divider_phase = 0.0;
                    fb_edges++;
                    if (last_fb_ps > 0.0) fb_period_ps = $realtime - last_fb_ps;
                    last_fb_ps = $realtime;
                    fb = 1'b1;
                    fb <= #(1000.0) 1'b0;
                    if (en_s) begin
                        if (up) up = 1'b0;
                        else dn = 1'b1;
                    end
                end
                default: ;
            endcase
        end
    end

    // report figures for the checks
    function automatic real vctrl_volts();
        return vc1;
    endfunction

    // give the frequency between pump pulses
    function automatic real average_ghz();
        return vco_ghz(vc1);
    endfunction

    function automatic real mid_ghz(input int b);
        real position, f;
        position = (0.5 * vdd - 0.2) / 0.1;
        f = table_ghz[4 * b + 1] + (position - 1.0) * (table_ghz[4 * b + 2] - table_ghz[4 * b + 1]);
        return f;
    endfunction

endmodule
