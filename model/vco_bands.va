// Behavioural ring VCO with a band input

`include "disciplines.vams"
`include "constants.vams"

module vco_bands(vctrl, b3, b2, b1, b0, outp, outn);
    input vctrl, b3, b2, b1, b0;
    output outp, outn;
    electrical vctrl, b3, b2, b1, b0, outp, outn;

    // Each band tunes as f + k*(vctrl - vm) + q*(vctrl - vm)^2 inside
    // vlow to vhigh and along its end slope outside.
    parameter real vm = 0.35;
    parameter real vlow = 0.2;
    parameter real vhigh = 0.5;
    parameter real f_0 = 5e9;
    parameter real k_0 = 2e9;
    parameter real q_0 = 0.0;
    parameter real f_1 = 5e9;
    parameter real k_1 = 2e9;
    parameter real q_1 = 0.0;
    parameter real f_2 = 5e9;
    parameter real k_2 = 2e9;
    parameter real q_2 = 0.0;
    parameter real f_3 = 5e9;
    parameter real k_3 = 2e9;
    parameter real q_3 = 0.0;
    parameter real f_4 = 5e9;
    parameter real k_4 = 2e9;
    parameter real q_4 = 0.0;
    parameter real f_5 = 5e9;
    parameter real k_5 = 2e9;
    parameter real q_5 = 0.0;
    parameter real f_6 = 5e9;
    parameter real k_6 = 2e9;
    parameter real q_6 = 0.0;
    parameter real f_7 = 5e9;
    parameter real k_7 = 2e9;
    parameter real q_7 = 0.0;
    parameter real f_8 = 5e9;
    parameter real k_8 = 2e9;
    parameter real q_8 = 0.0;
    parameter real f_9 = 5e9;
    parameter real k_9 = 2e9;
    parameter real q_9 = 0.0;
    parameter real f_10 = 5e9;
    parameter real k_10 = 2e9;
    parameter real q_10 = 0.0;
    parameter real f_11 = 5e9;
    parameter real k_11 = 2e9;
    parameter real q_11 = 0.0;
    parameter real f_12 = 5e9;
    parameter real k_12 = 2e9;
    parameter real q_12 = 0.0;
    parameter real f_13 = 5e9;
    parameter real k_13 = 2e9;
    parameter real q_13 = 0.0;
    parameter real f_14 = 5e9;
    parameter real k_14 = 2e9;
    parameter real q_14 = 0.0;
    parameter real f_15 = 5e9;
    parameter real k_15 = 2e9;
    parameter real q_15 = 0.0;
    parameter real fmin = 1e9 from (0:inf);
    parameter real vdd = 0.7;
    parameter real sharpness = 20.0 from (0:inf);
    parameter real phase0 = 0.75 from [0:1);
    parameter real tland = 10e-15 from (0:inf);

    integer band;
    real fa, ka, qa, dv, dvc, frequency, phase, next_edge, wave;

    analog begin
        // decode the band bits, 0/1 levels from the bridges
        band = 0;
        if (V(b3) > 0.5) band = band + 8;
        if (V(b2) > 0.5) band = band + 4;
        if (V(b1) > 0.5) band = band + 2;
        if (V(b0) > 0.5) band = band + 1;
        fa = 5e9; ka = 2e9; qa = 0.0;
        case (band)
            0: begin fa = f_0; ka = k_0; qa = q_0; end
            1: begin fa = f_1; ka = k_1; qa = q_1; end
            2: begin fa = f_2; ka = k_2; qa = q_2; end
            3: begin fa = f_3; ka = k_3; qa = q_3; end
            4: begin fa = f_4; ka = k_4; qa = q_4; end
            5: begin fa = f_5; ka = k_5; qa = q_5; end
            6: begin fa = f_6; ka = k_6; qa = q_6; end
            7: begin fa = f_7; ka = k_7; qa = q_7; end
            8: begin fa = f_8; ka = k_8; qa = q_8; end
            9: begin fa = f_9; ka = k_9; qa = q_9; end
            10: begin fa = f_10; ka = k_10; qa = q_10; end
            11: begin fa = f_11; ka = k_11; qa = q_11; end
            12: begin fa = f_12; ka = k_12; qa = q_12; end
            13: begin fa = f_13; ka = k_13; qa = q_13; end
            14: begin fa = f_14; ka = k_14; qa = q_14; end
            15: begin fa = f_15; ka = k_15; qa = q_15; end
        endcase

        // tuning curve, continued linearly past its ends
        dv = V(vctrl) - vm;
        dvc = dv;
        if (dvc < vlow - vm) dvc = vlow - vm;
        if (dvc > vhigh - vm) dvc = vhigh - vm;
        frequency = fa + ka*dv + qa*(dvc*dvc + 2.0*dvc*(dv - dvc));
        if (frequency < fmin) frequency = fmin;

        // Integrate in cycles, and add the start phase outside idt, as in vco.va.
        phase = phase0 + idt(frequency, 0.0);

        // land a time point just past every output edge
        next_edge = (floor(2.0*phase) + 1.0)/2.0;
        $bound_step((next_edge - phase)/frequency + tland);

        // shape the complementary outputs
        wave = tanh(sharpness*sin(2.0*`M_PI*phase));
        V(outp) <+ 0.5*vdd*(1.0 + wave);
        V(outn) <+ 0.5*vdd*(1.0 - wave);
    end
endmodule
