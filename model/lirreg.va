// ------------------------------------------------------------------------------
// lirreg.va  --  continuous behavioural model of the regulator
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module lirreg_va(VIN, VSS, VDDD, VREF, VOUT, BIAS_EN, AMP_EN, GATE_EN,
                 TRIM0, TRIM1, TRIM2, TRIM3, PGOOD);
  inout VIN, VSS, VDDD, VREF, VOUT, BIAS_EN, AMP_EN, GATE_EN;
  inout TRIM0, TRIM1, TRIM2, TRIM3, PGOOD;
  electrical VIN, VSS, VDDD, VREF, VOUT, BIAS_EN, AMP_EN, GATE_EN;
  electrical TRIM0, TRIM1, TRIM2, TRIM3, PGOOD;

  // states: bias, bias good, filtered share, amplifier drive, pass gate, power good,
  // pass drain capacitance
  electrical bias, good, share, drive, gate, pg, drain;

  // ---- divider and trim ---------------------------------------------------------
  parameter real divider_ratio    = 0.5        from (0:1);   // VFB / VOUT, code 0
  parameter real divider_step     = -1.4e-3;                  // ratio per code
  parameter real divider_res      = 250e3      from (0:inf);

  // ---- pass device and sense ----------------------------------------------------
  // The card is fitted at one corner, so its temperature is a parameter and the
  // simulator's own is not used.
  parameter real fit_temp         = 27         from (-273.15:inf); // C
  parameter real pass_vth         = 0.75;
  parameter real pass_beta        = 0.08       from (0:inf);  // A/V^2
  parameter real pass_slope       = 1.4        from (0.5:5);  // subthreshold n
  parameter real pass_lambda      = 0.05       from [0:inf);  // 1/V
  parameter real sense_ratio      = 1000       from (0:inf);
  parameter real gate_cap         = 12e-12     from (0:inf);
  parameter real drain_cap        = 5e-12      from (0:inf);
  parameter real drain_res        = 1          from (0:inf);

  // ---- current limit: a follower clamp under the drive, folding back --------
  parameter real clamp_floor      = 2.3;                      // drive where the clamp has clamp_conductance, VIN = fit_vin
  parameter real clamp_conductance = 1e-6      from (0:inf);  // on the 1 pF drive node, A/V
  parameter real clamp_slope      = 0.035      from (0:inf);  // V per e-fold of clamp current
  parameter real fold_shift       = 0.05;                     // floor raised at VOUT = 0
  parameter real fold_vout        = 0.8        from (0:inf);  // VOUT where the floor is lowest

  // ---- amplifier against x = ln(filtered sense / 1 uA) -----------------------
  parameter real share_tau        = 30e-6      from (0:inf);
  parameter real share_min        = -3.0;                     // fitted range of x
  parameter real share_max        = 3.5;
  parameter real offset0          = 0;                        // V at VFB, cubic in x
  parameter real offset1          = 0;
  parameter real offset2          = 0;
  parameter real offset3          = 0;
  parameter real offset_vin       = 0;                        // V of offset per V of VIN
  parameter real fit_vin          = 3.3;
  parameter real gain0            = 6.0;                      // ln of VFB-to-gate gain, quadratic in x
  parameter real gain1            = 0;
  parameter real gain2            = 0;
  parameter real pole0            = 14.0;                     // ln of amplifier pole in Hz, quadratic in x
  parameter real pole1            = 0;
  parameter real pole2            = 0;
  parameter real drive_ref        = 2.0;                      // gate at zero input, VIN = fit_vin
  parameter real supply_track     = 1          from [0:1];    // share of VIN the drive follows
  parameter real most_light       = 1e-6       from (0:inf);  // largest drive current, lightest load
  parameter real most_full        = 10e-6      from (0:inf);  // and at full load

  // ---- follower against y = ln(unfiltered sense current / 1 uA) -------------
  parameter real follower0        = 15.0;                     // ln of gate pole in Hz, quadratic in y
  parameter real follower1        = 0;
  parameter real follower2        = 0;
  parameter real pull_up_floor    = 8e-6       from (0:inf);
  parameter real pull_up_share    = 2.56       from [0:inf);  // times the sense current

  // ---- supply current -----------------------------------------------------------
  parameter real quiescent        = 45e-6      from [0:inf);
  parameter real quiescent_share  = 5.0        from [0:inf);  // times the filtered sense current
  parameter real off_current      = 0.2e-6     from [0:inf);

  // ---- enables, clamps, power good ----------------------------------------------
  parameter real vin_min          = 2.0;                      // VIN where the bias starts
  parameter real bias_tau         = 2e-6       from (0:inf);
  parameter real good_tau         = 4e-6       from (0:inf);
  parameter real clamp_res        = 200        from (0:inf);
  parameter real discharge_res    = 1.1e3      from (0:inf);
  parameter real good_rise        = 0.96;                     // of the target
  parameter real good_fall        = 0.93;
  parameter real good_delay       = 1e-6       from (0:inf);
  parameter real output_res       = 1e3        from (0:inf);

  real vddd, en_bias, en_amp, en_gate, vin_ok, biased, bias_good, amp_on, released;
  real code, ratio, vfb, target;
  real thermal, vsg, vsd, z, veff, channel, dropout, clamp_level, clamp, pass_current, sense, share_ua;
  real x, y, offset, gain, gm, go, most, vd, drive_rest;
  real gate_pole, gm_follow, follow, pull_up;
  real good_now, threshold;

  // tanh's derivative overflows to NaN far from zero, so its argument is clipped
  analog function real smooth_step;
    input v;
    real v;
    smooth_step = 0.5 * (1 + tanh(min(max(v, -20), 20)));
  endfunction

  // Polynomial in v over the fitted range, carried on by its tangent for up to
  // 1.5 beyond either end and flat past that.
  analog function real curve;
    input v, low, high, c0, c1, c2, c3, c4, c5;
    real v, low, high, c0, c1, c2, c3, c4, c5, inside, reach;
    begin
      reach  = min(max(v, low - 1.5), high + 1.5);
      inside = min(max(v, low), high);
      curve  = c0 + inside * (c1 + inside * (c2 + inside * (c3 + inside * (c4 + inside * c5))))
             + (reach - inside) * (c1 + inside * (2 * c2 + inside * (3 * c3 + inside * (4 * c4 + inside * 5 * c5))));
    end
  endfunction

  analog function real logic;
    input v, supply;
    real v, supply;
    logic = smooth_step((v - 0.5 * supply) / 0.03);
  endfunction

  analog function real clip;
    input v, low, high;
    real v, low, high;
    clip = min(max(v, low), high);
  endfunction

  analog begin
    // ---- enables ----------------------------------------------------------------
    vddd     = max(V(VDDD, VSS), 0.2);
    en_bias  = logic(V(BIAS_EN, VSS), vddd);
    en_amp   = logic(V(AMP_EN, VSS), vddd);
    en_gate  = logic(V(GATE_EN, VSS), vddd);
    vin_ok   = smooth_step((V(VIN, VSS) - vin_min) / 0.05);

    // bias settles with bias_tau; bias good follows once it is up, and drops at once
    I(bias) <+ V(bias) - en_bias * vin_ok;
    I(bias) <+ ddt(bias_tau * V(bias));
    biased    = smooth_step((V(bias) - 0.95) / 0.01) * en_bias;
    I(good) <+ (V(good) - biased) * (biased > V(good) ? 1 : 100);
    I(good) <+ ddt(good_tau * V(good));
    bias_good = smooth_step((V(good) - 0.5) / 0.02);
    amp_on    = en_amp * V(bias);
    released  = en_gate * bias_good;

    // ---- divider and trim -------------------------------------------------------
    code   = logic(V(TRIM0, VSS), vddd) + 2 * logic(V(TRIM1, VSS), vddd)
           + 4 * logic(V(TRIM2, VSS), vddd) + 8 * logic(V(TRIM3, VSS), vddd);
    ratio  = divider_ratio + divider_step * code;
    vfb    = ratio * V(VOUT, VSS);
    target = V(VREF, VSS) / ratio;
    I(VOUT, VSS) <+ V(VOUT, VSS) / divider_res;

    // ---- pass device ------------------------------------------------------------
    vsg     = V(VIN, gate);
    vsd     = V(VIN, VOUT);
    thermal = `P_K * (fit_temp + 273.15) / `P_Q;
    z       = (vsg - pass_vth) / (2 * pass_slope * thermal);
    veff    = 2 * pass_slope * thermal * (z > 40 ? z : ln(1 + exp(z)));
    dropout = 2 * smooth_step(vsd / 0.05) - 1;
    channel = pass_beta * veff * veff * (1 + pass_lambda * abs(vsd));
    pass_current = channel * dropout;
    I(VIN, VOUT) <+ pass_current;
    I(VOUT, drain) <+ V(VOUT, drain) / drain_res;
    I(drain) <+ ddt(drain_cap * V(drain));

    // ---- sense device and the share filter --------------------------------------
    sense    = max(pass_current, 0) / sense_ratio;
    share_ua = max(V(share), 1e-3);
    I(share) <+ V(share) - sense * 1e6;
    I(share) <+ ddt(share_tau * V(share));

    // ---- error amplifier ----------------------------------------------------------
    // Gain, pole, offset and largest current follow the filtered tail and sink
    // shares (x), so after a load step the amplifier keeps its old bias for the
    // filter's time. Only the follower follows the unfiltered current (y).
    x      = ln(share_ua);
    y      = ln(max(sense * 1e6, 1e-3));
    offset = curve(x, share_min, share_max, offset0, offset1, offset2, offset3, 0, 0)
           + offset_vin * (V(VIN, VSS) - fit_vin);
    gain   = exp(curve(x, share_min, share_max, gain0, gain1, gain2, 0, 0, 0));

    // drive is the gate the amplifier asks for, on a 1 pF node. It follows VIN
    // by supply_track, as the amplifier's PMOS load and the follower's pull-up
    // hang from VIN and its sinks from VSS. After a load step the clamp below
    // holds it until the shares have followed.
    gm     = `M_TWO_PI * 1e-12 * exp(curve(x, share_min, share_max, gain0 + pole0, gain1 + pole1, gain2 + pole2, 0, 0, 0));
    go     = gm / gain;
    most   = most_light * pow(most_full / most_light, clip((x - share_min) / (share_max - share_min), -0.5, 1.5));
    vd     = V(VREF, VSS) + offset - vfb;
    drive_rest = (1 - amp_on) * V(VIN, VSS) + amp_on * (drive_ref + supply_track * (V(VIN, VSS) - fit_vin));
    I(drive) <+ amp_on * most * (2 * smooth_step(gm * vd / most) - 1);
    I(drive) <+ (V(drive) - drive_rest) * (amp_on * go + (1 - amp_on) * 1e-9);
    I(drive, VIN) <+ ddt(supply_track * 1e-12 * V(drive, VIN));
    I(drive) <+ ddt((1 - supply_track) * 1e-12 * V(drive));

    // The limit's follower clamp sources into the drive below its floor. It is
    // exponential, so it already loads the drive near full load (the gain's fall
    // at the top of the range) and stops the drive a little lower under overload.
    clamp_level = V(VIN, VSS) - (fit_vin - clamp_floor) + fold_shift * (1 - clip(V(VOUT, VSS) / fold_vout, 0, 1));
    clamp = clamp_conductance * clamp_slope * limexp((clamp_level - V(drive)) / clamp_slope);
    I(drive) <+ -amp_on * clamp;
    I(drive) <+ (1 - released) * V(drive, VIN) / clamp_res;
    I(drive) <+ 1e-3 * (max(V(drive, VIN), 0) + min(V(drive, VSS), 0));

    // ---- follower onto the pass gate; its pull-up is the bias current ---------
    gate_pole = exp(curve(y, share_min, share_max, follower0, follower1, follower2, 0, 0, 0));
    gm_follow = `M_TWO_PI * gate_pole * gate_cap;
    pull_up   = max(V(bias), 0) * (pull_up_floor + pull_up_share * sense) + 1e-9;
    follow    = gm_follow * V(drive, gate);
    if (follow > 0)
      follow = pull_up * (2 * smooth_step(follow / pull_up) - 1);
    I(gate) <+ -follow;
    I(gate, VIN) <+ ddt(gate_cap * V(gate, VIN));
    I(gate) <+ (1 - released) * V(gate, VIN) / clamp_res;
    I(gate) <+ 1e-2 * (max(V(gate, VIN), 0) + min(V(gate, VSS), 0));

    // ---- output discharge while GATE_EN is low ----------------------------------
    I(VOUT, VSS) <+ (1 - en_gate) * V(VOUT, VSS) / discharge_res;

    // ---- supply current ---------------------------------------------------------
    I(VIN, VSS) <+ V(bias) * (quiescent + quiescent_share * share_ua * 1e-6) + off_current;

    // ---- power good, with the comparator's hysteresis ---------------------------
    threshold = good_rise - (good_rise - good_fall) * V(pg);
    good_now  = smooth_step((V(VOUT, VSS) / target - threshold) / 0.002) * bias_good;
    I(pg) <+ V(pg) - good_now;
    I(pg) <+ ddt(good_delay * V(pg));
    I(PGOOD, VSS) <+ (V(PGOOD, VSS) - vddd * V(pg)) / output_res;
  end
endmodule
