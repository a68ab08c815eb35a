// Written by trpass verilog from build/lib/trpass_typ_1p20V_25C.lib. Do not edit.
`timescale 1ns/1ps

module xor2_cmos_1 (A, B, X);
  input A;
  input B;
  output X;

  assign X = A ^ B;

  // cell_rise and cell_fall at input slew 0.0966 ns and load 0.01443 pF
  specify
    if (B) (A => X) = (0.157492, 0.122946);
    if (!B) (A => X) = (0.183231, 0.156188);
    if (A) (B => X) = (0.15928, 0.127955);
    if (!A) (B => X) = (0.174325, 0.14878);
  endspecify
endmodule
