// ============================================================================
// cuprix_vco.va: behavioural model of the Cuprix VCO macro
// ============================================================================
// Continuous-time only (OpenVAF): no cross, timer, transition, idtmod or absdelay.
// The defaults are the model bench's figures at typ on the extracted core; the model
// bench writes a parameter set for every corner (build/model/<corner>.params).

`include "constants.vams"
`include "disciplines.vams"

module cuprix_vco(avdd, vss, vtune, band, code, bias_en, core_en, outp, outn);
  inout avdd, vss, vtune, band, bias_en, core_en, outp, outn;
  inout [2:0] code;
  electrical avdd, vss, vtune, band, bias_en, core_en, outp, outn;
  electrical [2:0] code;
  electrical env, phase, lag;

  // ---- Coils ----
  parameter real l1        = 1.07e-9  from (0:inf);     // each L1 section, H
  parameter real l2        = 3.76e-9  from (0:inf);     // each L2 section, H
  parameter real cla       = 0.5e-12  from [0:inf);     // each tap to ground in the low band, F
  parameter real lsw       = 0.5e-9   from (0:inf);     // the switch path across both L2, net, H
  parameter real q_lo      = 8.0      from (0:inf);     // tank's loaded Q, low band
  parameter real q_hi      = 8.0      from (0:inf);     // tank's loaded Q, high band

  // ---- Tank capacitance, differential ----
  parameter real cfloor_lo = 0.30e-12 from [0:inf);     // code 0 without the varactor, F
  parameter real cfloor_hi = 0.30e-12 from [0:inf);
  parameter real cunit_lo  = 30e-15   from [0:inf);     // one bank unit, F
  parameter real cunit_hi  = 30e-15   from [0:inf);
  parameter real cvar_lo   = 0.20e-12 from [0:inf);     // varactor at vvar_mid, real swing
  parameter real cvar_hi   = 0.20e-12 from [0:inf);
  parameter real dcvar_lo  = 0.05e-12 from [0:inf);     // half its range over vtune
  parameter real dcvar_hi  = 0.05e-12 from [0:inf);
  parameter real vvar_lo   = 0.6      from (-inf:inf);  // vtune at the middle of the range, V
  parameter real vvar_hi   = 0.6      from (-inf:inf);
  parameter real wvar_lo   = 0.4      from (0:inf);     // vtune's width of the range, V
  parameter real wvar_hi   = 0.4      from (0:inf);

  // ---- Amplitude ----
  parameter real itail_lo  = 2.0e-3   from [0:inf);     // tail current, A
  parameter real itail_hi  = 3.0e-3   from [0:inf);
  parameter real amax_lo   = 1.2      from (0:inf);     // swing where the supply limits it, V peak diff
  parameter real amax_hi   = 1.2      from (0:inf);
  parameter real gbuf_lo   = 0.8      from [0:inf);     // buffer output over tank swing, on its load
  parameter real gbuf_hi   = 0.6      from [0:inf);
  parameter real vcm_out   = 0.6      from (-inf:inf);  // buffer output common mode, V

  // ---- Envelope time constants ----
  parameter real tau_start = 8e-9     from (0:inf);     // growth from rest, e-folding, s
  parameter real tau_settle = 15e-9   from (0:inf);     // last approach to the settled swing, s
  parameter real tau_off   = 2e-9     from (0:inf);     // collapse when the core is disabled, s
  parameter real tau_band  = 20e-9    from (0:inf);     // blocking capacitors after a band change, s
  parameter real dfband    = 0.0      from (-1:1);      // frequency error just after a band change
  parameter real aseed     = 1e-4     from (0:inf);     // swing the coils' noise starts it from, V

  // ---- Supply current ----
  parameter real ioff      = 0.5e-6   from [0:inf);     // powered down, A
  parameter real ibias     = 0.3e-3   from [0:inf);     // bias_en alone, A
  parameter real irun_lo   = 3.0e-3   from [0:inf);     // running, A
  parameter real irun_hi   = 4.0e-3   from [0:inf);

  parameter real vlogic    = 0.02     from (0:inf);     // width of the logic thresholds, V

  (* desc = "target frequency", units = "Hz" *)        real freq;
  (* desc = "settled tank swing", units = "V" *)       real aset;
  (* desc = "tank swing now", units = "V" *)           real atank;
  (* desc = "buffer output now", units = "V" *)        real aout;

  real half, sband, sbias, score, son, n, vt;
  real cvar, ctank, lhigh, a, b, c, s, x, flo, fhi, f;
  real rp, ai, am, lo_amp, hi_amp, aseto, gain, p, rate, ratio, irun;

  analog begin
    // Logic pins, thresholds at avdd/2
    half  = 0.5 * V(avdd, vss);
    sband = 0.5 * (1 + tanh((V(band, vss) - half) / vlogic));
    sbias = 0.5 * (1 + tanh((V(bias_en, vss) - half) / vlogic));
    score = 0.5 * (1 + tanh((V(core_en, vss) - half) / vlogic));
    son   = sbias * score;
    n = 4 * 0.5 * (1 + tanh((V(code[2], vss) - half) / vlogic))
      + 2 * 0.5 * (1 + tanh((V(code[1], vss) - half) / vlogic))
      +     0.5 * (1 + tanh((V(code[0], vss) - half) / vlogic));
    vt = V(vtune, vss);

    // Low band: L2 with la's term, 1/w^2 = C (2 L1 + 2 L2 / (1 - w^2 L2 Cla))
    cvar  = cvar_lo - dcvar_lo * tanh((vt - vvar_lo) / wvar_lo);
    ctank = cfloor_lo + n * cunit_lo + cvar;
    a = 2 * l1 * ctank;
    b = 2 * l2 * ctank;
    c = l2 * cla;
    s = a + b + c;
    if (c > 0)
      x = (s - sqrt(s * s - 4 * a * c)) / (2 * a * c);
    else
      x = 1 / (a + b);
    flo = sqrt(x) / (2 * `M_PI);
    rp  = q_lo * 2 * `M_PI * flo * (a + b) / ctank;
    ai  = 4 / `M_PI * itail_lo * rp;
    lo_amp = ai * amax_lo / sqrt(ai * ai + amax_lo * amax_lo);

    // High band: the switch path across both L2
    cvar  = cvar_hi - dcvar_hi * tanh((vt - vvar_hi) / wvar_hi);
    ctank = cfloor_hi + n * cunit_hi + cvar;
    lhigh = 2 * l1 + 2 * l2 * lsw / (2 * l2 + lsw);
    fhi = 1 / (2 * `M_PI * sqrt(lhigh * ctank));
    rp  = q_hi * 2 * `M_PI * fhi * lhigh;
    ai  = 4 / `M_PI * itail_hi * rp;
    hi_amp = ai * amax_hi / sqrt(ai * ai + amax_hi * amax_hi);

    // Band blend, and the blocking capacitors' settling after a band change
    I(lag) <+ ddt(V(lag)) * tau_band * 1e-3 + (V(lag) - sband) * 1e-3;
    freq = flo + sband * (fhi - flo);
    f    = freq * (1 + dfband * abs(sband - V(lag)));
    aset = lo_amp + sband * (hi_amp - lo_amp);
    gain = gbuf_lo + sband * (gbuf_hi - gbuf_lo);

    // Envelope (swing, V): Richards growth, e-folding tau_start from rest and tau_settle
    // at the end; collapse with tau_off once either enable falls.
    atank = max(V(env), 0);
    ratio = max(atank, 1e-12) / aset;
    p     = tau_start / tau_settle;
    rate  = son * ((atank + aseed) / tau_start * (1 - pow(ratio, p)))
          - (1 - son) * V(env) / tau_off;
    I(env) <+ ddt(V(env)) * 1e-12 - rate * 1e-12;

    // Phase in cycles
    V(phase) <+ idt(f, 0);

    // Buffer output on its load
    aout = gain * atank;
    V(outp, vss) <+ vcm_out + 0.5 * aout * sin(2 * `M_PI * V(phase));
    V(outn, vss) <+ vcm_out - 0.5 * aout * sin(2 * `M_PI * V(phase));

    // Supply current
    irun = irun_lo + sband * (irun_hi - irun_lo);
    I(avdd, vss) <+ ioff + sbias * ibias + son * irun;

    // Pins are gates: a small load keeps them defined when open
    I(vtune, vss)   <+ 1e-12 * V(vtune, vss);
    I(band, vss)    <+ 1e-12 * V(band, vss);
    I(bias_en, vss) <+ 1e-12 * V(bias_en, vss);
    I(core_en, vss) <+ 1e-12 * V(core_en, vss);
    I(code[2], vss) <+ 1e-12 * V(code[2], vss);
    I(code[1], vss) <+ 1e-12 * V(code[1], vss);
    I(code[0], vss) <+ 1e-12 * V(code[0], vss);
  end
endmodule
