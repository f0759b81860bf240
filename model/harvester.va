// Behavioural model of the harvester front end, from the RF pins to the storage rail.

`include "disciplines.vams"
`include "constants.vams"

module harvester(rfp, rfn, vrail, vss);
    inout rfp, rfn, vrail, vss;
    electrical rfp, rfn, vrail, vss;
    electrical pdel;  // P, delivered power in microwatts as volts

    // PARAMETERS
    // The model bench's fit writes every value into a .model card, so these defaults only let
    // the module compile.
    parameter real p_ref = 10e-6 from (0:inf);        // W
    parameter real v_ref = 1.0 from (0:inf);          // V
    // V_oc = voc_ref (P / p_ref)^voc_exp, R_out = rout_ref (P / p_ref)^rout_exp
    parameter real voc_ref = 1.5 from (0:inf);
    parameter real voc_exp = 0.5;
    parameter real rout_ref = 50e3 from (0:inf);
    parameter real rout_exp = -0.5;
    // R_in = rin_ref (P / p_ref)^rin_p (V / v_ref)^rin_v, C_in likewise
    parameter real rin_ref = 8e3 from (0:inf);
    parameter real rin_p = 0.0;
    parameter real rin_v = 0.0;
    parameter real cin_ref = 0.2e-12 from [0:inf);
    parameter real cin_p = 0.0;
    parameter real cin_v = 0.0;
    // I_lim = ilim_ref exp((V - v_knee) / v_slope)
    parameter real ilim_ref = 1e-6 from (0:inf);
    parameter real v_knee = 1.2 from (0:inf);
    parameter real v_slope = 0.02 from (0:inf);
    // I_hk = i_hk tanh(V / v_hk)
    parameter real i_hk = 0.25e-6 from [0:inf);
    parameter real v_hk = 0.1 from (0:inf);
    // tau_p dP/dt + P = V_in^2 / R_in
    parameter real tau_p = 20e-9 from (0:inf);
    parameter real p_floor = 1e-9 from (0:inf);       // W, keeps the power laws finite at no input
    parameter real v_smooth = 1e-3 from (0:inf);      // V, rounds the rectifier's turn-off

    real vin, vr, vrl, p, voc, rout, rin, cin, over, irect;

    analog begin
        vin = V(rfp, rfn);
        vr = V(vrail, vss);
        vrl = max(vr, 0.05 * v_ref);
        // P from its lag node, floored at p_floor
        p = 1e-6 * V(pdel);
        p = sqrt(p * p + p_floor * p_floor);

        // I_in = V_in / R_in + C_in dV_in/dt
        rin = rin_ref * pow(p / p_ref, rin_p) * pow(vrl / v_ref, rin_v);
        cin = cin_ref * pow(p / p_ref, cin_p) * pow(vrl / v_ref, cin_v);
        I(rfp, rfn) <+ vin / rin + cin * ddt(vin);

        // A first-order lag averages P over many RF cycles, because OpenVAF compiles only
        // continuous-time constructs.
        I(pdel) <+ V(pdel) - 1e6 * vin * vin / rin + ddt(tau_p * V(pdel));

        // I_rect = (V_oc - V) / R_out, rounded to zero for V above V_oc
        voc = voc_ref * pow(p / p_ref, voc_exp);
        rout = rout_ref * pow(p / p_ref, rout_exp);
        over = voc - vr;
        irect = 0.5 * (over + sqrt(over * over + v_smooth * v_smooth)) / rout;
        I(vss, vrail) <+ irect;

        // I_lim + I_hk
        I(vrail, vss) <+ ilim_ref * limexp((vr - v_knee) / v_slope);
        I(vrail, vss) <+ i_hk * tanh(vr / v_hk);
    end
endmodule
