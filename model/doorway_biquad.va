// doorway-biquad model

`include "constants.vams"
`include "disciplines.vams"

// Every voltage is taken against vcm. A transconductor's excess phase is a first-order
// pole of time constant tau on its input difference; a negative tau is a lead and is
// placed as a zero instead, so that the model stays stable.
module doorway_biquad(vin, vout, vcm, n3);
    inout vin, vout, vcm, n3;
    electrical vin, vout, vcm, n3;
    electrical n2, n4, bottom, x1, x2, x2k, x3, xk;

    // Function, as the mode pins
    (*type="instance"*) parameter integer mode = 2 from [0:7];

    // Capacitors
    parameter real c1 = 5e-12 from (0:inf);
    parameter real c2 = 10e-12 from (0:inf);
    parameter real rlead = 1 from (0:inf);

    // Capacitance to ground of C1's bottom plate on vin and of C2's on its lead
    parameter real cp1 = 0 from [0:inf);
    parameter real cbottom = 0 from [0:inf);

    // n3 in the filter modes, in all-pass and in direct transfer
    parameter real cp3 = 0.3e-12 from [0:inf);
    parameter real g3 = 1e-8 from [0:inf);
    parameter real cp3_ap = 0.3e-12 from [0:inf);
    parameter real g3_ap = 1e-8 from [0:inf);
    parameter real cp3_dt = 0.3e-12 from [0:inf);
    parameter real g3_dt = 1e-8 from [0:inf);

    // n2, with OTA2 at its code current and at keeper current
    parameter real cp2 = 0.1e-12 from [0:inf);
    parameter real g2 = 1e-8 from (0:inf);
    parameter real g2_keep = 1e-8 from (0:inf);

    // Transconductors
    parameter real gm1 = 20e-6 from [0:inf);
    parameter real tau1 = 0;
    parameter real gm2 = 20e-6 from [0:inf);
    parameter real tau2 = 0;
    parameter real gm2_keep = 1e-6 from [0:inf);
    parameter real tau2_keep = 0;
    parameter real gm3 = 20e-6 from [0:inf);
    parameter real tau3 = 0;
    parameter real gk = 200e-6 from [0:inf);
    parameter real tauk = 0;

    // VGA gain and lag in each setting
    parameter real a_half = 0.5;
    parameter real tau_half = 0;
    parameter real a_one = 1;
    parameter real tau_one = 0;
    parameter real a_two = 2;
    parameter real tau_two = 0;

    // Output buffer
    parameter real cbuf = 0 from [0:inf);
    parameter real buf_gain = 1;
    parameter real buf_tau = 0 from [0:inf);

    real on1, on2, keep2, on3, keep_dt, a, tau_a, cn3, gn3, gn2;

    analog begin
        // Decode the mode
        on1 = (mode >= 1 && mode <= 6) ? 1 : 0;
        on2 = (mode >= 2 && mode <= 6) ? 1 : 0;
        keep2 = (mode == 1) ? 1 : 0;
        on3 = (mode == 6) ? 1 : 0;
        keep_dt = (mode == 0 || mode == 7) ? 1 : 0;
        case (mode)
            3, 6: begin a = a_one; tau_a = tau_one; end
            4: begin a = a_half; tau_a = tau_half; end
            5: begin a = a_two; tau_a = tau_two; end
            default: begin a = 0; tau_a = 0; end
        endcase
        cn3 = (mode == 6) ? cp3_ap : (keep_dt > 0 ? cp3_dt : cp3);
        gn3 = (mode == 6) ? g3_ap : (keep_dt > 0 ? g3_dt : g3);
        gn2 = (keep2 > 0) ? g2_keep : g2;

        // Delay the input differences
        I(x1, vcm) <+ V(x1, vcm) - V(n2, n3) + min(tau1, 0)*ddt(V(n2, n3));
        I(x1, vcm) <+ ddt(max(tau1, 0)*V(x1, vcm));
        I(x2, vcm) <+ V(x2, vcm) - V(n4, n3) + min(tau2, 0)*ddt(V(n4, n3));
        I(x2, vcm) <+ ddt(max(tau2, 0)*V(x2, vcm));
        I(x2k, vcm) <+ V(x2k, vcm) - V(n4, n3) + min(tau2_keep, 0)*ddt(V(n4, n3));
        I(x2k, vcm) <+ ddt(max(tau2_keep, 0)*V(x2k, vcm));
        I(x3, vcm) <+ V(x3, vcm) - V(vcm, vin) + min(tau3, 0)*ddt(V(vcm, vin));
        I(x3, vcm) <+ ddt(max(tau3, 0)*V(x3, vcm));
        I(xk, vcm) <+ V(xk, vcm) - V(vin, n3) + min(tauk, 0)*ddt(V(vin, n3));
        I(xk, vcm) <+ ddt(max(tauk, 0)*V(xk, vcm));

        // VGA into n4
        I(n4, vcm) <+ V(n4, vcm) - a*(V(vin, vcm) - min(tau_a, 0)*ddt(V(vin, vcm)));
        I(n4, vcm) <+ ddt(max(tau_a, 0)*V(n4, vcm));

        // n2 and the C2 lead
        I(n2, vcm) <+ gn2*V(n2, vcm) + ddt(cp2*V(n2, vcm));
        I(n2, bottom) <+ ddt(c2*V(n2, bottom));
        I(bottom, vcm) <+ V(bottom, vcm)/rlead + ddt(cbottom*V(bottom, vcm));
        I(n2, vcm) <+ -on2*gm2*V(x2, vcm) - keep2*gm2_keep*V(x2k, vcm);

        // n3, and C1's bottom plate on vin
        I(vin, vcm) <+ ddt(cp1*V(vin, vcm));
        I(n3, vin) <+ ddt(c1*V(n3, vin));
        I(n3, vcm) <+ gn3*V(n3, vcm) + ddt((cn3 + cbuf)*V(n3, vcm));
        I(n3, vcm) <+ -on1*gm1*V(x1, vcm) - on3*gm3*V(x3, vcm) - keep_dt*gk*V(xk, vcm);

        // Buffer as a follower with one pole
        I(vout, vcm) <+ V(vout, vcm) - buf_gain*V(n3, vcm);
        I(vout, vcm) <+ ddt(buf_tau*V(vout, vcm));
    end
endmodule
