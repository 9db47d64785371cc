// Dawlet: behavioural model of the 2.44 GHz low-noise amplifier and its test-mode detector

// AMPLIFIER
// Unilateral two-port, exact at f0. S12 (-27 to -29 dB on the transistors) is left out, so S11 and S22
// are each port's own and S21 is exact into 50 ohm.
//   I(rfin)  = Yin  V(rfin),                      Yin  = gin  + j (w cin  - bin/w)
//   I(rfout) = Yout V(rfout) + isat tanh(x/isat), Yout = gout + j (w cout - bout/w)
//   x        = g21 V(rfin) + (b21/w0) dV(rfin)/dt, y21 = g21 + j b21
// A susceptance is a capacitance (c) or an inverse inductance (b = 1/L), whichever sign the fit finds.
// The inductive branch is written in volts, V = L dI/dt, with a leak of 1000 per second (1000 L ohm in
// series) so that its DC current is defined.
// Input P1dB of the tanh: where the fundamental of isat tanh(A sin wt / isat) falls 1 dB below A.

// DETECTOR
//   vdet - vdetref = k_tap v^2,  k_tap = kin (tap low, rfin) or kout (tap high, rfout), v peak
// 2 k v(t)^2 has k v^2 as its mean for a sine, and the filter (tau, meter included) takes the mean.
`include "constants.vams"
`include "disciplines.vams"

module dawlet(rfin, rfout, vdet, vdetref, tap);
    inout rfin, rfout;
    output vdet, vdetref;
    input tap;
    electrical rfin, rfout, vdet, vdetref, tap;
    electrical lin, lout, quad, det;

    parameter real f0   = 2.44e9;               // Hz, where the fit is made
    parameter real gin  = 0.02  from (0:inf);   // S, input conductance
    parameter real cin  = 0     from [0:inf);   // F, input capacitance
    parameter real bin  = 0     from [0:inf);   // 1/H, input inverse inductance
    parameter real gout = 0.02  from (0:inf);   // S, output conductance
    parameter real cout = 0     from [0:inf);   // F
    parameter real bout = 0     from [0:inf);   // 1/H
    parameter real g21  = 0;                    // S, y21 at f0, real part
    parameter real b21  = 0;                    // S, y21 at f0, imaginary part
    parameter real isat = 10e-3 from (0:inf);   // A, output current at full compression
    parameter real kin  = 1     from [0:inf);   // V/V^2, input tap's law
    parameter real kout = 1     from [0:inf);   // V/V^2, output tap's law
    parameter real tau  = 10e-9 from (0:inf);   // s, detector filter with the meter
    parameter real vref = 0.5;                  // V, vdetref (and vdet with no RF)
    parameter real vth  = 0.6;                  // V, tap's threshold (vdd/2)

    real w0, x, sel, sq;

    analog begin
        w0 = 2 * `M_PI * f0;

        // Input port: G, C and an inductive branch whose current is V(lin).
        I(rfin) <+ gin * V(rfin) + cin * ddt(V(rfin)) + V(lin);
        if (bin > 0)
            I(lin) <+ (ddt(V(lin)) + 1e3 * V(lin)) / bin - V(rfin);   // V(rfin) = L dI/dt (+ leak)
        else
            I(lin) <+ V(lin);                                         // no inductive branch

        // Transfer and compression, into the output port with its own G, C and inductive branch.
        I(quad) <+ V(quad) - (b21 / w0) * ddt(V(rfin));               // V(quad) = (b21/w0) dV(rfin)/dt
        x = g21 * V(rfin) + V(quad);
        I(rfout) <+ isat * tanh(x / isat) + gout * V(rfout) + cout * ddt(V(rfout)) + V(lout);
        if (bout > 0)
            I(lout) <+ (ddt(V(lout)) + 1e3 * V(lout)) / bout - V(rfout);
        else
            I(lout) <+ V(lout);

        // Detector: the chosen tap's squared swing, filtered with tau; the tap pin is a CMOS level.
        sel = 0.5 * (1 + tanh((V(tap) - vth) / 0.02));
        sq = 2 * ((1 - sel) * kin * V(rfin) * V(rfin) + sel * kout * V(rfout) * V(rfout));
        I(det) <+ V(det) - sq + tau * ddt(V(det));
        V(vdet) <+ vref + V(det);
        V(vdetref) <+ vref;
    end
endmodule
