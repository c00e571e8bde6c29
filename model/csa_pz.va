// Charge amplifier and pole-zero network

`include "disciplines.vams"

module nephos_csa_pz(in, csa, pz, ref);
    inout in, csa, pz, ref;
    electrical in, csa, pz, ref;
    electrical fast, pair, rate, x, drive;
    electrical line1, line2, line3, line4, line5, line6, line7;

    // amplifier: transconductance into x, behind a fast pole and a pole pair
    parameter real gm = 4e-3 from (0:inf);
    parameter real ro = 2e6 from (0:inf);
    parameter real co = 0.5e-12 from [0:inf);
    parameter real tp = 4e-9 from [0:inf);
    parameter real a1 = 0.5e-9 from [0:inf);
    parameter real a2 = 0 from [0:inf);
    parameter real cin = 2.7e-12 from [0:inf);

    // feedback capacitor and the Rf line with its capacitance to the substrate
    parameter real cf = 0.25e-12 from (0:inf);
    parameter real rf = 8e6 from (0:inf);
    parameter real cline = 0.3e-12 from [0:inf);

    // source follower
    parameter real af = 0.96 from (0:inf);
    parameter real rout = 2e3 from (0:inf);
    parameter real ccsa = 0.1e-12 from [0:inf);

    // pole-zero network and the stray capacitance at pz
    parameter real rpz = 128e3 from (0:inf);
    parameter real cpz = 11.5e-12 from (0:inf);
    parameter real cpar = 0.15e-12 from [0:inf);

    // bend of the follower in powers of x, then the drive limits, all about ref
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real xlow = -0.75 from (-inf:0);
    parameter real xhigh = 1.0 from (0:inf);
    parameter real vlow = -0.7 from (-inf:0);
    parameter real vhigh = 0.55 from (0:inf);
    parameter real knee = 0.02 from (0:inf);

    real swing, level;

    // hard clip between low and high, rounded along a parabola over twice the knee
    analog function real clip;
        input value, low, high, knee;
        real value, low, high, knee;
        begin
            if (value >= high + knee)
                clip = high;
            else if (value > high - knee)
                clip = value - (value - high + knee) * (value - high + knee) / (4 * knee);
            else if (value <= low - knee)
                clip = low;
            else if (value < low + knee)
                clip = value + (low + knee - value) * (low + knee - value) / (4 * knee);
            else
                clip = value;
        end
    endfunction

    analog begin
        // input capacitance and feedback capacitor
        I(in, ref) <+ ddt(cin * V(in, ref));
        I(x, in) <+ ddt(cf * V(x, in));

        // Rf as eight sections, half a section's capacitance at each end
        I(x, line1) <+ 8 * V(x, line1) / rf;
        I(line1, line2) <+ 8 * V(line1, line2) / rf;
        I(line2, line3) <+ 8 * V(line2, line3) / rf;
        I(line3, line4) <+ 8 * V(line3, line4) / rf;
        I(line4, line5) <+ 8 * V(line4, line5) / rf;
        I(line5, line6) <+ 8 * V(line5, line6) / rf;
        I(line6, line7) <+ 8 * V(line6, line7) / rf;
        I(line7, in) <+ 8 * V(line7, in) / rf;
        I(x, ref) <+ ddt(cline / 16 * V(x, ref));
        I(line1, ref) <+ ddt(cline / 8 * V(line1, ref));
        I(line2, ref) <+ ddt(cline / 8 * V(line2, ref));
        I(line3, ref) <+ ddt(cline / 8 * V(line3, ref));
        I(line4, ref) <+ ddt(cline / 8 * V(line4, ref));
        I(line5, ref) <+ ddt(cline / 8 * V(line5, ref));
        I(line6, ref) <+ ddt(cline / 8 * V(line6, ref));
        I(line7, ref) <+ ddt(cline / 8 * V(line7, ref));
        I(in, ref) <+ ddt(cline / 16 * V(in, ref));

        // amplifier, inverting from in to x
        I(fast, ref) <+ V(fast, ref) - V(in, ref) + ddt(tp * V(fast, ref));
        // The pair's rate node is scaled by sqrt(a2) to keep it near the signal's size.
        I(rate, ref) <+ V(rate, ref) - ddt(sqrt(a2) * V(pair, ref));
        I(pair, ref) <+ V(pair, ref) - V(fast, ref) + ddt(a1 * V(pair, ref) + sqrt(a2) * V(rate, ref));
        I(x, ref) <+ gm * V(pair, ref) + V(x, ref) / ro + ddt(co * V(x, ref));

        // The bend is evaluated only over the swing of x, where it stays monotonic.
        swing = min(max(V(x, ref), xlow), xhigh);
        level = af * swing * (1 + swing * (k2 + swing * k3));
        V(drive, ref) <+ clip(level, vlow, vhigh, knee);

        // follower output
        I(drive, csa) <+ V(drive, csa) / rout;
        I(csa, ref) <+ ddt(ccsa * V(csa, ref));

        // pole-zero network
        I(csa, pz) <+ V(csa, pz) / rpz + ddt(cpz * V(csa, pz));
        I(pz, ref) <+ ddt(cpar * V(pz, ref));
    end
endmodule
