// IMPROX sequencer: CDS phases, power-down, wake-up and VALID (datasheet, "Timing").

`timescale 1ns / 1ns

module sequencer (
    input  logic CLK,    // 1.92 MHz
    input  logic RST_N,  // active-low reset, asynchronous
    input  logic PD,     // power-down request, asynchronous
    output logic P1,     // Ph1 rail switches
    output logic P3,     // Ph3 rail switches
    output logic P24,    // Ph2 and Ph4: bridge to SUM1
    output logic S2,     // OUT1 -> C_SP12 (Ph2 sample)
    output logic S4,     // OUT1 -> C_SP11 (Ph4 sample)
    output logic AMP,    // C_SP11 plate A1 joined to A2
    output logic R1,     // RST1 across C_AMP1
    output logic R2,     // RST2 across C_AMP2
    output logic S21,    // OUT2 -> C_SP21 (amplified level)
    output logic S22,    // OUT2 -> C_SP22 (reset level)
    output logic PDA,    // analog power-down, 1 = off
    output logic VALID   // held output valid
);

  localparam int unsigned TICKS = 64;

  // Asynchronous clear: PD or RST_N clears every state at once, without CLK.
  logic clr;
  assign clr = PD | ~RST_N;

  // Release synchroniser: both flops clear at once, release after two CLK edges.
  // PDA is the inverted output of the release flop, so it cannot glitch.
  logic rel_meta, run;
  always_ff @(posedge CLK or posedge clr) begin
    if (clr) begin
      rel_meta <= 1'b0;
      run      <= 1'b0;
    end else begin
      rel_meta <= 1'b1;
      run      <= rel_meta;
    end
  end

  assign PDA = ~run;

  // Tick state: t = tick number - 1 (0..63), cyc = 0 in warm-up, amp1 = first AMP done.
  // The reset state is warm-up tick 1, which begins when PDA falls.
  logic [5:0] t;
  logic       cyc;
  logic       amp1;

  logic [5:0] t_nx;
  logic       cyc_nx;
  logic [6:0] tick_nx;  // tick number 1..64 of the next period
  assign t_nx    = t + 6'd1;
  assign cyc_nx  = cyc | (t == 6'(TICKS - 1));
  assign tick_nx = {1'b0, t_nx} + 7'd1;

  // Phase decode of the next period: each output flop takes its next value, so no
  // output can glitch. Ticks are numbered 1..64; every break-before-make pair is at
  // least one whole tick apart.
  function automatic logic in_ticks(input logic [6:0] n, input int unsigned a,
                                    input int unsigned b);
    return (n >= 7'(a)) && (n <= 7'(b));
  endfunction

  logic p1_d, p3_d, p24_d, s2_d, s4_d, amp_d, r1_d, r2_d, s21_d, s22_d, valid_d, amp1_d;
  always_comb begin
    p1_d  = cyc_nx & in_ticks(tick_nx, 1, 12);
    p3_d  = cyc_nx & in_ticks(tick_nx, 27, 38);
    p24_d = cyc_nx & (in_ticks(tick_nx, 14, 25) | in_ticks(tick_nx, 40, 51));
    s2_d  = cyc_nx & in_ticks(tick_nx, 14, 24);   // falls one tick before Ph2 ends
    s4_d  = cyc_nx & in_ticks(tick_nx, 40, 50);   // X still held by RST2
    amp_d = cyc_nx & in_ticks(tick_nx, 53, 61);
    r1_d  = ~(cyc_nx & (in_ticks(tick_nx, 13, 26) | in_ticks(tick_nx, 39, 52)));
    r2_d  = ~(cyc_nx & in_ticks(tick_nx, 52, 62));
    s21_d = cyc_nx & in_ticks(tick_nx, 58, 60);   // after OUT2 has settled
    s22_d = cyc_nx & in_ticks(tick_nx, 1, 11);    // OUT2's reset level
    // An AMP ends as the next period is tick 62 of a cycle; VALID rises at tick 62 of
    // the second cycle and falls only with the clear.
    amp1_d  = amp1 | (cyc_nx & (tick_nx == 7'd62));
    valid_d = VALID | (amp1 & cyc_nx & (tick_nx == 7'd62));
  end

  always_ff @(posedge CLK or negedge run) begin
    if (!run) begin
      t     <= 6'd0;
      cyc   <= 1'b0;
      amp1  <= 1'b0;
      P1    <= 1'b0;
      P3    <= 1'b0;
      P24   <= 1'b0;
      S2    <= 1'b0;
      S4    <= 1'b0;
      AMP   <= 1'b0;
      R1    <= 1'b1;   // R1, R2 high in power-down: the integrating capacitors stay
      R2    <= 1'b1;   // shorted, so the summing nodes cannot drift on leakage, and no edge at release
      S21   <= 1'b0;
      S22   <= 1'b0;
      VALID <= 1'b0;
    end else begin
      t     <= t_nx;
      cyc   <= cyc_nx;
      amp1  <= amp1_d;
      P1    <= p1_d;
      P3    <= p3_d;
      P24   <= p24_d;
      S2    <= s2_d;
      S4    <= s4_d;
      AMP   <= amp_d;
      R1    <= r1_d;
      R2    <= r2_d;
      S21   <= s21_d;
      S22   <= s22_d;
      VALID <= valid_d;
    end
  end

endmodule
