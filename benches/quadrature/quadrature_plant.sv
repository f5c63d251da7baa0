// Measured skew plant of one mismatch seed

`timescale 1ps/1ps
module quadrature_plant (
    input  logic [6:0] trim_i,
    input  logic [6:0] trim_q,
    input  logic [6:0] trim_ib,
    input  logic [6:0] trim_qb,
    input  logic [1:0] sel,
    input  logic       chop,
    output logic       dout
);

    localparam int MIDDLE = 64;

    // seed data, loaded by load
    real vdd;
    real threshold;
    real untrimmed_ps [0:3];
    real delay_ps [0:127];
    int  spacing_a [0:7];
    int  spacing_b [0:7];
    real origin_a [0:7];
    real origin_b [0:7];
    logic loaded = 1'b0;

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
        threshold = next_number(handle, "threshold");
        for (int k = 0; k < 4; k++) untrimmed_ps[k] = next_number(handle, "untrimmed spacing");
        for (int code = 0; code < 128; code++) delay_ps[code] = next_number(handle, "delay");
        for (int state = 0; state < 8; state++) begin
            spacing_a[state] = $rtoi(next_number(handle, "spacing of A"));
            spacing_b[state] = $rtoi(next_number(handle, "spacing of B"));
            origin_a[state] = next_number(handle, "origin of A");
            origin_b[state] = next_number(handle, "origin of B");
        end
        if (next_number(handle, "end mark") != 4321.0) $fatal(1, "plant file %s: wrong end mark", path);
        $fclose(handle);
        loaded = 1'b1;
    endtask

    // spacing k at the given codes: each edge moves by its buffer's delay change
    function automatic real spacing(input int k, input logic [3:0][6:0] codes);
        return untrimmed_ps[k] + (delay_ps[codes[(k + 1) % 4]] - delay_ps[MIDDLE])
               - (delay_ps[codes[k]] - delay_ps[MIDDLE]);
    endfunction

    // averager voltages against the comparator threshold; 1 when A reads longer
    function automatic logic decide(input int selected, input int chopped, input logic [3:0][6:0] codes);
        int state;
        real a, b;
        state = 2 * selected + chopped;
        a = origin_a[state] - vdd / 400.0 * spacing(spacing_a[state], codes);
        b = origin_b[state] - vdd / 400.0 * spacing(spacing_b[state], codes);
        return (a - b) < threshold;
    endfunction

    logic [3:0][6:0] codes;
    always @(*) begin
        codes[0] = trim_i;
        codes[1] = trim_q;
        codes[2] = trim_ib;
        codes[3] = trim_qb;
        dout = loaded ? decide(int'(sel), int'(chop), codes) : 1'b0;
    end

endmodule
