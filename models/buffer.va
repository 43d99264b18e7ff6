`include "constants.vams"
`include "disciplines.vams"

module buffer_model(vdd, vss, inp, fb, out);
    inout vdd, vss, inp, fb, out;
    electrical vdd, vss, inp, fb, out;
    electrical mid, noise, first, second;

    parameter real gain0 = 3e3 from (0:inf);
    parameter real ugf_hz = 200e6 from (0:inf);
    parameter real p2_hz = 500e6 from (0:inf);
    parameter real rout = 2e3 from (0:inf);
    parameter real vn_white = 0 from [0:inf);
    parameter real vn_corner_hz = 0 from [0:inf);

    branch (mid, vss) reference;

    analog begin
        // mid-supply
        V(reference) <+ 0.5 * V(vdd, vss);

        // input noise
        // the noise currents flow in a one-ohm node, so its voltage carries the density in V/sqrt(Hz)
        I(noise, mid) <+ V(noise, mid);
        I(noise, mid) <+ white_noise(vn_white * vn_white, "vn_white");
        I(noise, mid) <+ flicker_noise(vn_white * vn_white * vn_corner_hz, 1, "vn_flicker");

        // first pole at ugf_hz / gain0
        I(first, mid) <+ V(first, mid) - gain0 * (V(inp, fb) + V(noise, mid));
        I(first, mid) <+ gain0 / (2 * `M_PI * ugf_hz) * ddt(V(first, mid));

        // second pole
        I(second, mid) <+ V(second, mid) - V(first, mid);
        I(second, mid) <+ ddt(V(second, mid)) / (2 * `M_PI * p2_hz);

        // output
        I(out, mid) <+ (V(out, mid) - V(second, mid)) / rout;
    end
endmodule
