// Written by trpass verilog from build/lib/trpass_typ_1p20V_25C.lib. Do not edit.
`timescale 1ns/1ps

module xor2_cpl_1 (A, A_N, B, B_N, X, X_N);
  input A;
  input A_N;
  input B;
  input B_N;
  output X;
  output X_N;

  wire legal = (A ^ A_N) & (B ^ B_N);
  assign X = legal ? (A ^ B) : 1'bx;
  assign X_N = legal ? !(A ^ B) : 1'bx;

  // cell_rise and cell_fall at input slew 0.0966 ns and load 0.0234 pF
  specify
    if (B) (A => X) = (0.148937, 0.210819);
    if (!B) (A => X) = (0.150167, 0.213872);
    if (!B) (A_N => X) = (0.150167, 0.213872);
    if (B) (A_N => X) = (0.148937, 0.210819);
    if (A) (B => X) = (0.146942, 0.226952);
    if (!A) (B => X) = (0.145791, 0.225715);
    if (!A) (B_N => X) = (0.145791, 0.225715);
    if (A) (B_N => X) = (0.146942, 0.226952);
    if (!B) (A => X_N) = (0.150148, 0.21371);
    if (B) (A => X_N) = (0.149496, 0.212004);
    if (B) (A_N => X_N) = (0.149496, 0.212004);
    if (!B) (A_N => X_N) = (0.150148, 0.21371);
    if (!A) (B => X_N) = (0.146118, 0.226514);
    if (A) (B => X_N) = (0.147154, 0.227797);
    if (A) (B_N => X_N) = (0.147154, 0.227797);
    if (!A) (B_N => X_N) = (0.146118, 0.226514);
  endspecify
endmodule
