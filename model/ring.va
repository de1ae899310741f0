// Behavioural ring oscillator for the loop model
`include "disciplines.vams"
`include "constants.vams"

module ring(vctrl, scale, out, outb, vdd, vss);
    inout vctrl, scale, out, outb, vdd, vss;
    electrical vctrl, scale, out, outb, vdd, vss;
    electrical phase;

    parameter real f0 = 800e6 from (0:inf);
    parameter real kvco = 150e6;
    parameter real kvco2 = 0;
    parameter real vmid = 0.9;
    parameter real phase0 = 0.75;
    parameter real fmin = 1e6 from (0:inf);
    parameter real cin = 1e-15 from [0:inf);
    parameter real sharpness = 6 from (0:inf);
    parameter real rout = 100 from (0:inf);

    real cphase;
    real freq;
    real shape;

    analog begin
        // Phase is held in cycles on the internal node, one volt a cycle.
        // cphase scales the integrator's currents to about a milliamp.
        cphase = 1e-12;

        // control input
        I(vctrl, vss) <+ cin * ddt(V(vctrl, vss));

        // phase integrator
        // scale carries the band, trim and drift as a factor on the tuning curve, one volt for none
        freq = max(V(scale, vss) * (f0 + kvco * (V(vctrl, vss) - vmid) + kvco2 * pow(V(vctrl, vss) - vmid, 2)), fmin);
        I(phase) <+ cphase * ddt(V(phase)) - cphase * freq;

        // The integrator has no DC solution, so the operating point
        // ($abstime = 0) pins the phase to phase0 through 1 kS instead.
        if ($abstime <= 0)
            I(phase) <+ cphase * 1e15 * (V(phase) - phase0);

        // Land a time point 0.1 ps after every output crossing, so that an
        // adc_bridge on out or outb fires within 0.1 ps of the true edge
        // rather than up to one time step late. The outputs carry no
        // capacitance because even 0.2 ps of RC lag would hide the crossing
        // from that time point.
        $bound_step(((floor(2 * V(phase)) + 1) / 2 - V(phase)) / freq + 0.1e-12);

        // outputs
        shape = tanh(sharpness * sin(`M_TWO_PI * V(phase)));
        I(out, vss) <+ (V(out, vss) - 0.5 * V(vdd, vss) * (1 + shape)) / rout;
        I(outb, vss) <+ (V(outb, vss) - 0.5 * V(vdd, vss) * (1 - shape)) / rout;
    end
endmodule
