// Small gate-level netlist for the OpenSTA check of the kanaryflop Liberty views: error flags
// from kit flip-flops collected through both OR4 drives, with kit gates around them.
module sta_or4 (clk, e0, e1, e2, e3, e4, e5, err);
    input clk, e0, e1, e2, e3, e4, e5;
    output err;
    wire q0, q1, q2, q3, o1, n1, o2;
    sky130_fd_sc_hd__dfxtp_1 r0 (.CLK(clk), .D(e0), .Q(q0));
    sky130_fd_sc_hd__dfxtp_1 r1 (.CLK(clk), .D(e1), .Q(q1));
    sky130_fd_sc_hd__dfxtp_1 r2 (.CLK(clk), .D(e2), .Q(q2));
    sky130_fd_sc_hd__dfxtp_1 r3 (.CLK(clk), .D(e3), .Q(q3));
    kanaryflop__or4_1 u_or1 (.A(q0), .B(q1), .C(q2), .D(q3), .X(o1));
    sky130_fd_sc_hd__inv_1 u_inv (.A(o1), .Y(n1));
    kanaryflop__or4_2 u_or2 (.A(e4), .B(n1), .C(e5), .D(q0), .X(o2));
    sky130_fd_sc_hd__dfxtp_1 r_err (.CLK(clk), .D(o2), .Q(err));
endmodule
