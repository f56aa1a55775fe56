// Block with every signed-off Vuscel logic cell among kit cells (the up-shifters join as they land).
// VDDL-level nets: lsdn outputs (dl0, dl1).
module allcells (clk, a, iso, q, dl0, dl1, xp, xn);
  input clk, a, iso;
  output [3:0] q;
  output dl0, dl1, xp, xn;
  wire ar, an, i0, i1;
  sky130_fd_sc_hd__dfxtp_1 ff0 (.CLK(clk), .D(a), .Q(ar));
  sky130_fd_sc_hd__inv_1 inv0 (.A(ar), .Y(an));
  isolo_1 u_isolo (.A(ar), .ISO(iso), .X(i0));
  isohi_1 u_isohi (.A(ar), .ISO(iso), .X(i1));
  lsdn_1 u_lsdn1 (.A(ar), .X(dl0));
  lsdn_2 u_lsdn2 (.A(an), .X(dl1));
  scldly_1 u_scl (.A(ar), .A_N(an), .X(xp), .X_N(xn));
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(i0), .Q(q[0]));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(i1), .Q(q[1]));
  sky130_fd_sc_hd__buf_2 b0 (.A(i0), .X(q[2]));
  sky130_fd_sc_hd__buf_2 b1 (.A(i1), .X(q[3]));
  decap dc0 ();
  tap tp0 ();
endmodule
