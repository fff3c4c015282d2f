// gemshunt behavioural two-port

`include "constants.vams"
`include "disciplines.vams"

module gemshunt_lna(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical tank, tank_l, in_l, out_l;

    // Input port: Y11 = g_in + j*w*c_in + 1/(j*w*l_in)
    parameter real g_in = 20m from [0:inf);     // S
    parameter real c_in = 0 from [0:inf);       // F
    parameter real l_in = 1 from (0:inf);       // H, 1 H is an open at 60 GHz

    // Output port: Y22 = g_out + j*w*c_out + 1/(j*w*l_out)
    parameter real g_out = 20m from [0:inf);    // S
    parameter real c_out = 0 from [0:inf);      // F
    parameter real l_out = 1 from (0:inf);      // H

    // Gain: |Y21| = gm / sqrt(1 + q^2 (f/f0 - f0/f)^2)
    parameter real gm = 0.1 from (0:inf);       // S, transadmittance at f0
    parameter real f0 = 60G from (0:inf);       // Hz, centre of the gain
    parameter real q = 2 from (0:inf);          // quality factor of the gain shape

    // Compression, Rapp's limit: i_out = gm * v_tank / (1 + |gm * v_tank / i_sat|^(2 p))^(1 / (2 p))
    parameter real i_sat = 10m from (0:inf);    // A, output current limit
    parameter real p = 1.5 from [0.5:20];       // sharpness of the knee

    // Noise: F = 1 + i_n^2 * 50 ohm / (4 k T0), from a noise current across the input
    parameter real in_psd = 0 from [0:inf);     // A^2/Hz

    real w0, drive;

    analog begin
        w0 = 2 * `M_PI * f0;

        // Input admittance, the inductor as a gyrator-capacitor pair (V(in_l) in volts is its current in amperes)
        I(rfin, vss) <+ g_in * V(rfin, vss) + c_in * ddt(V(rfin, vss)) + V(in_l, vss);
        I(in_l, vss) <+ l_in * ddt(V(in_l, vss)) - V(rfin, vss);

        // Input noise current
        I(rfin, vss) <+ white_noise(in_psd, "input");

        // Gain shape: a parallel RLC of 1 ohm at f0 with quality factor q, driven by V(rfin)
        I(tank, vss) <+ V(tank, vss) - V(rfin, vss) + q / w0 * ddt(V(tank, vss)) + V(tank_l, vss);
        I(tank_l, vss) <+ 1 / (q * w0) * ddt(V(tank_l, vss)) - V(tank, vss);

        // Output current with its limit
        drive = gm * V(tank, vss);
        I(rfout, vss) <+ drive / pow(1 + pow(abs(drive / i_sat), 2 * p), 1 / (2 * p));

        // Output admittance
        I(rfout, vss) <+ g_out * V(rfout, vss) + c_out * ddt(V(rfout, vss)) + V(out_l, vss);
        I(out_l, vss) <+ l_out * ddt(V(out_l, vss)) - V(rfout, vss);
    end
endmodule
