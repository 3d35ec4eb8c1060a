// Self-checking Icarus bench of the IMPROX sequencer against its own tick table.

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real TCLK = 1.0e3 / 1.92;  // ns, 1.92 MHz
  localparam int NOUT = 12;

  logic CLK, RST_N, PD;
  logic P1, P3, P24, S2, S4, AMP, R1, R2, S21, S22, PDA, VALID;

  sequencer dut (.*);

  // Output bus in a fixed order for the checks and messages.
  wire [NOUT-1:0] outs = {P1, P3, P24, S2, S4, AMP, R1, R2, S21, S22, PDA, VALID};
  localparam int IP1 = 11, IP3 = 10, IP24 = 9, IS2 = 8, IS4 = 7, IAMP = 6, IR1 = 5,
                 IR2 = 4, IS21 = 3, IS22 = 2, IPDA = 1, IVALID = 0;
  function automatic string oname(input int i);
    case (i)
      IP1: return "P1";   IP3: return "P3";   IP24: return "P24"; IS2: return "S2";
      IS4: return "S4";   IAMP: return "AMP"; IR1: return "R1";   IR2: return "R2";
      IS21: return "S21"; IS22: return "S22"; IPDA: return "PDA"; default: return "VALID";
    endcase
  endfunction

  int failures = 0;
  task automatic fail(input string what);
    failures++;
    if (failures <= 30) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  // ---------------------------------------------------------------- tick table
  // Ticks 1..64 of a cycle during which each switch is high: the timing table, written
  // apart from the RTL.
  function automatic logic table_high(input int i, input int k);
    case (i)
      IP1:  return k >= 1 && k <= 12;
      IP3:  return k >= 27 && k <= 38;
      IP24: return (k >= 14 && k <= 25) || (k >= 40 && k <= 51);
      IS2:  return k >= 14 && k <= 24;
      IS4:  return k >= 40 && k <= 50;
      IAMP: return k >= 53 && k <= 61;
      IR1:  return !((k >= 13 && k <= 26) || (k >= 39 && k <= 52));
      IR2:  return !(k >= 52 && k <= 62);
      IS21: return k >= 58 && k <= 60;
      IS22: return k >= 1 && k <= 11;
      default: return 1'b0;
    endcase
  endfunction

  // Expected outputs in the period after the e-th CLK edge since release (e = 0:
  // before the first edge). Edge 2 releases PDA; the periods after edges 2..65 are
  // the 64 warm-up ticks; edge 66 starts tick 1 of cycle 1.
  localparam logic [NOUT-1:0] RESET_OUTS = (1 << IR1) | (1 << IR2) | (1 << IPDA);
  function automatic logic [NOUT-1:0] expected(input int e);
    logic [NOUT-1:0] x;
    int k, c;
    if (e < 2) return RESET_OUTS;
    if (e <= 65) return RESET_OUTS & ~(1 << IPDA);
    k = (e - 66) % 64 + 1;
    c = (e - 66) / 64 + 1;
    x = '0;
    for (int i = 0; i < NOUT; i++) if (i != IPDA && i != IVALID) x[i] = table_high(i, k);
    x[IVALID] = (c == 2 && k >= 62) || c >= 3;
    return x;
  endfunction

  // ---------------------------------------------------------------- pair lists
  // Pairs that must never be high together and stay a whole tick apart.
  localparam int NPAIR = 13;
  int pa[NPAIR] = '{IP1, IP3, IP1, IS2, IS2, IS4, IAMP, IAMP, IS21, IS21, IP24, IS2, IS4};
  int pb[NPAIR] = '{IP24, IP24, IP3, IS4, IAMP, IAMP, IR2, IP24, IS22, IR2, IR1, IS21, IS21};
  // Nested: inner high only while outer is at its level, and outer holds it for at
  // least one tick after inner falls (outer_lvl = 0: outer is active low).
  localparam int NNEST = 6;
  int ni[NNEST] = '{IS2, IS4, IS21, IS22, IS4, IS21};
  int no[NNEST] = '{IP24, IP24, IAMP, IR2, IR2, IR2};
  logic nl[NNEST] = '{1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 1'b0};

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

  // ---------------------------------------------------------------- reference
  // Edges since the last release of PD and RST_N; cleared at once by either.
  logic clr_tb;
  assign clr_tb = (PD !== 1'b0) || (RST_N !== 1'b1);
  int e = 0;
  int amp_falls = 0;  // AMP falling edges since the last release
  logic checking = 1'b0;
  always @(posedge CLK or posedge clr_tb) begin
    if (clr_tb) e <= 0;
    else e <= e + 1;
  end
  always @(negedge AMP) if (!clr_tb) amp_falls++;
  always @(posedge clr_tb) amp_falls = 0;
  always @(posedge VALID)
    if (checking && amp_falls < 2)
      fail($sformatf("VALID rose after %0d AMP(s) since release", amp_falls));

  // Per-period check at mid-period (the falling CLK edge): every output against the
  // table, every pair a whole tick apart, every nested switch opening a tick early.
  logic [NOUT-1:0] prev;
  logic have_prev = 1'b0;
  int periods = 0;
  always @(negedge CLK) begin
    if (checking) begin
      logic [NOUT-1:0] want;
      periods++;
      if ($isunknown(outs)) fail($sformatf("unknown output %b", outs));
      want = expected(e);
      if (outs !== want)
        for (int i = 0; i < NOUT; i++)
          if (outs[i] !== want[i])
            fail($sformatf("%s = %b after edge %0d since release, table says %b",
                           oname(i), outs[i], e, want[i]));
      if (have_prev) begin
        for (int p = 0; p < NPAIR; p++)
          if ((prev[pa[p]] && outs[pb[p]]) || (prev[pb[p]] && outs[pa[p]]))
            fail($sformatf("%s and %s less than one tick apart", oname(pa[p]), oname(pb[p])));
        for (int n = 0; n < NNEST; n++)
          if ((outs[ni[n]] || prev[ni[n]]) && outs[no[n]] !== nl[n])
            fail($sformatf("%s not inside %s%s with a tick to spare", oname(ni[n]),
                           nl[n] ? "" : "not ", oname(no[n])));
      end
      prev = outs;
      have_prev = 1'b1;
    end
  end
  always @(posedge clr_tb) have_prev = 1'b0;

  // Continuous overlap and unknown check, sampled every 5 ns.
  always begin
    #5;
    if (checking) begin
      if ($isunknown(outs)) fail($sformatf("unknown output %b", outs));
      for (int p = 0; p < NPAIR; p++)
        if (outs[pa[p]] && outs[pb[p]])
          fail($sformatf("%s and %s high together", oname(pa[p]), oname(pb[p])));
    end
  end

  // ---------------------------------------------------------------- check tasks
  task automatic expect_cleared(input string when);
    if (outs !== RESET_OUTS)
      fail($sformatf("%s: outputs %b, want the power-down state %b", when, outs, RESET_OUTS));
  endtask

  task automatic wait_valid_and_time(input realtime t_rel, input string when);
    realtime t_valid;
    fork
      begin
        @(posedge VALID);
        t_valid = $realtime;
        $display("%s: VALID %0.2f us after release", when, (t_valid - t_rel) / 1000.0);
      end
      begin
        #(400 * TCLK);
        fail($sformatf("%s: no VALID within 400 ticks of release", when));
      end
    join_any
    disable fork;
  endtask

  // ---------------------------------------------------------------- stimulus
  realtime t_rel;
  initial begin
    RST_N = 1'bx;
    PD = 1'bx;

    // Reset test: all state unknown, RST_N low with PD and CLK still unknown; every
    // output must be known and at its reset value.
    #3 RST_N = 1'b0;
    #20;
    if ($isunknown(outs)) fail($sformatf("reset test: unknown output %b", outs));
    expect_cleared("reset test");
    $display("reset test: outputs %b", outs);

    // Release from reset with CLK running.
    PD = 1'b0;
    #100 checking = 1'b1;
    clk_run = 1'b1;
    #(2.3 * TCLK) RST_N = 1'b1;
    t_rel = $realtime;
    wait_valid_and_time(t_rel, "release from reset");
    repeat (3 * 64) @(posedge CLK);

    // Power-down with VALID = 1: PD mid-period, CLK stopped before the next edge (the
    // outputs must clear without CLK). Each case below must restart the warm-up.
    @(posedge CLK);
    #(0.3 * TCLK);
    if (VALID !== 1'b1) fail("VALID low before the power-down case");
    PD = 1'b1;
    #(0.1 * TCLK) clk_run = 1'b0;
    #1 expect_cleared("PD raised, CLK stopped");
    #(2.0e6) PD = 1'b0;  // 2 ms later
    #1 expect_cleared("PD released, no CLK yet");
    #(3.7 * TCLK) clk_run = 1'b1;
    t_rel = $realtime;
    wait_valid_and_time(t_rel, "PD of 2 ms with CLK stopped");
    repeat (2 * 64) @(posedge CLK);

    // A PD pulse shorter than one tick, between two CLK edges.
    @(posedge CLK);
    #(0.2 * TCLK) PD = 1'b1;
    #(0.25 * TCLK) expect_cleared("short PD pulse");
    PD = 1'b0;
    t_rel = $realtime;
    wait_valid_and_time(t_rel, "PD pulse of 0.25 tick");
    repeat (64) @(posedge CLK);

    // A PD pulse shorter than one tick across a CLK edge.
    @(posedge CLK);
    #(0.7 * TCLK) PD = 1'b1;
    #(0.6 * TCLK) expect_cleared("PD pulse across an edge");
    PD = 1'b0;
    t_rel = $realtime;
    wait_valid_and_time(t_rel, "PD pulse of 0.6 tick across an edge");
    repeat (64) @(posedge CLK);

    // An RST_N pulse shorter than one tick.
    @(posedge CLK);
    #(0.4 * TCLK) RST_N = 1'b0;
    #(0.2 * TCLK) expect_cleared("RST_N pulse");
    RST_N = 1'b1;
    t_rel = $realtime;
    wait_valid_and_time(t_rel, "RST_N pulse of 0.2 tick");
    repeat (2 * 64) @(posedge CLK);

    $display("periods checked = %0d", periods);
    if (periods < 1500) fail("too few periods checked");
    $display("failures = %0d", failures);
    // the count is the figure and the bench ends on $finish; $fatal only where the bench
    // itself cannot go on
    if (failures != 0) $display("sequencer bench: %0d failure(s)", failures);
    $finish;
  end

endmodule
