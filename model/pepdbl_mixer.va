// pepdbl_mixer: behavioural model of pepdbl, the double-balanced subharmonic
// down-conversion mixer, for receiver-level simulation.
//
//   x(t)    = V(RFP) - V(RFN)                  differential RF at the pins
//   u(t)    = (V(LO) - vlo0) / alo             the LO at its pin, normalised
//   s(t)    = 2 u(t)^2 - 1                     = cos(2 w_LO t) for a sine LO: the quad's 2xLO switching
//   i_if(t) = g1 (x - a3 x^3) s(t)             IF current, through R_L // C_L of each side in turn
//   i_rf(t) = g2lo s(t) + glo u(t)             differential leakage current out of RFP, into RFN
//   v_if   += ksup (V(VDD) - vdd0)             supply coupling, differential, open circuit
//
// The IF current flows from IFP to IFN through the two sides' R_L // C_L (rl, cl), whose
// common end follows VDD as the load's diode does; the RF pins see rrf // crf a side to their bias vrf0, the LO
// pin rlo // clo to VSS. Every parameter comes from block runs at one corner
// (python3 -m pepdbl.model); the defaults are those of the typical corner's
// signoff run, rounded (doc/two-tone.md lists every corner's).
// Continuous time only: algebra and ddt, no events, no delays.

`include "disciplines.vams"

module pepdbl_mixer(VDD, VSS, RFP, RFN, LO, IFP, IFN, IREF, VBAL);
    inout VDD, VSS, RFP, RFN, LO, IFP, IFN, IREF, VBAL;
    electrical VDD, VSS, RFP, RFN, LO, IFP, IFN, IREF, VBAL;
    electrical rfc, ifc;

    // conversion
    (*type="instance"*) parameter real g1 = 2.81e-3 from (0:inf);   // S, transconductance from x to the IF current before mixing
    (*type="instance"*) parameter real a3 = 13.7 from (-inf:inf);   // 1/V^2, third-order coefficient of x
    (*type="instance"*) parameter real alo = 0.486 from (0:inf);    // V, LO peak at the LO pin
    (*type="instance"*) parameter real vlo0 = 0.0;                  // V, LO pin DC level
    // IF load, a side
    (*type="instance"*) parameter real rl = 1.137e3 from (0:inf);   // ohm
    (*type="instance"*) parameter real cl = 0.979e-12 from [0:inf); // F
    (*type="instance"*) parameter real vsgl = 0.501 from [0:inf);   // V, VDD minus the IF pins' DC level
    // ports
    (*type="instance"*) parameter real rrf = 47.6 from (0:inf);     // ohm, RF termination a side
    (*type="instance"*) parameter real crf = 157e-15 from [0:inf);  // F, RF pin capacitance a side
    (*type="instance"*) parameter real vrf0 = 0.535;                // V, RF pins' DC level
    (*type="instance"*) parameter real rlo = 47.3 from (0:inf);     // ohm, LO termination
    (*type="instance"*) parameter real clo = 0.210e-12 from [0:inf); // F, LO pin capacitance
    (*type="instance"*) parameter real rref = 24.0e3 from (0:inf);  // ohm, IREF pin's DC resistance to VSS
    // leakage and supply
    (*type="instance"*) parameter real g2lo = 0.54e-6;              // A, 2xLO leakage current amplitude into the RF port
    (*type="instance"*) parameter real glo = 0.71e-6;               // A, LO leakage current amplitude into the RF port
    (*type="instance"*) parameter real ksup = 1.11e-4;              // V/V, supply to differential IF, open circuit
    (*type="instance"*) parameter real vdd0 = 1.198 from (0:inf);   // V, supply the coefficients were taken at
    (*type="instance"*) parameter real idd = 3.22e-3 from [0:inf);  // A, supply current

    real x, u, s, i_if, i_rf, i_sup;

    analog begin
        x = V(RFP, RFN);
        u = (V(LO, VSS) - vlo0) / alo;
        s = 2 * u * u - 1;
        i_if = g1 * (x - a3 * x * x * x) * s;
        i_rf = g2lo * s + glo * u;
        i_sup = ksup * (V(VDD, VSS) - vdd0) / (2 * rl);

        // RF port: termination to the bias, pin capacitance, leakage
        V(rfc, VSS) <+ vrf0;
        I(RFP, rfc) <+ V(RFP, rfc) / rrf + crf * ddt(V(RFP, rfc));
        I(RFN, rfc) <+ V(RFN, rfc) / rrf + crf * ddt(V(RFN, rfc));
        I(RFP, RFN) <+ -i_rf;

        // LO port
        I(LO, VSS) <+ V(LO, VSS) / rlo + clo * ddt(V(LO, VSS));

        // IF: R_L // C_L a side to a common end that follows VDD; the IF current from
        // IFP to IFN through both, and the supply's current, which alone would give
        // ksup (V(VDD) - vdd0) across the pins with nothing else loading them
        V(ifc, VSS) <+ V(VDD, VSS) - vsgl;
        I(IFP, ifc) <+ V(IFP, ifc) / rl + cl * ddt(V(IFP, ifc));
        I(IFN, ifc) <+ V(IFN, ifc) / rl + cl * ddt(V(IFN, ifc));
        I(IFP, IFN) <+ i_if - i_sup;

        // supply current and the reference input
        I(VDD, VSS) <+ idd;
        I(IREF, VSS) <+ V(IREF, VSS) / rref;
    end
endmodule
