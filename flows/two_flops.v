// Two flip-flops and an inverter between them: the smallest design with a setup and a hold check.
module two_flops (clk, d, q);
  input clk, d;
  output q;
  wire q1n, q1, q2n;
  DFFHQNx1_ASAP7_75t_R ff1 (.CLK(clk), .D(d), .QN(q1n));
  INVx1_ASAP7_75t_R inv (.A(q1n), .Y(q1));
  DFFHQNx1_ASAP7_75t_R ff2 (.CLK(clk), .D(q1), .QN(q2n));
  INVx1_ASAP7_75t_R out (.A(q2n), .Y(q));
endmodule
