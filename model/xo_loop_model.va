// Amplitude loop of godpierce_xo: peak detector and OTA as one static transfer and one pole
`include "disciplines.vams"
`include "constants.vams"

// The detector gives VPK - VREF = slope (A - setpoint) for an XOUT amplitude A near its
// setpoint, the OTA maps that difference onto VCTL between its rails, and one pole of time
// constant tau stands for the detector's release and the OTA's output pole. A is the envelope
// of XOUT, sqrt(v^2 + (dv/dt / w0)^2), with XOUT's mean outside the model.
module xo_loop_model(xout, vctl);
    inout xout, vctl;
    electrical xout, vctl;

    parameter real f0 = 10e6;

    // detector
    parameter real slope = 0.8;
    parameter real setpoint = 0.43;

    // OTA, VCTL = low + (high - low) (1 - tanh((difference - offset) / width)) / 2
    parameter real vctl_low = 0.1;
    parameter real vctl_high = 1.8;
    parameter real ota_offset = 0.0;
    parameter real ota_width = 0.05;

    // detector and OTA poles in one
    parameter real tau = 3e-6;

    real w0, vout, vout_dot, amplitude, difference, target;

    analog begin
        w0 = 2 * `M_PI * f0;

        // XOUT envelope
        vout = V(xout);
        vout_dot = ddt(vout);
        amplitude = sqrt(vout * vout + (vout_dot / w0) * (vout_dot / w0));

        // detector
        difference = slope * (amplitude - setpoint);

        // OTA transfer and the loop's pole
        target = vctl_low + (vctl_high - vctl_low) * 0.5 * (1 - tanh((difference - ota_offset) / ota_width));
        I(vctl) <+ V(vctl) - target + ddt(tau * V(vctl));
    end
endmodule
