`include "disciplines.vams"
`include "constants.vams"

module codina_side(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss, d, g;

    (*type="instance"*) parameter integer code = 8 from [0:15];   // trim code, trim3 the MSB
    (*type="instance"*) parameter integer mode = 0 from [0:3];    // gain mode, 3 acts as 2 until bypass exists
    parameter real vin_dc = 0.45;         // pin voltage at rest, V
    parameter real vout_dc = 0.9;         // output voltage at rest, V
    parameter real vlim = 0.05 from (0:inf);  // pin swing where the curvature terms fade, V
    // pin
    parameter real gx = 0.5m;             // pin conductance besides the CG device, S
    parameter real cin = 2.8p;            // pin capacitance, F
    // CG path
    parameter real g1 = 20m;              // CG drain current over pin voltage, drain held, S
    parameter real gds = 1m;              // CG output conductance, S
    parameter real a2cg = 0;              // second order, A/V^2
    parameter real a3cg = 0;              // third order, A/V^3
    parameter real gd = 6.2m;             // diode-node conductance, S
    parameter real cd = 0.63p;            // diode-node capacitance, F
    parameter real cfb = 60f;             // output units' gate-drain capacitance, F
    parameter real n_fixed = 2.3;         // mirror ratio of the 30 fixed units
    parameter real n_bit0 = 0.077;        // ratio that trim bit 0 adds
    parameter real n_bit1 = 0.154;
    parameter real n_bit2 = 0.308;
    parameter real n_bit3 = 0.615;
    // CS path
    parameter real kgm2 = 54m;            // CS drain current over pin voltage, S
    parameter real fcs = 6G from (0:inf); // pole of the CS path, Hz
    parameter real a2cs = 0;              // second order, A/V^2
    parameter real a3cs = 0;              // third order, A/V^3
    // output
    parameter real go_fixed = 1.5m;       // output conductance with no mirror units, S
    parameter real go_unit = 0.3m;        // output conductance a unit of N, S
    parameter real co_fixed = 0.7p;       // output capacitance with no mirror units, F
    parameter real co_unit = 20f;         // output capacitance a unit of N, F
    // noise currents
    parameter real sink_w = 0 from [0:inf);
    parameter real sink_f = 0 from [0:inf);
    parameter real cg_w = 0 from [0:inf);
    parameter real cg_f = 0 from [0:inf);
    parameter real diode_w = 0 from [0:inf);
    parameter real diode_f = 0 from [0:inf);
    parameter real fixed_units_w = 0 from [0:inf);
    parameter real fixed_units_f = 0 from [0:inf);
    parameter real trim_units_w = 0 from [0:inf);   // a unit of N - n_fixed
    parameter real trim_units_f = 0 from [0:inf);
    parameter real cs_w = 0 from [0:inf);
    parameter real cs_f = 0 from [0:inf);
    parameter real cm_w = 0 from [0:inf);
    parameter real cm_f = 0 from [0:inf);

    real v, n, fade, share, fixed_units;
    integer shift, shifted;

    // i_out = -(N(mode, code) * g1 * gd / (gd + gds + s*cd) + share(mode) * kgm2 / (1 + s/(2*pi*fcs))) * v,
    // into Yout
    analog begin
        v = V(in, vss) - vin_dc;

        // Modes 1 and 2 keep 15 and 8 of the 30 fixed units, and the trim groups take the code
        // shifted right by one bit a step, while the CS cascode sends a half and a quarter of M2's
        // current to the output.
        shift = (mode == 0) ? 0 : ((mode == 1) ? 1 : 2);
        shifted = code / (1 << shift);
        fixed_units = (mode == 0) ? 30 : ((mode == 1) ? 15 : 8);
        share = 1.0 / (1 << shift);
        n = n_fixed * fixed_units / 30 + n_bit0 * (shifted % 2) + n_bit1 * ((shifted / 2) % 2)
            + n_bit2 * ((shifted / 4) % 2) + n_bit3 * ((shifted / 8) % 2);

        // The curvature terms fade beyond vlim, so the pin current rises with v everywhere and the
        // operating point has one solution. Below vlim/3 they hold within 1.3%.
        fade = 1 / (1 + pow(v / vlim, 4));

        // pin: the sinks and the CS coupling besides the CG device
        I(in, vss) <+ gx * v + cin * ddt(V(in, vss));
        I(in, vss) <+ white_noise(sink_w, "sink") + flicker_noise(sink_f, 1, "sink");

        // CG path into the diode node
        // its noise flows in the same branch, so the CS path cancels it at the output
        I(in, d) <+ g1 * v - gds * V(d, vss) + (a2cg * v * v + a3cg * v * v * v) * fade;
        I(in, d) <+ white_noise(cg_w, "cg") + flicker_noise(cg_f, 1, "cg");
        I(d, vss) <+ gd * V(d, vss) + cd * ddt(V(d, vss));
        I(d, vss) <+ white_noise(diode_w, "diode") + flicker_noise(diode_f, 1, "diode");
        I(d, out) <+ cfb * ddt(V(d, out));

        // CS path: g carries v through the pole, on a 1 S scale
        I(g, vss) <+ V(g, vss) - v + ddt(V(g, vss)) / (2 * `M_PI * fcs);

        // output: the mirror's copy, the CS path and the output admittance
        I(out, vss) <+ n * gd * V(d, vss);
        I(out, vss) <+ share * (kgm2 * V(g, vss) + (a2cs * V(g, vss) * V(g, vss) + a3cs * V(g, vss) * V(g, vss) * V(g, vss)) * fade);
        I(out, vss) <+ (go_fixed + go_unit * n) * (V(out, vss) - vout_dc)
                       + (co_fixed + co_unit * n) * ddt(V(out, vss));
        I(out, vss) <+ white_noise(fixed_units_w * fixed_units / 30 + trim_units_w * (n - n_fixed * fixed_units / 30), "units")
                       + flicker_noise(fixed_units_f * fixed_units / 30 + trim_units_f * (n - n_fixed * fixed_units / 30), 1, "units");
        // the steered share of the CS noise goes to the dump, which holds it as partition noise
        I(out, vss) <+ white_noise(share * cs_w, "cs") + flicker_noise(share * cs_f, 1, "cs");
        I(out, vss) <+ white_noise(cm_w, "cm") + flicker_noise(cm_f, 1, "cm");
    end
endmodule
