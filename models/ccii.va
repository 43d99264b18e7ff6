`include "constants.vams"
`include "disciplines.vams"

module ccii_model(vdd, vss, y, x, z);
    inout vdd, vss, y, x, z;
    electrical vdd, vss, y, x, z;
    electrical mid, voltage_noise, current_noise, follower, current, mirror, compensation;

    parameter real alpha0 = 1 from [0:inf);
    parameter real alpha_pole_hz = 1e9 from (0:inf);
    parameter real rx = 10 from [0:inf);
    parameter real lx = 4e-6 from [0:inf);
    parameter real ai0 = 1 from [0:inf);
    parameter real ai_pole_hz = 1e9 from (0:inf);
    parameter real gzy = 0;
    parameter real czy = 0.8e-12;
    parameter real czy_pole_hz = 1e9 from (0:inf);
    parameter real gzo = 1e-7 from [0:inf);
    parameter real czo = 0.3e-12 from [0:inf);
    parameter real cy = 0.2e-12 from [0:inf);
    parameter real vn_white = 0 from [0:inf);
    parameter real vn_corner_hz = 0 from [0:inf);
    parameter real in_white = 0 from [0:inf);
    parameter real in_corner_hz = 0 from [0:inf);

    branch (mid, vss) reference;
    branch (z, mid) zport;
    branch (y, vss) gate;

    analog begin
        // mid-supply
        V(reference) <+ 0.5 * V(vdd, vss);

        // noise sources
        // each source drives its own one-ohm node, so the node voltage carries the density. openvaf
        // dropped reactive jacobian entries of this model while a noise source shared the z branch.
        I(voltage_noise, mid) <+ V(voltage_noise, mid);
        I(voltage_noise, mid) <+ white_noise(vn_white * vn_white, "vn_white");
        I(voltage_noise, mid) <+ flicker_noise(vn_white * vn_white * vn_corner_hz, 1, "vn_flicker");
        I(current_noise, mid) <+ V(current_noise, mid);
        I(current_noise, mid) <+ white_noise(in_white * in_white, "in_white");
        I(current_noise, mid) <+ flicker_noise(in_white * in_white * in_corner_hz, 1, "in_flicker");

        // voltage follower
        I(follower, mid) <+ V(follower, mid) - alpha0 * (V(y, mid) + V(voltage_noise, mid));
        I(follower, mid) <+ ddt(V(follower, mid)) / (2 * `M_PI * alpha_pole_hz);

        // x port, its current held on a node at one volt per ampere
        I(x, mid) <+ V(current, mid);
        I(current, mid) <+ V(x, follower) - rx * V(current, mid) - lx * ddt(V(current, mid));

        // current mirror, one volt per ampere
        I(mirror, mid) <+ V(mirror, mid) - ai0 * V(current, mid);
        I(mirror, mid) <+ ddt(V(mirror, mid)) / (2 * `M_PI * ai_pole_hz);

        // cc's current, which reaches z only as far as the follower loop supplies it,
        // one volt per ampere
        I(compensation, mid) <+ V(compensation, mid) - czy * ddt(V(y, mid));
        I(compensation, mid) <+ ddt(V(compensation, mid)) / (2 * `M_PI * czy_pole_hz);

        // z output
        I(zport) <+ V(mirror, mid);
        I(zport) <+ gzy * V(y, mid) + V(compensation, mid);
        I(zport) <+ gzo * V(zport) + czo * ddt(V(zport));
        I(zport) <+ V(current_noise, mid);

        // y gate
        I(gate) <+ cy * ddt(V(gate));
    end
endmodule
