// IMPROX front end: real-number model of its per-cycle equations (Icarus -g2012; not for synthesis).

`timescale 1ns / 1ps

module improx_model #(
    parameter string PARAMS = ""  // parameter file; "" = take it from +params=FILE
) (
    input  logic       P1,     // Ph1 rail switches
    input  logic       P3,     // Ph3 rail switches
    input  logic       P24,    // Ph2 and Ph4: bridge to SUM1
    input  logic       S2,     // OUT1 -> C_SP12 (V2)
    input  logic       S4,     // OUT1 -> C_SP11 (V4)
    input  logic       AMP,    // A1 joined to A2
    input  logic       R1,     // RST1
    input  logic       R2,     // RST2
    input  logic       S21,    // OUT2 -> C_SP21 (V21)
    input  logic       S22,    // OUT2 -> C_SP22 (V22)
    input  logic       PDA,    // analog power-down, 1 = off
    input  real        cx,     // electrode capacitance (F)
    input  logic [5:0] TRIM,   // bank code, n = 32*RANGE + TRIM
    input  logic [1:0] RANGE,
    input  logic [2:0] TEST,   // test bank code k: C_T(k) on SENSE beside cx
    input  logic       NOISE,  // 1 = draw the noise terms
    output real        vout    // held output (V)
);

  localparam real K_B = 1.380649e-23;  // J/K
  localparam int NFL_MAX = 12;

  // ------------------------------------------------------------------ parameters
  real vdda, temp_c, cbal0, cbal_lsb, vcm, tau_vcm, o1_rst, a1, a2, a3, out1_lo, out1_hi;
  real tau1, o2_rst, b0, b1, b2, b3, tau2, c0, c1, c2, c3, tau3, sig_amp, sig_rst, sig_hold;
  int n_fl;
  longint seed;
  real fl_tau[1:NFL_MAX], fl_sig[1:NFL_MAX];
  real ct[0:7];  // C_T(k) on SENSE for each code, as the test bank's block run gives them (F)

  // The named parameters in file order; fl_tau_K and fl_sig_K follow them.
  localparam int NNAMED = 37;
  localparam int NPAR = NNAMED + 2 * NFL_MAX;
  function automatic string pname(input int i);
    case (i)
      0: return "vdda";      1: return "temp_c";    2: return "cbal0";     3: return "cbal_lsb";
      4: return "vcm";       5: return "tau_vcm";   6: return "o1_rst";    7: return "a1";
      8: return "a2";        9: return "a3";        10: return "out1_lo";  11: return "out1_hi";
      12: return "tau1";     13: return "o2_rst";   14: return "b0";       15: return "b1";
      16: return "b2";       17: return "b3";       18: return "tau2";     19: return "c0";
      20: return "c1";       21: return "c2";       22: return "c3";       23: return "tau3";
      24: return "n_fl";     25: return "sig_amp";  26: return "sig_rst";  27: return "sig_hold";
      28: return "seed";
      29: return "ct_0";     30: return "ct_1";     31: return "ct_2";     32: return "ct_3";
      33: return "ct_4";     34: return "ct_5";     35: return "ct_6";     36: return "ct_7";
      default:
        if (i < NNAMED + NFL_MAX) return $sformatf("fl_tau_%0d", i - NNAMED + 1);
        else return $sformatf("fl_sig_%0d", i - NNAMED - NFL_MAX + 1);
    endcase
  endfunction

  function automatic int pindex(input string name);
    for (int i = 0; i < NPAR; i++) if (pname(i) == name) return i;
    return -1;
  endfunction

  string params_file;
  real pv[0:NPAR-1];
  bit seen[0:NPAR-1];

  function automatic bit is_integral(input real x);
    return x == real'($rtoi(x));
  endfunction

  // PARAMS, else +params=FILE: one "name value" a line, "#" a comment; a missing, unknown or
  // repeated name, or a value that does not parse whole or is out of range, ends the run.
  task automatic load_params();
    int fd, line_no, n, idx;
    string line, name, value, extra;
    real r;
    params_file = PARAMS;
    if (params_file == "" && !$value$plusargs("params=%s", params_file))
      $fatal(1, "improx_model: no parameter file (give +params=FILE)");
    fd = $fopen(params_file, "r");
    if (fd == 0) $fatal(1, "improx_model: cannot open parameter file %s", params_file);
    for (int i = 0; i < NPAR; i++) seen[i] = 1'b0;
    line_no = 0;
    while ($fgets(line, fd)) begin
      line_no++;
      // strip the comment and the line end
      for (int c = 0; c < line.len(); c++)
        if (line[c] == "#" || line[c] == 8'd10 || line[c] == 8'd13) begin
          line = line.substr(0, c - 1);
          break;
        end
      n = $sscanf(line, "%s %s %s", name, value, extra);
      if (n <= 0) continue;  // blank or comment line
      if (n != 2)
        $fatal(1, "improx_model: %s line %0d: want \"name value\", got \"%s\"", params_file,
               line_no, line);
      idx = pindex(name);
      if (idx < 0) $fatal(1, "improx_model: %s line %0d: unknown name %s", params_file, line_no,
                          name);
      if (seen[idx]) $fatal(1, "improx_model: %s line %0d: %s given twice", params_file,
                            line_no, name);
      if ($sscanf(value, "%f%s", r, extra) != 1 || r != r || r > 1.0e300 || r < -1.0e300)
        $fatal(1, "improx_model: %s line %0d: value of %s does not parse: %s", params_file,
               line_no, name, value);
      pv[idx] = r;
      seen[idx] = 1'b1;
    end
    $fclose(fd);
    for (int i = 0; i < NNAMED; i++)
      if (!seen[i]) $fatal(1, "improx_model: %s: parameter %s missing", params_file, pname(i));
    vdda = pv[0];     temp_c = pv[1];   cbal0 = pv[2];    cbal_lsb = pv[3];
    vcm = pv[4];      tau_vcm = pv[5];  o1_rst = pv[6];   a1 = pv[7];
    a2 = pv[8];       a3 = pv[9];       out1_lo = pv[10]; out1_hi = pv[11];
    tau1 = pv[12];    o2_rst = pv[13];  b0 = pv[14];      b1 = pv[15];
    b2 = pv[16];      b3 = pv[17];      tau2 = pv[18];    c0 = pv[19];
    c1 = pv[20];      c2 = pv[21];      c3 = pv[22];      tau3 = pv[23];
    sig_amp = pv[25]; sig_rst = pv[26]; sig_hold = pv[27];
    if (!is_integral(pv[24]) || pv[24] < 0 || pv[24] > NFL_MAX)
      $fatal(1, "improx_model: %s: n_fl must be an integer 0..%0d", params_file, NFL_MAX);
    n_fl = $rtoi(pv[24]);
    if (!is_integral(pv[28]) || pv[28] < 0 || pv[28] > 9.0e15)
      $fatal(1, "improx_model: %s: seed must be an integer 0..9e15", params_file);
    seed = $rtoi(pv[28]);
    // per code, not offset + bits: a bank whose bits slip is taken as its block run shows it
    for (int k = 0; k < 8; k++) begin
      ct[k] = pv[29 + k];
      if (ct[k] < 0.0 || ct[k] > 5.0e-12)
        $fatal(1, "improx_model: %s: ct_%0d = %g F is outside 0 .. 5 pF", params_file, k, ct[k]);
    end
    for (int k = 1; k <= NFL_MAX; k++) begin
      int it = NNAMED + k - 1, is = NNAMED + NFL_MAX + k - 1;
      if (k <= n_fl && !(seen[it] && seen[is]))
        $fatal(1, "improx_model: %s: n_fl = %0d but fl_tau_%0d or fl_sig_%0d missing",
               params_file, n_fl, k, k);
      if (k > n_fl && (seen[it] || seen[is]))
        $fatal(1, "improx_model: %s: fl_tau_%0d or fl_sig_%0d given beyond n_fl = %0d",
               params_file, k, k, n_fl);
      fl_tau[k] = pv[it];
      fl_sig[k] = pv[is];
      if (k <= n_fl && (fl_tau[k] <= 0.0 || fl_sig[k] < 0.0))
        $fatal(1, "improx_model: %s: fl_tau_%0d must be > 0, fl_sig_%0d >= 0", params_file, k,
               k);
    end
    if (vdda <= 0.0 || temp_c <= -273.15 || cbal0 <= 0.0 || cbal_lsb < 0.0 || vcm <= 0.0)
      $fatal(1, "improx_model: %s: vdda, cbal0, vcm must be > 0, cbal_lsb >= 0, temp_c > -273.15",
             params_file);
    if (tau_vcm <= 0.0 || tau1 <= 0.0 || tau2 <= 0.0 || tau3 <= 0.0)
      $fatal(1, "improx_model: %s: every time constant must be > 0", params_file);
    if (a1 >= 0.0) $fatal(1, "improx_model: %s: a1 must be < 0 (V/pC)", params_file);
    if (out1_lo >= out1_hi) $fatal(1, "improx_model: %s: out1_lo must be below out1_hi",
                                   params_file);
    if (sig_amp < 0.0 || sig_rst < 0.0 || sig_hold < 0.0)
      $fatal(1, "improx_model: %s: every sig_ must be >= 0", params_file);
  endtask

  // ------------------------------------------------------------------ Gaussian draws
  // xorshift64* (Vigna), seeded through splitmix64; Box-Muller gives two draws a pair.
  logic [63:0] rng;
  real gauss_spare;
  bit have_spare;

  function automatic logic [63:0] splitmix64(input logic [63:0] x);
    logic [63:0] z;
    z = x + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform();  // in (0, 1]
    rng = rng ^ (rng >> 12);
    rng = rng ^ (rng << 25);
    rng = rng ^ (rng >> 27);
    return (real'((rng * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gauss();  // N(0, 1)
    real r, ph;
    if (have_spare) begin
      have_spare = 1'b0;
      return gauss_spare;
    end
    r  = $sqrt(-2.0 * $ln(uniform()));
    ph = 2.0 * 3.14159265358979323846 * uniform();
    gauss_spare = r * $sin(ph);
    have_spare = 1'b1;
    return r * $cos(ph);
  endfunction

  // ------------------------------------------------------------------ state
  bit    on;               // PDA low
  real   t_last;           // last edge (s)
  real   vcm_v;            // VCM (V)
  real   out1, out2, vo;   // OUT1, OUT2, VOUT (V)
  // Targets: c + k*VCM(t), k = 1 for a level that follows VCM, 0 for a fixed level.
  real   out1_c, out2_c, vo_c;
  real   out1_k, out2_k, vo_k;
  real   q;                // charge into SUM1 since RST1 opened (pC)
  int    pol;              // +1 after P1, -1 after P3, 0 after P24
  bit    railed;           // a closed bridge pair pins OUT1 until RST1 closes again
  bit    amp_live;         // AMP closed with RST2 open: its charge moves OUT2
  real   v2, v4, v21, v22; // held samples on C_SP12, C_SP11, C_SP21, C_SP22 (V)
  real   hold_n;           // sig_hold draw of the present held sample (V)
  real   fl_x[1:NFL_MAX];  // OTA1 noise components at OUT1 (V)
  real   t_fl;             // last advance of fl_x (s)
  bit    fl_started;
  int    n_bbm;            // closed bridge pairs seen
  logic  p_P1, p_P3, p_P24, p_S2, p_S4, p_AMP, p_R1, p_R2, p_S21, p_S22;

  // Exact first-order settling over dt toward c + k*VCM(t), while VCM = vcm - d0*ev rises
  // with tau_vcm (ev = exp(-dt/tau_vcm)): the distance to the target decays with tau, less
  // the lag of following VCM's rise.
  function automatic real settle(input real y, input real c, input real k, input real tau,
                                 input real dt, input real ev, input real d0);
    real ey, lag;
    ey = $exp(-dt / tau);
    if (tau_vcm - tau < 1.0e-9 * tau && tau - tau_vcm < 1.0e-9 * tau) lag = d0 * (dt / tau) * ey;
    else lag = d0 * tau * (ev - ey) / (tau_vcm - tau);
    return c + k * (vcm - d0 * ev) + (y - c - k * (vcm - d0)) * ey - k * lag;
  endfunction

  // Every state from the last edge to t. VCM = vcm * (1 - exp(-t/tau_vcm)) since PDA fell.
  task automatic advance(input real t);
    real dt, d0, ev;
    dt = t - t_last;
    if (on && dt > 0.0) begin
      d0    = vcm - vcm_v;
      ev    = $exp(-dt / tau_vcm);
      out1  = settle(out1, out1_c, out1_k, tau1, dt, ev, d0);
      out2  = settle(out2, out2_c, out2_k, tau2, dt, ev, d0);
      vo    = settle(vo, vo_c, vo_k, tau3, dt, ev, d0);
      vcm_v = vcm - d0 * ev;
    end
    t_last = t;
  endtask

  // OTA1 noise at OUT1 now: each Ornstein-Uhlenbeck component advanced from its last draw.
  function automatic real fl_now(input real t);
    real x, e;
    if (!fl_started) begin
      for (int k = 1; k <= n_fl; k++) fl_x[k] = fl_sig[k] * gauss();
      fl_started = 1'b1;
      t_fl = t;
    end
    x = 0.0;
    for (int k = 1; k <= n_fl; k++) begin
      if (t > t_fl) begin
        e = $exp(-(t - t_fl) / fl_tau[k]);
        fl_x[k] = fl_x[k] * e + fl_sig[k] * $sqrt(1.0 - e * e) * gauss();
      end
      x += fl_x[k];
    end
    t_fl = t;
    return x;
  endfunction

  // Static transfers.
  function automatic real f1(input real qq);  // OUT1 against charge (q in pC)
    return a1 * qq + a2 * qq * qq + a3 * qq * qq * qq;
  endfunction
  function automatic real f2(input real d);   // AMP: OUT2 against V4 - V2
    return b0 + b1 * d + b2 * d * d + b3 * d * d * d;
  endfunction
  function automatic real f3(input real u);   // DDA and S21/S22: VOUT against V21 - V22
    return c0 + c1 * u + c2 * u * u + c3 * u * u * u;
  endfunction

  // Set a target c + k*VCM from a level relative to VCM, clipped to [lo, hi].
  task automatic clip_target(input real rel, input real vcm_now, input real lo, input real hi,
                             output real c, output real k);
    if (vcm_now + rel < lo) begin c = lo; k = 0.0; end
    else if (vcm_now + rel > hi) begin c = hi; k = 0.0; end
    else begin c = rel; k = 1.0; end
  endtask

  function automatic real c_bal();
    return cbal0 + (32 * RANGE + TRIM) * cbal_lsb;
  endfunction

  task automatic power_off();
    on = 1'b0;
    vcm_v = 0.0;
    out1 = 0.0;   out2 = 0.0;   vo = 0.0;
    out1_c = 0.0; out2_c = 0.0; vo_c = 0.0;
    out1_k = 0.0; out2_k = 0.0; vo_k = 0.0;
    q = 0.0;      pol = 0;      railed = 1'b0;  amp_live = 1'b0;
    v2 = 0.0;     v4 = 0.0;     v21 = 0.0;      v22 = 0.0;     hold_n = 0.0;
  endtask

  // ------------------------------------------------------------------ one input edge
  // Every state advances exactly from the last edge, then the edges act in signal-path order.
  task automatic edge_step();
    real t, vc, dq, cb, cs, v2n, v4n, v21n, v22n;
    bit noise_on;
    t = $realtime * 1.0e-9;
    advance(t);
    if (PDA !== 1'b0) begin
      // PDA = 1 (or unknown: taken as off): everything off and cleared
      power_off();
    end else begin
      // (reduction XOR: Icarus 13's $isunknown misreads concatenations)
      if ((^{P1, P3, P24, S2, S4, AMP, R1, R2, S21, S22, TRIM, RANGE, TEST, NOISE}) === 1'bx
          || cx != cx)
        $fatal(1, "improx_model: unknown input at %0.1f ns with PDA low: %b %b %b %b %b cx %g",
               $realtime, {P1, P3, P24, S2, S4, AMP, R1, R2, S21, S22}, TRIM, RANGE, TEST, NOISE,
               cx);
      on = 1'b1;  // from PDA's fall VCM rises from 0 (advance)
      noise_on = NOISE;
      vc = vcm_v;
      cb = c_bal();
      cs = cx + ct[TEST];  // SENSE: the electrode and the test bank beside it

      // bridge: rail phases set the polarity; a closed pair ties a rail to SUM1 or to the other
      // rail, which OTA1 cannot hold: OUT1 sits at out1_lo until RST1 next closes
      if (R1 && !p_R1) railed = 1'b0;
      if ((P1 && P24) || (P3 && P24) || (P1 && P3)) begin
        if (!railed && n_bbm == 0)
          $display("improx_model: WARNING at %0.1f ns: bridge pair closed (P1 %b P3 %b P24 %b)",
                   $realtime, P1, P3, P24);
        if (!railed) n_bbm++;
        railed = 1'b1;
      end
      if (P1) pol = 1;
      if (P3) pol = -1;

      // charge into SUM1 at each P24 closing
      if (R1) q = 0.0;
      if (P24 && !p_P24) begin
        if (!R1) begin
          dq = pol * (vdda / 2.0) * (cs - cb);
          if (noise_on) dq += $sqrt(2.0 * K_B * (temp_c + 273.15) * (cs + cb)) * gauss();
          q += dq * 1.0e12;
        end
        pol = 0;
      end

      // OUT1 target
      if (railed) begin
        out1_c = out1_lo;
        out1_k = 0.0;
      end else if (R1) clip_target(o1_rst, vc, out1_lo, out1_hi, out1_c, out1_k);
      else clip_target(o1_rst + f1(q), vc, out1_lo, out1_hi, out1_c, out1_k);

      // C_SP12 and C_SP11: hold OUT1 (+ OTA1 noise) when S2, S4 open
      if (!S2 && p_S2) v2 = out1 + (noise_on ? fl_now(t) : 0.0);
      if (!S4 && p_S4) v4 = out1 + (noise_on ? fl_now(t) : 0.0);
      v2n = S2 ? out1 : v2;
      v4n = S4 ? out1 : v4;

      // OUT2 target
      if (AMP && !p_AMP) amp_live = !R2;
      if (R2 || !AMP) amp_live = 1'b0;
      if (R2) begin
        out2_c = o2_rst;
        out2_k = 1.0;
      end else if (amp_live) begin
        out2_c = o2_rst + f2(v4n - v2n);
        out2_k = 1.0;
      end else if ((!R2 && p_R2) || (!AMP && p_AMP)) begin
        out2_c = out2;  // keeps its level
        out2_k = 0.0;
      end

      // C_SP22 and C_SP21: hold OUT2 (+ sample noise) when S22, S21 open
      if (!S22 && p_S22) v22 = out2 + (noise_on ? sig_rst * gauss() : 0.0);
      if (!S21 && p_S21) begin
        v21 = out2 + (noise_on ? sig_amp * gauss() : 0.0);
        hold_n = noise_on ? sig_hold * gauss() : 0.0;
      end
      v21n = S21 ? out2 : v21;
      v22n = S22 ? out2 : v22;

      // VOUT target: the DDA reads C_SP21 - C_SP22 about VCM
      vo_c = f3(v21n - v22n) + hold_n;
      vo_k = 1.0;
    end
    {p_P1, p_P3, p_P24, p_S2, p_S4, p_AMP, p_R1, p_R2, p_S21, p_S22} =
        {P1, P3, P24, S2, S4, AMP, R1, R2, S21, S22};
    if (vo != vo || out1 != out1 || out2 != out2)
      $fatal(1, "improx_model: a state is not a number at %0.1f ns", $realtime);
    vout = vo;
  endtask

  bit ready = 1'b0;  // parameters loaded
  initial begin
    load_params();
    rng = splitmix64(64'(seed));
    if (rng == 64'd0) rng = 64'h9E3779B97F4A7C15;
    have_spare = 1'b0;
    fl_started = 1'b0;
    n_bbm = 0;
    t_last = 0.0;
    power_off();
    {p_P1, p_P3, p_P24, p_S2, p_S4, p_AMP, p_R1, p_R2, p_S21, p_S22} = '0;
    vout = 0.0;
    ready = 1'b1;
    edge_step();  // the inputs as they stand once the parameters are in
  end

  // Every input edge; #0 lets all the edges of one time step arrive first.
  always @(P1 or P3 or P24 or S2 or S4 or AMP or R1 or R2 or S21 or S22 or PDA or cx or TRIM
           or RANGE or TEST or NOISE)
    if (ready) begin
      #0;
      edge_step();
    end

endmodule
