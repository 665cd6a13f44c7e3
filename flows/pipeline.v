// Four-flop pipeline of Igra cells (ASAP7 R): asynchronously reset flops at both ends, a plain flop,
// a flop on a clock gated by ICGx3, and a latch open in the low clock phase that retimes the output.
// Only the cells the CI sample characterises: DFFHQNx1, DFFASRHQNx1, DHLx2, ICGx3, INVx1, BUFx2,
// NAND2xp5, NOR2xp33, XOR2xp5, TIEHIx1, TIELOx1.
module pipeline (clk, rst_n, en, a, b, c, y, z);
  input clk, rst_n, en, a, b, c;
  output y, z;
  wire hi, lo, gclk, clk_n;
  wire n1, q1n, x2, q2n, n3, q3n, x4, d4, q4n, q5;

  TIEHIx1_ASAP7_75t_R tie_hi (.H(hi));
  TIELOx1_ASAP7_75t_R tie_lo (.L(lo));

  // stage 1
  NAND2xp5_ASAP7_75t_R g1 (.A(a), .B(b), .Y(n1));
  DFFASRHQNx1_ASAP7_75t_R r1 (.CLK(clk), .D(n1), .RESETN(rst_n), .SETN(hi), .QN(q1n));

  // stage 2
  XOR2xp5_ASAP7_75t_R g2 (.A(q1n), .B(c), .Y(x2));
  DFFHQNx1_ASAP7_75t_R r2 (.CLK(clk), .D(x2), .QN(q2n));

  // stage 3, on the gated clock
  ICGx3_ASAP7_75t_R cg (.CLK(clk), .ENA(en), .SE(lo), .GCLK(gclk));
  NOR2xp33_ASAP7_75t_R g3 (.A(q2n), .B(q1n), .Y(n3));
  DFFHQNx1_ASAP7_75t_R r3 (.CLK(gclk), .D(n3), .QN(q3n));

  // stage 4
  XOR2xp5_ASAP7_75t_R g4 (.A(q3n), .B(q2n), .Y(x4));
  BUFx2_ASAP7_75t_R b4 (.A(x4), .Y(d4));
  DFFASRHQNx1_ASAP7_75t_R r4 (.CLK(clk), .D(d4), .RESETN(rst_n), .SETN(hi), .QN(q4n));

  // outputs: stage 4 through a latch transparent while clk is low; stage 3 inverted
  INVx1_ASAP7_75t_R ck_inv (.A(clk), .Y(clk_n));
  DHLx2_ASAP7_75t_R l5 (.CLK(clk_n), .D(q4n), .Q(q5));
  BUFx2_ASAP7_75t_R b5 (.A(q5), .Y(y));
  INVx1_ASAP7_75t_R g6 (.A(q3n), .Y(z));
endmodule
