`include "disciplines.vams"

// two-stage miller macromodel of pga_ota, fitted at one corner by pga.model
module pga_ota_macromodel(xp, xn, voutp, voutn, sensep, sensen, vcm, iref, ena, vdd, vss);
    inout xp, xn, voutp, voutn, sensep, sensen, vcm, iref, ena, vdd, vss;
    electrical xp, xn, voutp, voutn, sensep, sensen, vcm, iref, ena, vdd, vss;
    electrical o1p, o1n, zp, zn, lag1, lag2;

    // reference input
    parameter real r_reference = 6e4 from (0:inf);
    parameter real reference_current = 1e-5 from (0:inf);

    // enable, with the iref shunt that takes the reference while ena is low
    localparam real r_shunt = 1e3;

    // with ena high and no current into iref, stage 1 floats up and turns the stage 2 sinking devices fully on
    parameter real off_resistance = 100 from (0:inf);
    // The pull-down fades out as the reference current rises to a tenth of the fitted one.
    // The core was characterised only at zero and at the full reference current, not in between.
    localparam real idle_share = 0.1;

    // input pair and stage 1
    parameter real input_capacitance = 1e-12 from [0:inf);
    parameter real gm_stage1 = 1e-3 from (0:inf);
    parameter real r_stage1 = 1e6 from (0:inf);
    parameter real c_stage1 = 1e-13 from [0:inf);
    parameter real stage1_level = 0.6;
    parameter real stage1_low_headroom = 0.1 from [0:inf);
    parameter real stage1_high_headroom = 0.1 from [0:inf);
    parameter real tail_current = 1e-4 from (0:inf);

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
    parameter real stage2_pullup_current = 4e-4 from (0:inf);
    parameter real c_stage2 = 1e-13 from [0:inf);
    parameter real output_level = 0.9;

    // the range of u and v that the law was fitted over
    parameter real swing_low = -0.05 from (-inf:0);
    parameter real swing_high = 0.05 from (0:inf);
    parameter real output_low = -0.3 from (-inf:0);
    parameter real output_high = 0.3 from (0:inf);

    // output limits, each starting at a fixed headroom from its rail
    parameter real limit_low_headroom = 0.6 from (0:inf);
    parameter real limit_low_scale = 1e-4 from (0:inf);
    parameter real limit_low_knee = 0.06 from (0:inf);
    parameter real limit_high_headroom = 0.6 from (0:inf);
    parameter real limit_high_scale = 1e-4 from (0:inf);
    parameter real limit_high_knee = 0.06 from (0:inf);

    // effective miller capacitor and nulling resistor, which also carry the stage 2 gate-drain and wiring capacitance
    parameter real c_miller_effective = 2e-12 from (0:inf);
    parameter real r_zero_effective = 200 from (0:inf);

    // common-mode loop, whose sense resistors join sensep and sensen whether or not the core runs
    parameter real gm_cmfb = 4e-4 from [0:inf);
    parameter real sense_resistance = 1e5 from (0:inf];
    parameter real supply_current = 1e-3 from [0:inf);

    // supply coupling into each stage 1 output and each output, from the step of vdd off its fitted level,
    // from vdd less one lag of supply_time, and from the difference of the two lags
    parameter real supply_level = 1.8 from (0:inf);
    parameter real supply_time = 2e-8 from (0:inf);
    parameter real supply_stage1 = 0;
    parameter real supply_stage1_fast = 0;
    parameter real supply_stage1_band = 0;
    parameter real supply_output = 0;
    parameter real supply_output_fast = 0;

    real switched, enabled, share, idle, bias, room, powered, drive, differential, common_error, steer;
    real supply_step, supply_fast, supply_band, supply_stage1_current, supply_output_current;
    real swing_p, swing_n, output_p, output_n, sink_p, sink_n, source_p, source_n;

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

    // The sinking device's current, law plus pull-up, floored at zero because that device turns off, so stage 2
    // sources no more than its pull-up current. The floor has a knee of a tenth of the pull-up and is exact above it.
    analog function real sinking;
        input law, available;
        real law, available, sink, knee;
        begin
            sink = law + available;
            knee = 0.1 * available;
            if (sink >= knee)
                sinking = sink;
            else if (sink <= -knee)
                sinking = 0;
            else
                sinking = (sink + knee) * (sink + knee) / (4 * knee);
        end
    endfunction

    // share of a device's current lost past its limit: zero with zero slope up to the limit, then rising to one
    analog function real loss;
        input excess, scale, knee;
        real excess, scale, knee, x;
        begin
            x = min(excess / knee, 40);
            if (x <= 0)
                loss = 0;
            else
                loss = 1 - exp(-min(scale * (exp(x) - 1 - x), 100));
        end
    endfunction

    // stage 1 output past a rail, held there with a conductance of gm_stage1 after a 10 mV knee
    analog function real bound;
        input excess, conductance;
        real excess, conductance;
        begin
            if (excess <= 0)
                bound = 0;
            else if (excess < 0.01)
                bound = conductance * excess * excess / 0.02;
            else
                bound = conductance * (excess - 0.005);
        end
    endfunction

    analog begin
        // ena switches between a third and two thirds of the supply, as the core's inverter does
        switched = V(ena, vss) / max(V(vdd, vss), 0.1) * 3 - 1;
        enabled = switched <= 0 ? 0 : (switched >= 1 ? 1 : switched * switched * (3 - 2 * switched));

        // every current of the model follows the current into iref, which the shunt takes while ena is low
        share = max(V(iref, vss), 0) / (r_reference * reference_current);
        bias = enabled * share;
        idle = share >= idle_share ? 0 : 1 - (share / idle_share) * (share / idle_share) * (3 - 2 * share / idle_share);

        // the stages run while the output keeps at least half of its fitted window between its two limits
        room = 2 * (V(vdd, vss) - limit_high_headroom - limit_low_headroom) / (output_high - output_low);
        powered = room <= 0 ? 0 : (room >= 1 ? 1 : room * room * (3 - 2 * room));
        drive = bias * powered;

        differential = V(xp, xn);
        common_error = (V(sensep, vss) + V(sensen, vss)) / 2 - V(vcm, vss);
        swing_p = V(o1p, vss) - stage1_level;
        swing_n = V(o1n, vss) - stage1_level;
        output_p = V(voutp, vss) - output_level;
        output_n = V(voutn, vss) - output_level;

        // inputs
        I(xp, vss) <+ input_capacitance * ddt(V(xp, vss));
        I(xn, vss) <+ input_capacitance * ddt(V(xn, vss));

        // stage 1 outputs, the pair steering at most its tail current and the cmfb steering both alike
        steer = tail_current / 2 * tanh(gm_stage1 * differential / tail_current);
        I(vss, o1p) <+ drive * (steer + gm_cmfb * common_error);
        I(vss, o1n) <+ drive * (-steer + gm_cmfb * common_error);
        I(o1p, vss) <+ swing_p / r_stage1 + c_stage1 * ddt(V(o1p, vss));
        I(o1n, vss) <+ swing_n / r_stage1 + c_stage1 * ddt(V(o1n, vss));

        // stage 1 outputs within the rails
        I(o1p, vss) <+ drive * (bound(V(o1p, vdd) + stage1_high_headroom, gm_stage1) - bound(V(vss, o1p) + stage1_low_headroom, gm_stage1));
        I(o1n, vss) <+ drive * (bound(V(o1n, vdd) + stage1_high_headroom, gm_stage1) - bound(V(vss, o1n) + stage1_low_headroom, gm_stage1));

        // miller compensation
        I(o1p, zp) <+ V(o1p, zp) / r_zero_effective;
        I(o1n, zn) <+ V(o1n, zn) / r_zero_effective;
        I(zp, voutp) <+ c_miller_effective * ddt(V(zp, voutp));
        I(zn, voutn) <+ c_miller_effective * ddt(V(zn, voutn));

        // stage 2, the sinking device losing its current near vss and the pull-up device near vdd
        sink_p = sinking(stage2(swing_p, output_p), stage2_pullup_current)
                 * (1 - loss(V(vss, voutp) + limit_low_headroom, limit_low_scale, limit_low_knee));
        sink_n = sinking(stage2(swing_n, output_n), stage2_pullup_current)
                 * (1 - loss(V(vss, voutn) + limit_low_headroom, limit_low_scale, limit_low_knee));
        source_p = stage2_pullup_current * (1 - loss(V(voutp, vdd) + limit_high_headroom, limit_high_scale, limit_high_knee));
        source_n = stage2_pullup_current * (1 - loss(V(voutn, vdd) + limit_high_headroom, limit_high_scale, limit_high_knee));
        I(voutp, vss) <+ drive * (sink_p - source_p) + c_stage2 * ddt(V(voutp, vss));
        I(voutn, vss) <+ drive * (sink_n - source_n) + c_stage2 * ddt(V(voutn, vss));

        // sense resistors
        I(sensep, sensen) <+ V(sensep, sensen) / sense_resistance;

        // pull-down of the outputs without a reference current
        I(voutp, vss) <+ enabled * powered * idle * V(voutp, vss) / off_resistance;
        I(voutn, vss) <+ enabled * powered * idle * V(voutn, vss) / off_resistance;

        // supply coupling, with vdd seen through two lags of supply_time
        I(lag1, vss) <+ V(lag1, vss) - V(vdd, vss) + supply_time * ddt(V(lag1, vss));
        I(lag2, vss) <+ V(lag2, vss) - V(lag1, vss) + supply_time * ddt(V(lag2, vss));
        supply_step = V(vdd, vss) - supply_level;
        supply_fast = V(vdd, lag1);
        supply_band = V(lag1, lag2);
        supply_stage1_current = supply_stage1 * supply_step + supply_stage1_fast * supply_fast + supply_stage1_band * supply_band;
        supply_output_current = supply_output * supply_step + supply_output_fast * supply_fast;
        I(vdd, o1p) <+ drive * supply_stage1_current;
        I(vdd, o1n) <+ drive * supply_stage1_current;
        I(vdd, voutp) <+ drive * supply_output_current;
        I(vdd, voutn) <+ drive * supply_output_current;

        // reference resistance or shunt, and quiescent supply current
        I(iref, vss) <+ V(iref, vss) * (enabled / r_reference + (1 - enabled) / r_shunt);
        I(vdd, vss) <+ drive * supply_current;
    end
endmodule
