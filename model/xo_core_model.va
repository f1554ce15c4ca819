// Pierce core of godpierce_xo as a Bessel-law transconductor
`include "disciplines.vams"
`include "constants.vams"

// The core's NMOS runs from a current source, so its fundamental drain current at gate
// amplitude Ag is Gm(x) Ag with Gm(x) = gm 2 I1(x) / (x I0(x)) and x = Ag / (n UT). The
// small-signal transadmittance is taken at full gain from the transistors, at the pins,
// and scales with the bias current Ib(VCTL), as does the core's output conductance. The
// gate amplitude is the envelope of the gate voltage, sqrt(v^2 + (dv/dt / w0)^2), so the
// model holds no event or delay. The pins' passive loads are separate elements in the deck.
module xo_core_model(xin, xout, vctl);
    inout xin, xout, vctl;
    electrical xin, xout, vctl;

    // transadmittance at full gain, Y21 - Y12 at fs
    parameter real gm_real = 1e-3;
    parameter real gm_imag = 0.0;
    parameter real f0 = 10e6;
    // gate amplitude over XIN amplitude
    parameter real gate_ratio = 0.9;
    // slope factor at full gain, Ib / (gm UT)
    parameter real n = 1.4;
    // output conductance of the NMOS and the sources at full gain
    parameter real gds = 10e-6;
    parameter real temp_c = 27.0;

    // current control Ib(VCTL)
    parameter real ib_floor = 5e-6;
    parameter real ib_full = 90e-6;
    parameter real vctl_mid = 0.75;
    parameter real vctl_width = 0.1;

    real w0, ut, vin, vin_dot, gate_amplitude, x, t, u;
    real i0_poly, i1_poly, ratio, ib, scale;

    analog begin
        w0 = 2 * `M_PI * f0;
        ut = `P_K * (temp_c + 273.15) / `P_Q;

        // gate envelope
        vin = V(xin);
        vin_dot = ddt(vin);
        gate_amplitude = gate_ratio * sqrt(vin * vin + (vin_dot / w0) * (vin_dot / w0));
        x = gate_amplitude / (n * ut);

        // 2 I1(x) / (x I0(x)), Abramowitz and Stegun 9.8.1 to 9.8.4
        if (x < 3.75) begin
            t = (x / 3.75) * (x / 3.75);
            i0_poly = 1 + t * (3.5156229 + t * (3.0899424 + t * (1.2067492
                      + t * (0.2659732 + t * (0.0360768 + t * 0.0045813)))));
            i1_poly = 0.5 + t * (0.87890594 + t * (0.51498869 + t * (0.15084934
                      + t * (0.02658733 + t * (0.00301532 + t * 0.00032411)))));
            ratio = 2 * i1_poly / i0_poly;
        end else begin
            u = 3.75 / x;
            i0_poly = 0.39894228 + u * (0.01328592 + u * (0.00225319 + u * (-0.00157565
                      + u * (0.00916281 + u * (-0.02057706 + u * (0.02635537
                      + u * (-0.01647633 + u * 0.00392377)))))));
            i1_poly = 0.39894228 + u * (-0.03988024 + u * (-0.00362018 + u * (0.00163801
                      + u * (-0.01031555 + u * (0.02282967 + u * (-0.02895312
                      + u * (0.01787654 - u * 0.00420059)))))));
            ratio = 2 * i1_poly / (x * i0_poly);
        end

        // bias current from VCTL
        ib = ib_floor + (ib_full - ib_floor) * 0.5 * (1 + tanh((V(vctl) - vctl_mid) / vctl_width));
        scale = (ib / ib_full) * ratio;

        // drain current into XOUT, in phase with the gate, and the output conductance
        I(xout) <+ scale * (gm_real * vin + (gm_imag / w0) * vin_dot);
        I(xout) <+ (ib / ib_full) * gds * V(xout);
    end
endmodule
