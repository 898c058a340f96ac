// ============================================================================
// cuprix_vco.va: behavioural model of the Cuprix VCO macro
// ============================================================================
// Continuous-time only (OpenVAF): no cross, timer, transition, idtmod or absdelay.
// The defaults are one model bench run at typ on the extracted core, for a standalone
// instance. Benches use the set that the bench writes for each corner (model_<corner>.params
// in its run folder; model/cuprix_typ.params is generated from the typ one).

`include "constants.vams"
`include "disciplines.vams"

// The bank code is declared [0:2], so code[0] is its MSB: OpenVAF orders a bus's terminals
// by rising index whatever the declaration, and the netlists connect code2 code1 code0.
module cuprix_vco(avdd, vss, vtune, band, code, bias_en, core_en, outp, outn);
  inout avdd, vss, vtune, band, bias_en, core_en, outp, outn;
  inout [0:2] code;
  electrical avdd, vss, vtune, band, bias_en, core_en, outp, outn;
  electrical [0:2] code;
  electrical env, phase;

  // ---- Coil sections, series L and R at 2.3 GHz (lo) and 5.5 GHz (hi) ----
  parameter real l1_lo         = 1.066e-09  from (0:inf);     // each L1 section, H
  parameter real r1_lo         = 1.285      from [0:inf);     // ohm
  parameter real l1_hi         = 1.063e-09  from (0:inf);
  parameter real r1_hi         = 3.063      from [0:inf);
  parameter real l2            = 3.741e-09  from (0:inf);     // each L2 section, low band
  parameter real r2            = 4.509      from [0:inf);

  // ---- Between the taps ----
  parameter real cla           = 3.094e-13  from (0:inf);     // each tap to ground, low band (la's term), F
  parameter real lsw           = 2e-10      from [0:inf);     // high band: the feeds, H
  parameter real csw           = 6.043e-12  from (0:inf);     // the blocking capacitors in series, F
  parameter real rsw           = 3.618      from [0:inf);     // the switch and the feeds, ohm

  // ---- Tank capacitance, differential: code 7 and the varactor at vvar ----
  parameter real cfloor_lo     = 3.204e-13  from (0:inf);     // F
  parameter real cfloor_hi     = 3.195e-13  from (0:inf);
  parameter real cunit_lo      = 2.81e-14   from [0:inf);     // one bank unit, F
  parameter real cunit_hi      = 2.729e-14  from [0:inf);
  parameter real dcvar_lo      = 3.554e-14  from [0:inf);     // half the varactor's swing of capacitance, F
  parameter real dcvar_hi      = 3.531e-14  from [0:inf);
  parameter real vvar_lo       = 0.664      from (-inf:inf);  // vtune at the middle of its range, V
  parameter real vvar_hi       = 0.664      from (-inf:inf);
  parameter real wvar_lo       = 0.3618     from (0:inf);     // vtune's width of the range, V
  parameter real wvar_hi       = 0.3618     from (0:inf);

  // ---- Swing ----
  parameter real itail_lo      = 0.001121   from [0:inf);     // tail current, A
  parameter real itail_hi      = 0.00203    from [0:inf);
  parameter real amax_lo       = 1.425      from (0:inf);     // swing where the supply limits it, V peak diff
  parameter real amax_hi       = 1.654      from (0:inf);
  parameter real gbuf_lo       = 0.7956     from [0:inf);     // buffer output over tank swing, on its load
  parameter real gbuf_hi       = 0.714      from [0:inf);
  parameter real vcm_out       = 0.7699     from (-inf:inf);  // buffer output common mode, V

  // ---- Envelope ----
  parameter real tau_start_lo  = 3.446e-10  from (0:inf);     // growth on the coils' noise, bias up, e-folding, s
  parameter real tau_start_hi  = 1.469e-10  from (0:inf);
  parameter real tau_settle_lo = 1.682e-10  from (0:inf);     // last approach to the settled swing, s
  parameter real tau_settle_hi = 4.403e-11  from (0:inf);
  parameter real tau_off       = 1.229e-09  from (0:inf);     // collapse once an enable falls, s
  parameter real aseed         = 1.855e-05  from (0:inf);     // swing that the coils' noise starts it from, V

  // ---- Supply current ----
  parameter real ioff          = 1.277e-08  from [0:inf);     // powered down, A
  parameter real ibias         = 0.001027   from [0:inf);     // bias_en alone, A
  parameter real irun_lo       = 0.002337   from [0:inf);     // core running, A
  parameter real irun_hi       = 0.003594   from [0:inf);

  parameter real vlogic        = 0.02       from (0:inf);     // width of the logic thresholds, V

  (* desc = "target frequency", units = "Hz" *)               real freq;
  (* desc = "settled tank swing", units = "V" *)              real aset;
  (* desc = "tank swing now", units = "V" *)                  real atank;
  (* desc = "buffer output now", units = "V" *)               real aout;
  (* desc = "tank parallel resistance", units = "Ohm" *)      real rtank;

  real half, sband, sbias, score, son, n, vt;
  real c, l1, r1, ar, ax, br, bx, mr, mx, nr, nx, dr, dx, den, zr, zx, w;
  real qa, qb, qc, qs, f_lo, f_hi, rp_lo, rp_hi, ai, a_lo, a_hi;
  real gain, tau_start, tau_settle, ratio, p, rate, irun;
  integer hb, k;

  analog begin
    // Logic pins, thresholds at avdd/2
    half  = 0.5 * V(avdd, vss);
    sband = 0.5 * (1 + tanh((V(band, vss) - half) / vlogic));
    sbias = 0.5 * (1 + tanh((V(bias_en, vss) - half) / vlogic));
    score = 0.5 * (1 + tanh((V(core_en, vss) - half) / vlogic));
    son   = sbias * score;
    n = 4 * 0.5 * (1 + tanh((V(code[0], vss) - half) / vlogic))
      + 2 * 0.5 * (1 + tanh((V(code[1], vss) - half) / vlogic))
      +     0.5 * (1 + tanh((V(code[2], vss) - half) / vlogic));
    vt = V(vtune, vss);

    // Each band's resonance. The branch from tp to tn is 2 L1 in series with 2 L2, and
    // across the L2 pair sits la's capacitance (low band) or the switch path (high band).
    // It oscillates where w C (R^2 + X^2) = X for the branch's R + jX.
    for (hb = 0; hb < 2; hb = hb + 1) begin
      if (hb == 0) begin
        c  = cfloor_lo + (7 - n) * cunit_lo + dcvar_lo * tanh((vt - vvar_lo) / wvar_lo);
        l1 = l1_lo;
        r1 = r1_lo;
        // Lossless start: 1/w^2 = C (2 L1 + 2 L2 / (1 - w^2 L2 Cla))
        qa = 2 * l1 * c;
        qb = 2 * l2 * c;
        qc = l2 * cla;
        qs = qa + qb + qc;
        w  = sqrt((qs - sqrt(qs * qs - 4 * qa * qc)) / (2 * qa * qc));
      end else begin
        c  = cfloor_hi + (7 - n) * cunit_hi + dcvar_hi * tanh((vt - vvar_hi) / wvar_hi);
        l1 = l1_hi;
        r1 = r1_hi;
        w  = 1 / sqrt(2 * l1 * c);
      end
      for (k = 0; k < 10; k = k + 1) begin
        ar = 2 * r1;
        ax = 2 * w * l1;
        br = 2 * r2;
        bx = 2 * w * l2;
        if (hb == 0) begin
          mr = 0;
          mx = -2 / (w * cla);
        end else begin
          mr = rsw;
          mx = w * lsw - 1 / (w * csw);
        end
        // L2 pair parallel to the middle path
        nr  = br * mr - bx * mx;
        nx  = br * mx + bx * mr;
        dr  = br + mr;
        dx  = bx + mx;
        den = dr * dr + dx * dx;
        zr  = ar + (nr * dr + nx * dx) / den;
        zx  = ax + (nx * dr - nr * dx) / den;
        w   = sqrt(w * zx / (c * (zr * zr + zx * zx)));
      end
      if (hb == 0) begin
        f_lo  = w / (2 * `M_PI);
        rp_lo = (zr * zr + zx * zx) / zr;
      end else begin
        f_hi  = w / (2 * `M_PI);
        rp_hi = (zr * zr + zx * zx) / zr;
      end
    end

    // Settled swing: the tail's fundamental into the tank, limited by the supply
    ai   = 4 / `M_PI * itail_lo * rp_lo;
    a_lo = ai * amax_lo / sqrt(ai * ai + amax_lo * amax_lo);
    ai   = 4 / `M_PI * itail_hi * rp_hi;
    a_hi = ai * amax_hi / sqrt(ai * ai + amax_hi * amax_hi);

    freq  = f_lo + sband * (f_hi - f_lo);
    rtank = rp_lo + sband * (rp_hi - rp_lo);
    aset  = a_lo + sband * (a_hi - a_lo);
    gain  = gbuf_lo + sband * (gbuf_hi - gbuf_lo);
    tau_start  = tau_start_lo + sband * (tau_start_hi - tau_start_lo);
    tau_settle = tau_settle_lo + sband * (tau_settle_hi - tau_settle_lo);

    // Envelope (swing, V): Richards growth, e-folding tau_start from rest and tau_settle
    // at the end; collapse with tau_off once either enable falls.
    atank = max(V(env), 0);
    ratio = max(atank, 1e-12) / aset;
    p     = tau_start / tau_settle;
    rate  = son * ((atank + aseed) / tau_start * (1 - pow(ratio, p)))
          - (1 - son) * V(env) / tau_off;
    I(env) <+ ddt(V(env)) * 1e-12 - rate * 1e-12;

    // Phase in cycles
    V(phase) <+ idt(freq, 0);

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
    I(code[0], vss) <+ 1e-12 * V(code[0], vss);
    I(code[1], vss) <+ 1e-12 * V(code[1], vss);
    I(code[2], vss) <+ 1e-12 * V(code[2], vss);
  end
endmodule
