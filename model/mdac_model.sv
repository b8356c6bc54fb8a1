// Real-number analog stage: capacitor pairs, op-amp settling, comparators and decision capture.
`timescale 1ns/1ps
module mdac_model (
  input  logic clk,
  input  logic track,              // the phase that ends at this rising edge tracked
  input  logic sel,              // 1: pair A was around the op-amp
  input  logic vin_select,             // comparators on VIN (1) or on the op-amp output (0)
  input  logic force_n,             // 0: the decision of this strobe is forced
  input  logic force_high_n,
  input  logic force_low_n,
  input  real  vin,              // VINP - VINN (V)
  output logic decision_high,
  output logic decision_low
);
  // PARAMETERS
  real vref;                     // REFP - REFN at the pins (V)
  real gain_a, gain_b;           // interstage gain at zero output
  real dac_a, dac_b;             // DAC step of each pair (V)
  real delta_a, delta_b;         // D = 0 level of each pair (V)
  real kappa_a, kappa_b;         // coupling of the output held while the pair sampled
  real resid_a_c0, resid_a_c2, resid_a_c3;
  real resid_b_c0, resid_b_c2, resid_b_c3;
  real offset_hi_mv, offset_lo_mv;
  real crossover_mhz, phase_margin_deg, slew_v_per_us, gap_ns;
  real swing_v;                  // largest differential output of the op-amp (V)
  real noise_uv;                 // rms per sample, referred to the stage input
  integer seed;

  localparam int NPARAM = 24;

  function automatic string param_name(input int k);
    case (k)
      0: return "vref";            1: return "gain_a";          2: return "gain_b";
      3: return "dac_a";           4: return "dac_b";
      5: return "resid_a_c0";      6: return "resid_a_c2";      7: return "resid_a_c3";
      8: return "resid_b_c0";      9: return "resid_b_c2";      10: return "resid_b_c3";
      11: return "offset_hi_mv";   12: return "offset_lo_mv";   13: return "crossover_mhz";
      14: return "phase_margin_deg"; 15: return "slew_v_per_us"; 16: return "gap_ns";
      17: return "noise_uv";       18: return "seed";
      19: return "delta_a";        20: return "delta_b";        21: return "swing_v";
      22: return "kappa_a";        23: return "kappa_b";
      default: return "";
    endcase
  endfunction

  task automatic assign_param(input int k, input real value);
    case (k)
      0: vref = value;             1: gain_a = value;           2: gain_b = value;
      3: dac_a = value;            4: dac_b = value;
      5: resid_a_c0 = value;       6: resid_a_c2 = value;       7: resid_a_c3 = value;
      8: resid_b_c0 = value;       9: resid_b_c2 = value;       10: resid_b_c3 = value;
      11: offset_hi_mv = value;    12: offset_lo_mv = value;    13: crossover_mhz = value;
      14: phase_margin_deg = value; 15: slew_v_per_us = value;  16: gap_ns = value;
      17: noise_uv = value;        18: seed = integer'(value);
      19: delta_a = value;         20: delta_b = value;         21: swing_v = value;
      22: kappa_a = value;         23: kappa_b = value;
    endcase
  endtask

  // PARAMETER FILE
  string  file_name, line, name, text;
  integer fd, n, k, found;
  real    value;
  logic [NPARAM-1:0] seen;
  initial begin
    if (!$value$plusargs("model_params:%s", file_name))
      $fatal(1, "mdac_model: no +model_params:FILE");
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "mdac_model: cannot read %s", file_name);
    seen = '0;
    while (!$feof(fd)) begin
      line = "";
      n    = $fgets(line, fd);
      if (n <= 0) break;
      text = line;
      for (k = 0; k < line.len(); k++)
        if (line.substr(k, k) == "#") begin
          text = line.substr(0, k - 1);
          break;
        end
      name = "";
      n    = $sscanf(text, "%s", name);
      if (n != 1 || name == "") continue;
      n = $sscanf(text, "%s %g", name, value);
      if (n != 2) $fatal(1, "mdac_model: garbled line in %s: %s", file_name, line);
      found = -1;
      for (k = 0; k < NPARAM; k++) if (param_name(k) == name) found = k;
      if (found < 0) $fatal(1, "mdac_model: unknown parameter %s in %s", name, file_name);
      if (seen[found]) $fatal(1, "mdac_model: parameter %s given twice", name);
      seen[found] = 1'b1;
      assign_param(found, value);
    end
    $fclose(fd);
    for (k = 0; k < NPARAM; k++)
      if (!seen[k]) $fatal(1, "mdac_model: %s has no parameter %s", file_name, param_name(k));
  end

  // NOISE
  // One Gaussian draw per sample, in volts.
  function automatic real noise();
    if (noise_uv == 0.0) return 0.0;
    return noise_uv * 1e-6 * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // STATIC RESIDUE
  // y = G x - D dac + delta [D = 0], f = y + c0 + c2 y^2 + c3 y^3, r = f + kappa (held - r) with
  // held the output while the pair sampled.
  function automatic real residue(input real x, input integer d, input bit pair_b, input real held);
    real y, f;
    if (pair_b) begin
      y = gain_b * x - d * dac_b + (d == 0 ? delta_b : 0.0);
      f = y + resid_b_c0 + resid_b_c2 * y * y + resid_b_c3 * y * y * y;
      return (f + kappa_b * held) / (1.0 + kappa_b);
    end
    y = gain_a * x - d * dac_a + (d == 0 ? delta_a : 0.0);
    f = y + resid_a_c0 + resid_a_c2 * y * y + resid_a_c3 * y * y * y;
    return (f + kappa_a * held) / (1.0 + kappa_a);
  endfunction

  // SETTLING
  // Loop L(s) = K / (s (1 + s/p2)) with unity gain at the crossover and the phase margin given;
  // normalised error of its closed-loop step response after time t (s).
  function automatic real step_error(input real t);
    real wc, p2, kk, wn, zeta, wd, s1, s2;
    if (t <= 0.0) return 1.0;
    wc = 2.0 * 3.141592653589793 * crossover_mhz * 1e6;
    if (phase_margin_deg >= 89.999) return $exp(-wc * t);
    p2   = wc * $tan(phase_margin_deg * 3.141592653589793 / 180.0);
    kk   = wc * $sqrt(1.0 + (wc / p2) * (wc / p2));
    wn   = $sqrt(kk * p2);
    zeta = p2 / (2.0 * wn);
    if (zeta < 0.999) begin
      wd = wn * $sqrt(1.0 - zeta * zeta);
      return $exp(-zeta * wn * t) * ($cos(wd * t) + zeta / $sqrt(1.0 - zeta * zeta) * $sin(wd * t));
    end
    if (zeta < 1.001) return (1.0 + wn * t) * $exp(-wn * t);
    s1 = -wn * (zeta - $sqrt(zeta * zeta - 1.0));
    s2 = -wn * (zeta + $sqrt(zeta * zeta - 1.0));
    return (s2 * $exp(s1 * t) - s1 * $exp(s2 * t)) / (s2 - s1);
  endfunction

  // Output after the amplify time t (s), from start towards target: a step larger than the
  // linear range SR/wc slews down to it, and the rest settles linearly.
  function automatic real settle(input real start, input real target, input real t);
    real step, linear, sr, t_slew, sign;
    step   = target - start;
    sign   = step < 0.0 ? -1.0 : 1.0;
    sr     = slew_v_per_us * 1e6;
    linear = sr / (2.0 * 3.141592653589793 * crossover_mhz * 1e6);
    if (step * sign <= linear) return target - step * step_error(t);
    t_slew = (step * sign - linear) / sr;
    if (t_slew >= t) return start + sign * sr * t;
    return target - sign * linear * step_error(t - t_slew);
  endfunction

  // STAGE
  real    sample_a = 0.0, sample_b = 0.0;  // what each pair holds, as a stage input (V)
  real    held_a = 0.0, held_b = 0.0;      // output while each pair sampled (V)
  real    out = 0.0;                       // op-amp output (V)
  integer dac = 0;                         // decision on the amplifying pair's DAC
  real    last_edge = -1.0, period = 100.0;
  real    compared;
  bit     high, low;

  initial begin
    decision_high = 1'b0;
    decision_low  = 1'b0;
  end

  always @(posedge clk) begin
    if (last_edge >= 0.0) period = $realtime - last_edge;
    last_edge = $realtime;

    // the phase that ends: the tracking pair samples VIN and the other holds the output, or the
    // amplifying pair settles and the other samples its residue
    if (track) begin
      if (sel) begin
        out      = sample_a;
        sample_b = vin + noise();
        held_b   = out;
      end else begin
        out      = sample_b;
        sample_a = vin + noise();
        held_a   = out;
      end
    end else begin
      out = settle(out, residue(sel ? sample_a : sample_b, dac, !sel, sel ? held_a : held_b),
                   (period - gap_ns) * 1e-9);
      if (out > swing_v) out = swing_v;
      if (out < -swing_v) out = -swing_v;
      if (sel) begin
        sample_b = out + noise();
        held_b   = out;
      end else begin
        sample_a = out + noise();
        held_a   = out;
      end
    end

    // strobe, forced-decision mux and capture: the captured value drives the next DAC
    compared = vin_select ? vin : out;
    if (!force_n) begin
      high = !force_high_n;
      low  = !force_low_n;
    end else begin
      high = compared > vref / 4.0 + offset_hi_mv * 1e-3;
      low  = compared < -vref / 4.0 + offset_lo_mv * 1e-3;
    end
    dac = high ? 1 : (low ? -1 : 0);
    decision_high <= high;
    decision_low  <= low;
  end
endmodule
