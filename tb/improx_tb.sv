// IMPROX: self-checking bench of the sequencer driving the real-number model (Icarus -g2012).

`timescale 1ns / 1ps

module improx_tb;

  localparam real TCLK = 1.0e3 / 1.92;  // ns, 1.92 MHz
  localparam int CODE = 64;             // RANGE = 2, TRIM = 0

  // Design values the model must hold (the architecture, "Signal path").
  localparam real D_VDDA = 1.2, D_VCM = 0.6, D_A1 = -1.0 / 3.0, D_B1 = 0.5, D_C1 = 1.0;
  localparam real D_TAU = 0.3e-6, D_TAU_VCM = 3.0e-6, D_CBAL0 = 13.6e-12, D_CBAL_LSB = 0.1e-12;
  localparam real D_LO = 0.1, D_HI = 1.1;
  localparam real D_CT_UNIT = 125.0e-15;  // test bank: C_T(k) = k x 125 fF at design values

  logic CLK, RST_N, PD;
  logic P1, P3, P24, S2, S4, AMP, R1, R2, S21, S22, PDA, VALID;
  real cx;
  logic [5:0] TRIM;
  logic [1:0] RANGE;
  logic [2:0] TEST;
  logic NOISE;
  real vout;

  sequencer seq (.*);
  improx_model m (.P1, .P3, .P24, .S2, .S4, .AMP, .R1, .R2, .S21, .S22, .PDA, .cx, .TRIM,
                  .RANGE, .TEST, .NOISE, .vout);

  wire [11:0] outs = {P1, P3, P24, S2, S4, AMP, R1, R2, S21, S22, PDA, VALID};

  int failures = 0;
  task automatic fail(input string what);
    failures++;
    if (failures <= 30) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  // ---------------------------------------------------------------- clock
  logic clk_run = 1'b0;
  initial CLK = 1'bx;
  always begin
    wait (clk_run);
    CLK = 1'b1;
    #(TCLK / 2);
    CLK = 1'b0;
    #(TCLK / 2);
  end

  // ---------------------------------------------------------------- release bookkeeping
  logic clr_tb;
  assign clr_tb = (PD !== 1'b0) || (RST_N !== 1'b1);
  int e = 0;          // CLK edges since the last release
  int amp_falls = 0;  // AMP openings since the last release
  int rel_id = 0;     // releases so far
  logic checking = 1'b0;
  always @(posedge CLK or posedge clr_tb) begin
    if (clr_tb) e <= 0;
    else e <= e + 1;
  end
  always @(posedge clr_tb) amp_falls = 0;
  always @(negedge clr_tb) rel_id++;
  always @(negedge AMP) if (!clr_tb) amp_falls++;

  // After each release PDA falls at the second CLK edge and VALID rises at the 191st (tick 62
  // of the second cycle: 2 synchroniser edges, 64 warm-up ticks, two AMPs).
  always @(negedge PDA) begin
    #0.001;
    if (checking && e != 2) fail($sformatf("PDA fell at CLK edge %0d after release, want 2", e));
  end
  always @(posedge VALID) begin
    #0.001;
    if (checking && (e != 191 || amp_falls != 2))
      fail($sformatf("VALID rose at CLK edge %0d after release with %0d AMP(s), want edge 191, 2",
                     e, amp_falls));
  end

  // Unknown outputs and vout, every 5 ns once every input is known.
  logic known = 1'b0;
  always begin
    #5;
    if (known) begin
      if ((^outs) === 1'bx) fail($sformatf("unknown sequencer output %b", outs));
      if (vout != vout) fail("vout is not a number");
    end
  end

  // ---------------------------------------------------------------- held samples
  // Each held sample is read two CLK edges after S21 opens, with the release unchanged;
  // vout is also taken as S21 closes (the level VOUT leaves), for the tolerance.
  real s21_pre, held_v, held_pre;
  logic held_valid;
  int held_count = 0;
  event held_ev;
  always @(posedge S21) begin
    #0.001;
    s21_pre = vout;
  end
  always @(negedge S21) begin
    int id;
    real pre;
    id = rel_id;
    pre = s21_pre;
    if (PDA === 1'b0) begin
      repeat (2) @(posedge CLK);
      #0.001;
      if (rel_id == id && PDA === 1'b0) begin
        held_v = vout;
        held_pre = pre;
        held_valid = VALID;
        held_count++;
        ->held_ev;
      end
    end
  end

  task automatic next_held(output real v, output real pre, output logic valid);
    fork
      @(held_ev);
      begin
        #(200 * TCLK);
        fail("no held sample within 200 ticks");
      end
    join_any
    disable fork;
    v = held_v;
    pre = held_pre;
    valid = held_valid;
  endtask

  function automatic real c_bal();
    return m.cbal0 + CODE * m.cbal_lsb;
  endfunction

  // The model's own equation: VCM + A*(cx + C_T - C_bal), cx + C_T - C_bal in pF.
  function automatic real want_vout(input real dc_pf);
    return m.vcm + m.vdda / 2.0 * (-m.a1) * 2.0 * m.b1 * m.c1 * dc_pf;
  endfunction

  // Tolerance from the model's settling (T = one tick, linear transfers):
  //   VOUT leaves v_pre as S21 closes (tick 58) toward the level of OUT2 then, and moves
  //   to the held level as S21 opens (tick 61); read 2 ticks later (tick 63):
  //     |v_pre - want| e^(-5T/tau3)
  //   + c1 dOUT2 e^(-5T/tau2) (e^(-5T/tau3) + e^(-2T/tau3))  OUT2 short of its AMP level at 58
  //   + c1 dOUT2 e^(-8T/tau2)                                 and at 61 (AMP from tick 53)
  //   + c1 b1 2 s e^(-11T/tau1)                               V2, V4 (P24 14/40 to S2/S4 25/51)
  //   + VCM's own remainder vcm e^(-t/tau_vcm), t since PDA fell
  //   dOUT2 = |want - VCM| / c1 the AMP step from OUT2's reset level, s = |a1| VDDA/2 |dC|
  //   the OUT1 step from its reset level in Ph2 and Ph4. The terms add with one sign at the
  //   worst; x 1.05 and + 1 nV for the first-order approximations and rounding.
  // At design values (as run): 18.5 uV after a 0.1 V step of VOUT, 1.3 uV settled at 1 pF.
  function automatic real tolerance(input real dc_pf, input real v_pre, input real t_on);
    real tk, want, dout2, s, tol;
    tk = TCLK * 1.0e-9;
    want = want_vout(dc_pf);
    dout2 = mag((want - m.vcm) / m.c1);
    s = -m.a1 * m.vdda / 2.0 * mag(dc_pf);
    tol = mag(v_pre - want) * $exp(-5.0 * tk / m.tau3)
        + m.c1 * dout2 * $exp(-5.0 * tk / m.tau2) * ($exp(-5.0 * tk / m.tau3)
                                                   + $exp(-2.0 * tk / m.tau3))
        + m.c1 * dout2 * $exp(-8.0 * tk / m.tau2)
        + m.c1 * m.b1 * 2.0 * s * $exp(-11.0 * tk / m.tau1)
        + m.vcm * $exp(-t_on / m.tau_vcm);
    return 1.05 * tol + 1.0e-9;
  endfunction

  realtime t_pda;  // last PDA fall (ns)
  always @(negedge PDA) t_pda = $realtime;

  task automatic check_held(input string what, input real dc_pf, input real v, input real pre);
    real want, tol, err;
    want = want_vout(dc_pf);
    tol = tolerance(dc_pf, pre, ($realtime - t_pda) * 1.0e-9);
    err = v - want;
    $display("%s: cx + C_T - C_bal %+0.3f pF, vout %0.7f V, want %0.7f V, error %+0.2e V, tol %0.2e V",
             what, dc_pf, v, want, err, tol);
    if (mag(err) > tol)
      fail($sformatf("%s: held output %0.7f V for cx + C_T - C_bal = %0.3f pF, want %0.7f V +- %0.2e",
                     what, v, dc_pf, want, tol));
  endtask

  function automatic real mag(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Equal to 1e-12 relative (the file gives -1/3 to 16 digits).
  task automatic check_param(input string name, input real got, input real want);
    if (mag(got - want) > 1.0e-12 * mag(want))
      fail($sformatf("model parameter %s = %g, the design value is %g", name, got, want));
  endtask

  task automatic check_off(input string when);
    if (VALID !== 1'b0) fail($sformatf("%s: VALID = %b, want 0", when, VALID));
    if (PDA !== 1'b1) fail($sformatf("%s: PDA = %b, want 1", when, PDA));
    if (vout != 0.0) fail($sformatf("%s: vout = %g V, want the off level 0 V", when, vout));
  endtask

  // Wait for VALID after a release; then the first held value read with VALID high.
  task automatic release_and_check(input string what, input real dc_pf);
    real v, pre;
    logic valid;
    fork
      @(posedge VALID);
      begin
        #(400 * TCLK);
        fail($sformatf("%s: no VALID within 400 ticks", what));
      end
    join_any
    disable fork;
    valid = 1'b0;
    for (int i = 0; i < 3 && !valid; i++) next_held(v, pre, valid);
    if (!valid) fail($sformatf("%s: no held sample with VALID high", what));
    else check_held(what, dc_pf, v, pre);
  endtask

  // ---------------------------------------------------------------- stimulus
  localparam int NDC = 4;
  real dcs[NDC] = '{0.0, 0.5, 1.0, -0.3};  // cx - C_bal (pF)

  // Power-down cases: where in the cycle, CLK running or stopped. VALID and vout at their off
  // levels (0, 0 V) at once and all through power-down; cx moves meanwhile, and the first held
  // value with VALID high after the release must be right for the new cx.
  task automatic pd_case(input string where, input bit clk_stop, input real dc_new);
    string what;
    real v, pre;
    logic valid;
    what = $sformatf("PD during %s, CLK %s", where, clk_stop ? "stopped" : "running");
    if (VALID !== 1'b1) fail($sformatf("%s: VALID low before the case", what));
    if (where == "Ph2") begin
      @(posedge P1);
      @(posedge P24);
      #(3.3 * TCLK);
    end else if (where == "AMP") begin
      @(posedge AMP);
      #(2.4 * TCLK);
    end else begin  // S21
      @(posedge S21);
      #(1.5 * TCLK);
    end
    if (clk_stop) begin
      clk_run = 1'b0;
      #(0.2 * TCLK);
    end
    PD = 1'b1;
    #0.001 check_off($sformatf("%s, at once", what));
    cx = c_bal() + dc_new * 1.0e-12;
    if (clk_stop) begin
      #(2.0e4);  // 20 us, no CLK
      check_off($sformatf("%s, before release", what));
      PD = 1'b0;
      #(3.7 * TCLK) clk_run = 1'b1;
    end else begin
      #(5.3 * TCLK);
      check_off($sformatf("%s, before release", what));
      PD = 1'b0;
    end
    release_and_check(what, dc_new);
  endtask

  initial begin
    real v, pre;
    logic valid;
    RST_N = 1'bx;
    PD = 1'bx;
    cx = 20.0e-12;
    TRIM = 6'(CODE % 32);
    RANGE = 2'(CODE / 32);
    TEST = 3'd0;
    NOISE = 1'b0;

    // Reset by PD alone, RST_N and CLK unknown.
    #3 PD = 1'b1;
    #20;
    if ((^outs) === 1'bx) fail($sformatf("PD alone: unknown output %b", outs));
    check_off("PD alone");
    // Every input known from here on.
    CLK = 1'b0;
    RST_N = 1'b1;
    #10 known = 1'b1;

    // The model holds the design values.
    check_param("vdda", m.vdda, D_VDDA);
    check_param("vcm", m.vcm, D_VCM);
    check_param("a1", m.a1, D_A1);
    check_param("b1", m.b1, D_B1);
    check_param("c1", m.c1, D_C1);
    check_param("tau1", m.tau1, D_TAU);
    check_param("tau2", m.tau2, D_TAU);
    check_param("tau3", m.tau3, D_TAU);
    check_param("tau_vcm", m.tau_vcm, D_TAU_VCM);
    check_param("cbal0", m.cbal0, D_CBAL0);
    check_param("cbal_lsb", m.cbal_lsb, D_CBAL_LSB);
    check_param("out1_lo", m.out1_lo, D_LO);
    check_param("out1_hi", m.out1_hi, D_HI);
    check_param("o1_rst", m.o1_rst, 0.0);
    check_param("a2", m.a2, 0.0);
    check_param("a3", m.a3, 0.0);
    check_param("o2_rst", m.o2_rst, 0.0);
    check_param("b0", m.b0, 0.0);
    check_param("b2", m.b2, 0.0);
    check_param("b3", m.b3, 0.0);
    check_param("c0", m.c0, 0.0);
    check_param("c2", m.c2, 0.0);
    check_param("c3", m.c3, 0.0);
    for (int k = 0; k < 8; k++) check_param($sformatf("ct_%0d", k), m.ct[k], k * D_CT_UNIT);

    // Release from power-down with CLK running.
    cx = c_bal() + dcs[0] * 1.0e-12;
    checking = 1'b1;
    clk_run = 1'b1;
    #(2.3 * TCLK) PD = 1'b0;
    release_and_check("release", dcs[0]);

    // Electrode changes at the start of a cycle (P1 closing): first and second sample.
    for (int i = 0; i < NDC; i++) begin
      @(posedge P1) cx = c_bal() + dcs[i] * 1.0e-12;
      next_held(v, pre, valid);
      if (!valid) fail("VALID low during the electrode changes");
      check_held("step, first sample", dcs[i], v, pre);
      next_held(v, pre, valid);
      check_held("step, second sample", dcs[i], v, pre);
    end

    // TEST sweep: settled at cx = C_bal, TEST = 0; then TEST = 1..7 and back to 0, each code
    // set just after a held sample (before the next Ph1, as a host changes TEST) and checked
    // at the next one against VCM + A*(cx + C_T(k) - C_bal).
    @(posedge P1) cx = c_bal();
    next_held(v, pre, valid);
    next_held(v, pre, valid);
    if (!valid) fail("VALID low before the TEST sweep");
    check_held("TEST 0", (m.ct[0]) * 1.0e12, v, pre);
    for (int k = 1; k <= 8; k++) begin
      TEST = 3'(k % 8);
      next_held(v, pre, valid);
      check_held($sformatf("TEST %0d", k % 8), (m.ct[k % 8]) * 1.0e12, v, pre);
    end

    // Power-down at three points of a cycle, CLK running and stopped.
    pd_case("Ph2", 1'b0, dcs[1]);
    pd_case("AMP", 1'b0, dcs[2]);
    pd_case("S21", 1'b0, dcs[3]);
    pd_case("Ph2", 1'b1, dcs[2]);
    pd_case("AMP", 1'b1, dcs[3]);
    pd_case("S21", 1'b1, dcs[1]);
    repeat (64) @(posedge CLK);

    if (m.n_bbm != 0) fail($sformatf("the model saw a bridge pair closed together %0d time(s)",
                                     m.n_bbm));
    $display("held samples read: %0d", held_count);
    if (held_count < 20) fail("too few held samples read");
    $display("failures = %0d", failures);
    // counted failures are the figure (benches/seq_tb.sh reads the count); $fatal is kept
    // for what stops the bench itself
    if (failures != 0) $display("model bench: %0d failure(s)", failures);
    $finish;
  end

endmodule
