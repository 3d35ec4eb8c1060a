// IMPROX sequencer as seen by ngspice's d_cosim (Icarus, simulation = "ivlng").
//
// d_cosim numbers a port's bits from its most significant one, so element 0 of the
// d_cosim input vector is IN[2] = CLK and element 0 of the output vector is OUT[11] = P1:
//   inputs  [CLK RST_N PD]
//   outputs [P1 P3 P24 S2 S4 AMP R1 R2 S21 S22 PDA VALID]
// This order is the port order of cells/seq_logic.spice. The time unit (1 ns) is the
// step by which d_cosim advances the Verilog time; unit and precision are equal.

`timescale 1ns / 1ns

module seq_cosim (
    input  wire [2:0]  IN,
    output wire [11:0] OUT
);

  sequencer u_seq (
      .CLK  (IN[2]),
      .RST_N(IN[1]),
      .PD   (IN[0]),
      .P1   (OUT[11]),
      .P3   (OUT[10]),
      .P24  (OUT[9]),
      .S2   (OUT[8]),
      .S4   (OUT[7]),
      .AMP  (OUT[6]),
      .R1   (OUT[5]),
      .R2   (OUT[4]),
      .S21  (OUT[3]),
      .S22  (OUT[2]),
      .PDA  (OUT[1]),
      .VALID(OUT[0])
  );

endmodule
