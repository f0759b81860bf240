// wellspring-harvest front end, behavioural model: RF pins in, storage rail out.
//
// The rectifier is a Thevenin source whose open-circuit voltage and output resistance are
// power laws of the delivered power; the limiter is its exponential I-V above the knee;
// housekeeping is a constant current; the input is a resistance and a capacitance across
// the pins, each a power law of delivered power and rail voltage, so that into a lighter
// rail the same power meets a smaller swing. Delivered power is the product of pin voltage
// and resistive pin current, averaged by a first-order lag over many RF cycles.
// Only continuous-time constructs are used. Every parameter is written by the model bench's
// fit into a .model card; the defaults below only let the module compile.

`include "disciplines.vams"
`include "constants.vams"

module harvester(rfp, rfn, vrail, vss);
    inout rfp, rfn, vrail, vss;
    electrical rfp, rfn, vrail, vss;
    electrical pdel;  // delivered power, averaged, in microwatts as volts

    parameter real p_ref = 10e-6 from (0:inf);        // W, where the power laws are anchored
    parameter real v_ref = 1.0 from (0:inf);          // V, where the rail laws are anchored
    // rectifier: V_oc = voc_ref (P / p_ref)^voc_exp, R_out = rout_ref (P / p_ref)^rout_exp
    parameter real voc_ref = 1.5 from (0:inf);
    parameter real voc_exp = 0.5;
    parameter real rout_ref = 50e3 from (0:inf);
    parameter real rout_exp = -0.5;
    // input: R_in = rin_ref (P / p_ref)^rin_p (V / v_ref)^rin_v, and C_in likewise
    parameter real rin_ref = 8e3 from (0:inf);
    parameter real rin_p = 0.0;
    parameter real rin_v = 0.0;
    parameter real cin_ref = 0.2e-12 from [0:inf);
    parameter real cin_p = 0.0;
    parameter real cin_v = 0.0;
    // limiter: I = ilim_ref exp((V - v_knee) / v_slope) above the knee
    parameter real ilim_ref = 1e-6 from (0:inf);
    parameter real v_knee = 1.2 from (0:inf);
    parameter real v_slope = 0.02 from (0:inf);
    // housekeeping: reference, comparator and limiter bias
    parameter real i_hk = 0.25e-6 from [0:inf);
    parameter real v_hk = 0.1 from (0:inf);           // rail where housekeeping has reached it
    // averaging of the delivered power, long against the RF period
    parameter real tau_p = 20e-9 from (0:inf);
    parameter real p_floor = 1e-9 from (0:inf);       // W, keeps the power laws finite at no input
    parameter real v_smooth = 1e-3 from (0:inf);      // V, rounds the rectifier's turn-off

    real vin, vr, vrl, p, voc, rout, rin, cin, over, irect;

    analog begin
        vin = V(rfp, rfn);
        vr = V(vrail, vss);
        vrl = max(vr, 0.05 * v_ref);
        // delivered power from its lag node, floored
        p = 1e-6 * V(pdel);
        p = sqrt(p * p + p_floor * p_floor);

        rin = rin_ref * pow(p / p_ref, rin_p) * pow(vrl / v_ref, rin_v);
        cin = cin_ref * pow(p / p_ref, cin_p) * pow(vrl / v_ref, cin_v);
        I(rfp, rfn) <+ vin / rin + cin * ddt(vin);

        // tau_p dP/dt + P = v i, with P in microwatts on the node
        I(pdel) <+ V(pdel) - 1e6 * vin * vin / rin + ddt(tau_p * V(pdel));

        // rectifier: current into the rail only while the rail is below V_oc
        voc = voc_ref * pow(p / p_ref, voc_exp);
        rout = rout_ref * pow(p / p_ref, rout_exp);
        over = voc - vr;
        irect = 0.5 * (over + sqrt(over * over + v_smooth * v_smooth)) / rout;
        I(vss, vrail) <+ irect;

        // limiter and housekeeping draw from the rail
        I(vrail, vss) <+ ilim_ref * limexp((vr - v_knee) / v_slope);
        I(vrail, vss) <+ i_hk * tanh(vr / v_hk);
    end
endmodule
