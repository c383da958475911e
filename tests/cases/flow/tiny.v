// tests/cases/flow/tiny.v: a hand-written gate netlist of ASAP7 cells for benches/flow_sta.tcl's test session.
// Two flip-flops on clk with an inverter chain between them; an inverter ahead of the first and a buffer after
// the second, so that every path (input to register, register to register, register to output) has a cell on
// it and a data delay that a derate can scale (the netlist has no wires, hence no wire delay).
module tiny (clk, d, q);
  input clk;
  input d;
  output q;
  wire d_n, q1, n1, n2, n3, q2;
  INVx1_ASAP7_75t_R u_in (.A(d), .Y(d_n));
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(clk), .D(d_n), .QN(q1));
  INVx1_ASAP7_75t_R u1 (.A(q1), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(n2));
  INVx1_ASAP7_75t_R u3 (.A(n2), .Y(n3));
  DFFHQNx1_ASAP7_75t_R r2 (.CLK(clk), .D(n3), .QN(q2));
  BUFx2_ASAP7_75t_R u_out (.A(q2), .Y(q));
endmodule
