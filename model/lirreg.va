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

  // states: bias, bias good, filtered share, amplifier drive, pass gate, power good
  electrical bias, good, share, drive, gate, pg;

  // ---- divider and trim ---------------------------------------------------------
  parameter real divider_ratio    = 0.5        from (0:1);   // VFB / VOUT, code 0
  parameter real divider_step     = -1.4e-3;                  // ratio per code
  parameter real divider_res      = 250e3      from (0:inf);

  // ---- pass device and sense ----------------------------------------------------
  parameter real pass_vth         = 0.75;
  parameter real pass_beta        = 0.08       from (0:inf);  // A/V^2
  parameter real pass_slope       = 1.4        from (0.5:5);  // subthreshold n
  parameter real pass_lambda      = 0.05       from [0:inf);  // 1/V
  parameter real sense_ratio      = 1000       from (0:inf);
  parameter real gate_cap         = 12e-12     from (0:inf);

  // ---- current limit and fold-back ----------------------------------------------
  parameter real limit            = 36e-3      from (0:inf);
  parameter real foldback         = 0.72       from (0:1];    // share of the limit at VOUT = 0
  parameter real fold_vout        = 0.8        from (0:inf);  // VOUT where the limit is whole

  // ---- amplifier against x = ln(filtered sense current / 1 uA) ----------------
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
  parameter real drive_ref        = 2.0;                      // gate at zero input
  parameter real input_range      = 0.1        from (0:inf);  // V, amplifier's linear input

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
  real vsg, vsd, z, veff, channel, dropout, ceiling, overload, pass_current, sense, share_ua;
  real x, y, offset, gain, pole, gm, go, vd, drive_rest;
  real gate_pole, gm_follow, follow, pull_up;
  real good_now, threshold;

  // tanh's derivative overflows to NaN far from zero, so its argument is clipped
  analog function real smooth_step;
    input v;
    real v;
    smooth_step = 0.5 * (1 + tanh(min(max(v, -20), 20)));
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

    // ---- pass device, with the limit folding back as VOUT falls ---------------
    vsg     = V(VIN, gate);
    vsd     = V(VIN, VOUT);
    z       = (vsg - pass_vth) / (2 * pass_slope * $vt);
    veff    = 2 * pass_slope * $vt * (z > 40 ? z : ln(1 + exp(z)));
    dropout = 2 * smooth_step(vsd / (0.5 * veff + 0.05)) - 1;
    channel = pass_beta * veff * veff * (1 + pass_lambda * abs(vsd));
    ceiling = limit * (foldback + (1 - foldback) * clip(V(VOUT, VSS) / fold_vout, 0, 1));
    overload = channel / ceiling;
    pass_current = channel / sqrt(sqrt(1 + overload * overload * overload * overload)) * dropout;
    I(VIN, VOUT) <+ pass_current;

    // ---- sense device and the share filter --------------------------------------
    sense    = max(pass_current, 0) / sense_ratio;
    share_ua = max(V(share), 1e-3);
    I(share) <+ V(share) - sense * 1e6;
    I(share) <+ ddt(share_tau * V(share));

    // ---- error amplifier, gain and pole against the filtered share -------------
    x      = clip(ln(share_ua), share_min, share_max);
    offset = offset0 + x * (offset1 + x * (offset2 + x * offset3))
           + offset_vin * (V(VIN, VSS) - fit_vin);
    gain   = exp(gain0 + x * (gain1 + x * gain2));
    pole   = exp(pole0 + x * (pole1 + x * pole2));

    // drive is the gate the amplifier asks for, on a 1 pF node
    go     = `M_TWO_PI * pole * 1e-12;
    gm     = gain * go;
    vd     = V(VREF, VSS) + offset - vfb;
    drive_rest = amp_on * drive_ref + (1 - amp_on) * V(VIN, VSS);
    I(drive) <+ amp_on * gm * input_range * (2 * smooth_step(vd / input_range) - 1);
    I(drive) <+ (V(drive) - drive_rest) * (amp_on * go + (1 - amp_on) * 1e-9);
    I(drive) <+ ddt(1e-12 * V(drive));
    I(drive) <+ (1 - released) * V(drive, VIN) / clamp_res;

    // ---- follower onto the pass gate; its pull-up is the bias current ---------
    y         = clip(ln(max(sense * 1e6, 1e-3)), share_min, share_max);
    gate_pole = exp(follower0 + y * (follower1 + y * follower2));
    gm_follow = `M_TWO_PI * gate_pole * gate_cap;
    pull_up   = max(V(bias), 0) * (pull_up_floor + pull_up_share * sense) + 1e-9;
    follow    = gm_follow * V(drive, gate);
    if (follow > 0)
      follow = pull_up * (2 * smooth_step(follow / pull_up) - 1);
    I(gate) <+ -follow;
    I(gate) <+ ddt(gate_cap * V(gate));
    I(gate) <+ (1 - released) * V(gate, VIN) / clamp_res;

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
