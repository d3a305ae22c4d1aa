// Behavioural model of the 60 GHz resistive downconversion mixer, RF and LO single-ended, IF differential.

`include "disciplines.vams"
`include "constants.vams"

module vmix(rf, lo, ifp, ifn);
    inout rf, lo, ifp, ifn;
    electrical rf, lo, ifp, ifn;
    electrical drain, out;              // IF after the drain pole, IF after the output pole

    // PORTS
    (* type="instance" *) parameter real r_rf = 50 from (0:inf);             // RF input resistance, ohm
    (* type="instance" *) parameter real r_lo = 50 from (0:inf);             // LO termination, ohm
    (* type="instance" *) parameter real r_out = 180 from (0:inf);           // differential IF output resistance, ohm
    (* type="instance" *) parameter real lo_peak = 0.316 from (0:inf);       // LO port peak voltage at which gain_mix holds, V

    // CONVERSION AND COMPRESSION
    (* type="instance" *) parameter real gain_mix = 0.5 from (0:inf);        // IF peak at the amplifier input per RF peak at the port
    (* type="instance" *) parameter real vsat_mix = 1 from (0:inf);          // mixer output saturation, V peak
    (* type="instance" *) parameter real knee_mix = 2 from (0:inf);          // Rapp smoothness of the mixer
    (* type="instance" *) parameter real gain_if = 2.5 from (0:inf);         // IF amplifier open-circuit voltage gain
    (* type="instance" *) parameter real vsat_if = 1 from (0:inf);           // IF amplifier open-circuit output saturation, V peak
    (* type="instance" *) parameter real knee_if = 2 from (0:inf);           // Rapp smoothness of the IF amplifier

    // IF ROLL-OFF
    (* type="instance" *) parameter real pole_drain = 10e9 from (0:inf);     // mixer roll-off at the amplifier pins, Hz
    (* type="instance" *) parameter real pole_out = 10e9 from (0:inf);       // IF amplifier roll-off from its pins, Hz

    // ISOLATION
    (* type="instance" *) parameter real lo_rf_isolation = 50;               // LO available power over LO power leaving the RF port, dB

    real mixed, stage, amplified, leak;

    analog function real rapp;
        input x, vsat, knee;
        real x, vsat, knee;
        rapp = x / pow(1 + pow(abs(x) / vsat, 2 * knee), 1 / (2 * knee));
    endfunction

    analog begin
        // LO PORT
        I(lo) <+ V(lo) / r_lo;

        // RF PORT
        // The LO leaks out of the port as an EMF behind r_rf, which sets the isolation into a matched source
        leak = 2 * pow(10, -lo_rf_isolation / 20) * V(lo);
        I(rf) <+ (V(rf) - leak) / r_rf;

        // MIXING
        // The product holds the difference and the sum. The factor 2 takes the difference at full gain_mix.
        mixed = 2 * gain_mix * V(rf) * V(lo) / lo_peak;

        // DRAIN POLE
        I(drain) <+ V(drain) - mixed;
        I(drain) <+ ddt(V(drain)) / (`M_TWO_PI * pole_drain);

        // COMPRESSION
        stage = rapp(V(drain), vsat_mix, knee_mix);
        amplified = rapp(gain_if * stage, vsat_if, knee_if);

        // OUTPUT POLE
        I(out) <+ V(out) - amplified;
        I(out) <+ ddt(V(out)) / (`M_TWO_PI * pole_out);

        // IF OUTPUT
        I(ifp, ifn) <+ (V(ifp, ifn) - V(out)) / r_out;
    end
endmodule
