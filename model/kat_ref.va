// Behavioural model of katslope's analog part below the level shifters.

`include "constants.vams"
`include "disciplines.vams"

// Weight of one ladder switch line, 0 when low and 1 when high
`define WEIGHT(line) (0.5 * (1.0 + tanh((V(line, vss) - 0.5 * V(vdda, vss)) / switch_width)))

module kat_ref_va(vdda, vss, sw0, sw1, sw2, sw3, sw4, sw5, sw6, sw7,
                  sw8, sw9, sw10, sw11, sw12, sw13, sw14, sw15, vout);
    inout vdda, vss, vout;
    input sw0, sw1, sw2, sw3, sw4, sw5, sw6, sw7, sw8, sw9, sw10, sw11, sw12, sw13, sw14, sw15;
    electrical vdda, vss, vout;
    electrical sw0, sw1, sw2, sw3, sw4, sw5, sw6, sw7, sw8, sw9, sw10, sw11, sw12, sw13, sw14, sw15;

    // CORE
    parameter real tref = 27.0;                     // C, where every parameter below is taken
    parameter real vg0 = 1.2 from (0:inf);          // V, VBE extrapolated to 0 K
    parameter real vbe0 = 0.75 from (0:inf);        // V, VBE at tref
    parameter real eta = 3.0;                       // curvature of VBE
    parameter real dvbe0 = 0.0535 from (0:inf);     // V, dVBE at tref
    parameter real dvbe_tc1 = 0.0;                  // 1/K, dVBE against a PTAT voltage
    parameter real dvbe_tc2 = 0.0;                  // 1/K^2

    // LADDER
    // alpha = R3/R1 and beta = R3/R2 of each code at tref
    parameter real alpha0 = 0.0, alpha1 = 0.0, alpha2 = 0.0, alpha3 = 0.0;
    parameter real alpha4 = 0.0, alpha5 = 0.0, alpha6 = 0.0, alpha7 = 0.0;
    parameter real alpha8 = 0.0, alpha9 = 0.0, alpha10 = 0.0, alpha11 = 0.0;
    parameter real alpha12 = 0.0, alpha13 = 0.0, alpha14 = 0.0, alpha15 = 0.0;
    parameter real beta0 = 0.0, beta1 = 0.0, beta2 = 0.0, beta3 = 0.0;
    parameter real beta4 = 0.0, beta5 = 0.0, beta6 = 0.0, beta7 = 0.0;
    parameter real beta8 = 0.0, beta9 = 0.0, beta10 = 0.0, beta11 = 0.0;
    parameter real beta12 = 0.0, beta13 = 0.0, beta14 = 0.0, beta15 = 0.0;
    parameter real alpha_tc1 = 0.0, alpha_tc2 = 0.0;  // 1/K, 1/K^2, the switches in R1
    parameter real beta_tc1 = 0.0, beta_tc2 = 0.0;    // 1/K, 1/K^2
    parameter real switch_width = 0.05 from (0:inf);  // V, transition of a switch line

    // BUFFER
    parameter real offset0 = 0.0;                   // V, without load, at tref and an input of offset_at
    parameter real offset_tc1 = 0.0;                // V/K
    parameter real offset_tc2 = 0.0;                // V/K^2
    parameter real offset_at = 1.0;                 // V
    parameter real gain_error = 0.0;                // output over input, less 1
    parameter real rout = 1.0 from (0:inf);         // Ohm, on the specified load at tref
    parameter real rout_tc1 = 0.0;                  // 1/K
    parameter real rout_tc2 = 0.0;                  // 1/K^2

    real vt, x, dt, vbe, dvbe, alpha, beta, vtap, vbuffer, resistance;

    analog begin
        vt = `P_K * $temperature / `P_Q;
        dt = $temperature - (tref + `P_CELSIUS0);
        x = $temperature / (tref + `P_CELSIUS0);

        // VBE(T) and dVBE(T) of the core
        vbe = vg0 * (1.0 - x) + vbe0 * x - eta * vt * ln(x);
        dvbe = dvbe0 * x * (1.0 + dvbe_tc1 * dt + dvbe_tc2 * dt * dt);

        // the selected code's ratios
        alpha = alpha0 * `WEIGHT(sw0) + alpha1 * `WEIGHT(sw1) + alpha2 * `WEIGHT(sw2) + alpha3 * `WEIGHT(sw3)
              + alpha4 * `WEIGHT(sw4) + alpha5 * `WEIGHT(sw5) + alpha6 * `WEIGHT(sw6) + alpha7 * `WEIGHT(sw7)
              + alpha8 * `WEIGHT(sw8) + alpha9 * `WEIGHT(sw9) + alpha10 * `WEIGHT(sw10) + alpha11 * `WEIGHT(sw11)
              + alpha12 * `WEIGHT(sw12) + alpha13 * `WEIGHT(sw13) + alpha14 * `WEIGHT(sw14) + alpha15 * `WEIGHT(sw15);
        beta = beta0 * `WEIGHT(sw0) + beta1 * `WEIGHT(sw1) + beta2 * `WEIGHT(sw2) + beta3 * `WEIGHT(sw3)
             + beta4 * `WEIGHT(sw4) + beta5 * `WEIGHT(sw5) + beta6 * `WEIGHT(sw6) + beta7 * `WEIGHT(sw7)
             + beta8 * `WEIGHT(sw8) + beta9 * `WEIGHT(sw9) + beta10 * `WEIGHT(sw10) + beta11 * `WEIGHT(sw11)
             + beta12 * `WEIGHT(sw12) + beta13 * `WEIGHT(sw13) + beta14 * `WEIGHT(sw14) + beta15 * `WEIGHT(sw15);
        alpha = alpha * (1.0 + alpha_tc1 * dt + alpha_tc2 * dt * dt);
        beta = beta * (1.0 + beta_tc1 * dt + beta_tc2 * dt * dt);

        vtap = alpha * vbe + beta * dvbe;

        // buffer, a source behind its output resistance
        vbuffer = vtap + offset0 + offset_tc1 * dt + offset_tc2 * dt * dt + gain_error * (vtap - offset_at);
        resistance = rout * (1.0 + rout_tc1 * dt + rout_tc2 * dt * dt);
        I(vout, vss) <+ (V(vout, vss) - vbuffer) / resistance;
    end
endmodule
