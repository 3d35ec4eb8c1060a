// IMPROX model runner: the sequencer driving the real-number model for long records (Icarus -g2012).

`timescale 1ns / 1ps

module model_run;

  localparam real TCLK = 1.0e3 / 1.92;  // ns, 1.92 MHz
  localparam int SWEEP_STEPS = 1001;    // k = 0..1000
  localparam real SWEEP_STEP = 1.0e-15; // F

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

  initial CLK = 1'b0;
  always #(TCLK / 2) CLK = ~CLK;

  // A real from a string, whole or not at all.
  function automatic real to_real(input string what, input string s);
    real r;
    string rest;
    if ($sscanf(s, "%f%s", r, rest) != 1 || r != r || r > 1.0e300 || r < -1.0e300)
      $fatal(1, "model_run: %s: not a number: %s", what, s);
    return r;
  endfunction

  // The next held sample: S21 opens within a cycle, read two ticks later with VALID high.
  task automatic held(output real v);
    fork
      @(negedge S21);
      begin
        #(70 * TCLK);
        $fatal(1, "model_run: no S21 opening within 70 ticks at %0.1f ns", $realtime);
      end
    join_any
    disable fork;
    repeat (2) @(posedge CLK);
    #0.001;  // after the model has taken this edge
    if (VALID !== 1'b1) $fatal(1, "model_run: VALID low at the held sample, %0.1f ns", $realtime);
    v = vout;
  endtask

  string mode, out_file, s, cx_list;
  int code, n_samples, fd, n_lines, test0;
  real cx0, v, cxs[$];

  initial begin
    // ------------------------------------------------------------ arguments
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "model_run: give +mode=sweep|noise|points|test");
    if (mode != "sweep" && mode != "noise" && mode != "points" && mode != "test")
      $fatal(1, "model_run: unknown mode %s", mode);
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "model_run: give +out=FILE");
    if (!$value$plusargs("code=%s", s)) $fatal(1, "model_run: give +code=N");
    if ($sscanf(s, "%d%s", code, cx_list) != 1 || code < 0 || code > 159)
      $fatal(1, "model_run: code must be an integer 0..159: %s", s);
    cx0 = 20.0e-12;
    if ($value$plusargs("cx0=%s", s)) cx0 = to_real("cx0", s);
    test0 = 0;
    if ($value$plusargs("test=%s", s)) begin
      if ($sscanf(s, "%d%s", test0, cx_list) != 1 || test0 < 0 || test0 > 7)
        $fatal(1, "model_run: test must be an integer 0..7: %s", s);
    end
    n_samples = 30000;
    if ($value$plusargs("n=%s", s)) begin
      if ($sscanf(s, "%d%s", n_samples, cx_list) != 1 || n_samples < 1)
        $fatal(1, "model_run: n must be a positive integer: %s", s);
    end
    if (mode == "points") begin
      int a;
      if (!$value$plusargs("cx_list=%s", cx_list)) $fatal(1, "model_run: give +cx_list=C1,C2,...");
      a = 0;
      for (int i = 0; i <= cx_list.len(); i++)
        if (i == cx_list.len() || cx_list[i] == ",") begin
          cxs.push_back(to_real("cx_list", cx_list.substr(a, i - 1)));
          a = i + 1;
        end
    end
    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "model_run: cannot write %s", out_file);

    // ------------------------------------------------------------ release from power-down
    RANGE = 2'(code / 32 > 3 ? 3 : code / 32);
    TRIM = 6'(code - 32 * RANGE);
    TEST = 3'(test0);
    NOISE = (mode == "noise");
    cx = cx0;
    PD = 1'b1;
    RST_N = 1'b0;
    #(2.3 * TCLK) RST_N = 1'b1;
    #(2.0 * TCLK) PD = 1'b0;
    fork
      @(posedge VALID);
      begin
        #(400 * TCLK);
        $fatal(1, "model_run: no VALID within 400 ticks of release");
      end
    join_any
    disable fork;

    // ------------------------------------------------------------ records
    n_lines = 0;
    if (mode == "sweep") begin  // "k cx vout" a cycle, cx = cx0 + k 1 fF, set as P1 closes
      for (int k = 0; k < SWEEP_STEPS; k++) begin
        @(posedge P1) cx = cx0 + k * SWEEP_STEP;
        held(v);
        $fdisplay(fd, "%0d %.9e %.9e", k, cx, v);
        n_lines++;
      end
    end else if (mode == "noise") begin  // one vout a line, noise on
      for (int k = 0; k < n_samples; k++) begin
        held(v);
        $fdisplay(fd, "%.9e", v);
        n_lines++;
      end
    end else if (mode == "test") begin  // "k vout" for TEST = k = 0..7, one cycle a code
      // as bench trim does: settled at TEST = 0, then each code set just after a held sample
      // (before the next Ph1, as a host changes TEST) and read at the next one
      TEST = 3'd0;
      held(v);
      held(v);
      for (int k = 0; k < 8; k++) begin
        if (k > 0) begin
          TEST = 3'(k);
          held(v);
        end
        $fdisplay(fd, "%0d %.9e", k, v);
        n_lines++;
      end
    end else begin  // points: "cx vout", each value two cycles, the second read
      foreach (cxs[i]) begin
        @(posedge P1) cx = cxs[i];
        held(v);
        held(v);
        $fdisplay(fd, "%.9e %.9e", cxs[i], v);
        n_lines++;
      end
    end
    $fclose(fd);
    $display("model_run done %0d", n_lines);
    $finish;
  end

endmodule
