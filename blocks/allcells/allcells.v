// Block with every signed-off Vuscel logic cell among kit cells (cells join as they are signed off).
// Cross-domain path: lsdn (1.8 V -> VDDL) then an up-shifter back to 1.8 V.
module allcells (clk, a, iso, q, u);
  input clk, a, iso;
  output [3:0] q;
  output [1:0] u;
  wire ar, an, i0, i1, dl0, dl1;
  sky130_fd_sc_hd__dfxtp_1 ff0 (.CLK(clk), .D(a), .Q(ar));
  sky130_fd_sc_hd__inv_1 inv0 (.A(ar), .Y(an));
  isolo_1 u_isolo (.A(ar), .ISO(iso), .X(i0));
  isohi_1 u_isohi (.A(ar), .ISO(iso), .X(i1));
  lsdn_1 u_lsdn1 (.A(ar), .X(dl0));
  lsdn_2 u_lsdn2 (.A(an), .X(dl1));
  lsup_mir_1 u_mir (.A(dl0), .X(u[0]));
  lsupiso_1 u_upiso (.A(dl1), .ISO(iso), .X(u[1]));
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(i0), .Q(q[0]));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(i1), .Q(q[1]));
  sky130_fd_sc_hd__buf_2 b0 (.A(i0), .X(q[2]));
  sky130_fd_sc_hd__buf_2 b1 (.A(i1), .X(q[3]));
  decap dc0 ();
  tap tp0 ();
endmodule
