// Real-pole integrator

`include "disciplines.vams"

module nephos_integrator(inp, out, ref);
    inout inp, out, ref;
    electrical inp, out, ref;
    electrical mid, sum, stage, zero;

    // input resistor and its spread capacitance
    parameter real rin = 45e3 from (0:inf);
    parameter real crin = 0 from [0:inf);

    // feedback network and summing node
    parameter real ri = 98.2e3 from (0:inf);
    parameter real ci = 3.71e-12 from (0:inf);
    parameter real cm = 0.5e-12 from [0:inf);

    // two-stage amplifier with Miller compensation
    parameter real gm1 = 0.15e-3 from (0:inf);
    parameter real r1 = 1.5e6 from (0:inf);
    parameter real c1 = 3e-12 from [0:inf);
    parameter real cc = 4e-12 from (0:inf);
    parameter real rz = 8e3 from (0:inf);
    parameter real gm2 = 0.3e-3 from (0:inf);
    parameter real ro = 350e3 from (0:inf);

    // output limit, about ref
    parameter real vpos = 0.85 from (0:inf);
    parameter real vneg = -0.45 from (-inf:0);
    parameter real knee = 0.01 from (0:inf);

    // current limits of the second stage
    parameter real isink = 15e-6 from (0:inf);
    parameter real isource = 100e-6 from (0:inf);

    // bend of the transfer inside the limits, in powers of the output
    parameter real poly2 = 0;
    parameter real poly3 = 0;
    parameter real poly4 = 0;
    parameter real poly5 = 0;
    parameter real poly6 = 0;

    // Both clamps are far stiffer than anything they meet, so a clipped output
    // sits within a few millivolts of its limit.
    localparam real gclamp = 1.0;

    real level, bend, sink, source;

    // excess of x beyond hi or lo, entered along a parabola of width w
    analog function real excess;
        input x, hi, lo, w;
        real x, hi, lo, w, over;
        begin
            over = 0;
            if (x > hi)
                over = x - hi;
            else if (x < lo)
                over = x - lo;
            if (abs(over) < w)
                excess = over * abs(over) / (2 * w);
            else if (over > 0)
                excess = over - w / 2;
            else
                excess = over + w / 2;
        end
    endfunction

    analog begin
        // input resistor as a tee
        I(inp, mid) <+ 2 * V(inp, mid) / rin;
        I(mid, sum) <+ 2 * V(mid, sum) / rin;
        I(inp, ref) <+ ddt(crin / 6 * V(inp, ref));
        I(mid, ref) <+ ddt(2 * crin / 3 * V(mid, ref));

        // The bend sits in series with ri, where the loop cannot correct it, so the
        // stage carries it as the DC sweep does. It is held flat over the knees.
        level = min(max(V(out, ref), vneg + knee), vpos - knee);
        bend = level * level * (poly2 + level * (poly3 + level * (poly4 + level * (poly5 + level * poly6))));
        I(sum, out) <+ (V(sum, out) + bend) / ri + ddt(ci * V(sum, out));
        I(sum, ref) <+ ddt(cm * V(sum, ref));

        // first stage
        I(stage, ref) <+ -gm1 * V(sum, ref) + V(stage, ref) / r1 + ddt(c1 * V(stage, ref));

        // Miller capacitor and its zero resistor
        I(stage, zero) <+ ddt(cc * V(stage, zero));
        I(zero, out) <+ V(zero, out) / rz;

        // second stage
        I(out, ref) <+ gm2 * V(stage, ref) + V(out, ref) / ro;

        // Clamping the first stage limits the second stage's current. It also keeps
        // the first stage from winding up while the output is clipped.
        sink = isink / gm2;
        source = isource / gm2;
        I(stage, ref) <+ gclamp * excess(V(stage, ref), sink, -source, sink / 10);

        // output limit
        I(out, ref) <+ gclamp * excess(V(out, ref), vpos, vneg, knee);
    end
endmodule
