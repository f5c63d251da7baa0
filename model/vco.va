// Behavioural ring VCO

`include "disciplines.vams"
`include "constants.vams"

module vco(vctrl, outp, outn);
    input vctrl;
    output outp, outn;
    electrical vctrl, outp, outn;

    parameter real f0 = 5e9;
    parameter real kvco = 2e9;
    parameter real v0 = 0.35;
    parameter real vdd = 0.7;
    parameter real sharpness = 20.0 from (0:inf);
    parameter real phase0 = 0.75 from [0:1);
    parameter real tland = 10e-15 from (0:inf);

    real frequency, phase, next_edge, wave;

    analog begin
        // Integrate in cycles rather than radians, so the phase node grows as
        // slowly as possible and sin() keeps its precision over long runs.
        // OpenVAF applies an idt initial condition at the operating point only,
        // so the start phase is added outside the integral.
        frequency = f0 + kvco*(V(vctrl) - v0);
        phase = phase0 + idt(frequency, 0.0);

        // Land a time point just past every output edge, since a bridge
        // reads the edge at the first time point after it.
        if (frequency > 0.0) begin
            next_edge = (floor(2.0*phase) + 1.0)/2.0;
            $bound_step((next_edge - phase)/frequency + tland);
        end

        // shape the complementary outputs
        wave = tanh(sharpness*sin(2.0*`M_PI*phase));
        V(outp) <+ 0.5*vdd*(1.0 + wave);
        V(outn) <+ 0.5*vdd*(1.0 - wave);
    end
endmodule
