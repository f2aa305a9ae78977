`include "disciplines.vams"

// two-stage miller macromodel of pga_ota, fitted at one corner by pga.model
module pga_ota_macromodel(xp, xn, voutp, voutn, sensep, sensen, vcm, iref, vdd, vss);
    inout xp, xn, voutp, voutn, sensep, sensen, vcm, iref, vdd, vss;
    electrical xp, xn, voutp, voutn, sensep, sensen, vcm, iref, vdd, vss;
    electrical o1p, o1n, zp, zn;

    // input pair and stage 1
    parameter real input_capacitance = 1e-12 from [0:inf);
    parameter real gm_stage1 = 1e-3 from (0:inf);
    parameter real r_stage1 = 1e6 from (0:inf);
    parameter real c_stage1 = 1e-13 from [0:inf);
    parameter real stage1_level = 0.6;

    // stage 2, the current sunk from the output as a cubic law in the stage 1 swing u and the output swing v
    parameter real stage2_current = 0;
    parameter real gm_stage2 = 3e-3 from (0:inf);
    parameter real r_stage2 = 1e4 from (0:inf);
    parameter real stage2_uu = 0;
    parameter real stage2_uv = 0;
    parameter real stage2_vv = 0;
    parameter real stage2_uuu = 0;
    parameter real stage2_uuv = 0;
    parameter real stage2_uvv = 0;
    parameter real stage2_vvv = 0;
    parameter real c_stage2 = 1e-13 from [0:inf);
    parameter real output_level = 0.9;

    // the range of u and v that the law was fitted over
    parameter real swing_low = -0.05 from (-inf:0);
    parameter real swing_high = 0.05 from (0:inf);
    parameter real output_low = -0.35 from (-inf:0);
    parameter real output_high = 0.35 from (0:inf);

    // miller capacitor with its nulling resistor
    parameter real c_miller = 1.6e-12 from (0:inf);
    parameter real r_zero = 820 from (0:inf);

    // common-mode loop, reference input and supply
    parameter real gm_cmfb = 4e-4 from [0:inf);
    parameter real r_reference = 6e4 from (0:inf);
    parameter real supply_current = 1e-3 from [0:inf);

    real differential, common_error, swing_p, swing_n, output_p, output_n;

    // Outside its fitted range the law is continued along its tangent plane at the edge.
    // A cubic carried further can fold over and give the operating point search a second, unstable root.
    analog function real stage2;
        input u, v;
        real u, v, uc, vc, law, slope_u, slope_v;
        begin
            uc = min(max(u, swing_low), swing_high);
            vc = min(max(v, output_low), output_high);
            law = stage2_current + gm_stage2 * uc + vc / r_stage2
                  + stage2_uu * uc * uc + stage2_uv * uc * vc + stage2_vv * vc * vc
                  + stage2_uuu * uc * uc * uc + stage2_uuv * uc * uc * vc + stage2_uvv * uc * vc * vc + stage2_vvv * vc * vc * vc;
            slope_u = gm_stage2 + 2 * stage2_uu * uc + stage2_uv * vc
                      + 3 * stage2_uuu * uc * uc + 2 * stage2_uuv * uc * vc + stage2_uvv * vc * vc;
            slope_v = 1 / r_stage2 + stage2_uv * uc + 2 * stage2_vv * vc
                      + stage2_uuv * uc * uc + 2 * stage2_uvv * uc * vc + 3 * stage2_vvv * vc * vc;
            stage2 = law + slope_u * (u - uc) + slope_v * (v - vc);
        end
    endfunction

    analog begin
        differential = V(xp, xn);
        common_error = (V(sensep, vss) + V(sensen, vss)) / 2 - V(vcm, vss);
        swing_p = V(o1p, vss) - stage1_level;
        swing_n = V(o1n, vss) - stage1_level;
        output_p = V(voutp, vss) - output_level;
        output_n = V(voutn, vss) - output_level;

        // inputs
        I(xp, vss) <+ input_capacitance * ddt(V(xp, vss));
        I(xn, vss) <+ input_capacitance * ddt(V(xn, vss));

        // stage 1 outputs, with the cmfb steering both alike
        I(vss, o1p) <+ gm_stage1 * differential / 2 + gm_cmfb * common_error;
        I(vss, o1n) <+ -gm_stage1 * differential / 2 + gm_cmfb * common_error;
        I(o1p, vss) <+ swing_p / r_stage1 + c_stage1 * ddt(V(o1p, vss));
        I(o1n, vss) <+ swing_n / r_stage1 + c_stage1 * ddt(V(o1n, vss));

        // miller compensation
        I(o1p, zp) <+ V(o1p, zp) / r_zero;
        I(o1n, zn) <+ V(o1n, zn) / r_zero;
        I(zp, voutp) <+ c_miller * ddt(V(zp, voutp));
        I(zn, voutn) <+ c_miller * ddt(V(zn, voutn));

        // stage 2
        I(voutp, vss) <+ stage2(swing_p, output_p) + c_stage2 * ddt(V(voutp, vss));
        I(voutn, vss) <+ stage2(swing_n, output_n) + c_stage2 * ddt(V(voutn, vss));

        // reference diode and quiescent supply current
        I(iref, vss) <+ V(iref, vss) / r_reference;
        I(vdd, vss) <+ supply_current;
    end
endmodule
