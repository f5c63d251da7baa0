// Measured skew plant of one mismatch seed

`timescale 1ps/1ps
module quadrature_plant (
    input  logic       clk,
    input  logic       det_rst,
    input  logic [7:0] trim_i,
    input  logic [7:0] trim_q,
    input  logic [7:0] trim_ib,
    input  logic [7:0] trim_qb,
    input  logic [1:0] sel,
    input  logic       chop,
    output logic       dout
);

    localparam int MIDDLE = 128;
    localparam int TOP = 255;
    localparam real END_MARK = 5432.0;
    // $dist_normal returns whole numbers, so draws are taken in millionths of a sigma
    localparam int UNIT = 1000000;

    // seed data, loaded by load
    real vdd;
    real period_ps;
    real threshold;
    real untrimmed_ps [0:3];
    real delay_ps [0:TOP];
    int  spacing_a [0:7];
    int  spacing_b [0:7];
    real origin_a [0:7];
    real origin_b [0:7];
    real update_a [0:5];
    real update_b [0:5];
    int  noise_seed;
    real sigma_a, sigma_b;
    real kept_a, kept_b;
    real sigma_comparator;
    logic loaded = 1'b0;

    // averager states, C1 and C2 of A and B, and the noise on each C2
    real a1, a2, b1, b2;
    real noise_a = 0.0, noise_b = 0.0;

    // read the numbers in the order the bench writes them
    function automatic real next_number(input int handle, input string what);
        real value;
        if ($fscanf(handle, "%f", value) != 1) $fatal(1, "plant file: no number for %s", what);
        return value;
    endfunction

    task automatic load(input string path);
        int handle;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "plant file %s can't be opened", path);
        vdd = next_number(handle, "vdd");
        period_ps = next_number(handle, "period");
        threshold = next_number(handle, "threshold");
        for (int k = 0; k < 4; k++) untrimmed_ps[k] = next_number(handle, "untrimmed spacing");
        for (int code = 0; code <= TOP; code++) delay_ps[code] = next_number(handle, "delay");
        for (int state = 0; state < 8; state++) begin
            spacing_a[state] = $rtoi(next_number(handle, "spacing of A"));
            spacing_b[state] = $rtoi(next_number(handle, "spacing of B"));
            origin_a[state] = next_number(handle, "origin of A");
            origin_b[state] = next_number(handle, "origin of B");
        end
        for (int k = 0; k < 6; k++) update_a[k] = next_number(handle, "update of A");
        for (int k = 0; k < 6; k++) update_b[k] = next_number(handle, "update of B");
        noise_seed = $rtoi(next_number(handle, "noise seed"));
        sigma_a = next_number(handle, "noise of A");
        kept_a = next_number(handle, "noise kept by A");
        sigma_b = next_number(handle, "noise of B");
        kept_b = next_number(handle, "noise kept by B");
        sigma_comparator = next_number(handle, "noise of the comparator");
        if (next_number(handle, "end mark") != END_MARK) $fatal(1, "plant file %s: wrong end mark", path);
        $fclose(handle);
        noise_a = sigma_a * normal();
        noise_b = sigma_b * normal();
        loaded = 1'b1;
    endtask

    // one draw of a unit normal from the seed's own stream
    function automatic real normal();
        return $itor($dist_normal(noise_seed, 0, UNIT)) / UNIT;
    endfunction

    // spacing k at the given codes: each edge moves by its buffer's delay change
    function automatic real spacing(input int k, input logic [3:0][7:0] codes);
        return untrimmed_ps[k] + (delay_ps[codes[(k + 1) % 4]] - delay_ps[MIDDLE])
               - (delay_ps[codes[k]] - delay_ps[MIDDLE]);
    endfunction

    // settled averager voltages of one state
    function automatic real drive_a(input int selected, input int chopped, input logic [3:0][7:0] codes);
        int state;
        state = 2 * selected + chopped;
        return origin_a[state] - vdd / period_ps * spacing(spacing_a[state], codes);
    endfunction

    function automatic real drive_b(input int selected, input int chopped, input logic [3:0][7:0] codes);
        int state;
        state = 2 * selected + chopped;
        return origin_b[state] - vdd / period_ps * spacing(spacing_b[state], codes);
    endfunction

    // decision of the settled averagers without noise; 1 when A reads longer
    function automatic logic decide(input int selected, input int chopped, input logic [3:0][7:0] codes);
        return (drive_a(selected, chopped, codes) - drive_b(selected, chopped, codes)) < threshold;
    endfunction

    // start both averagers settled in one state
    task automatic settle(input int selected, input int chopped, input logic [3:0][7:0] codes);
        a1 = drive_a(selected, chopped, codes);
        a2 = a1;
        b1 = drive_b(selected, chopped, codes);
        b2 = b1;
        dout = (a2 - b2) < threshold;
    endtask

    logic [3:0][7:0] codes;
    always @(*) begin
        codes[0] = trim_i;
        codes[1] = trim_q;
        codes[2] = trim_ib;
        codes[3] = trim_qb;
    end

    initial dout = 1'b0;

    // Step the averagers over the cycle that ends at this edge, with the
    // controls that held through it, and let the comparator decide on the
    // new state. In reset the drivers float and the comparator clock is off,
    // so both hold. The charge that C1 and C2 still share through R2 then is
    // left out.
    //
    // The kT/C noise of each C2 is a first-order process with the averager's
    // slow pole, kept_a of it surviving a cycle. The comparator adds its own
    // noise, new at every decision.
    always @(posedge clk) begin
        real drive, next;
        if (loaded && !det_rst) begin
            drive = drive_a(int'(sel), int'(chop), codes);
            next = update_a[0] * a1 + update_a[1] * a2 + update_a[4] * drive;
            a2 = update_a[2] * a1 + update_a[3] * a2 + update_a[5] * drive;
            a1 = next;
            drive = drive_b(int'(sel), int'(chop), codes);
            next = update_b[0] * b1 + update_b[1] * b2 + update_b[4] * drive;
            b2 = update_b[2] * b1 + update_b[3] * b2 + update_b[5] * drive;
            b1 = next;
            noise_a = kept_a * noise_a + sigma_a * $sqrt(1.0 - kept_a * kept_a) * normal();
            noise_b = kept_b * noise_b + sigma_b * $sqrt(1.0 - kept_b * kept_b) * normal();
            dout <= (a2 + noise_a - b2 - noise_b + sigma_comparator * normal()) < threshold;
        end
    end

endmodule
