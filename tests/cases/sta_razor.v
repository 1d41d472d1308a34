// Small gate-level netlist for the OpenSTA check of the sequential Liberty: a Razor flip-flop
// between kit cells; its Q feeds a kit flip-flop through an inverter, its ERR is collected by
// another kit flip-flop, and a kit flip-flop launches its D.
module sta_razor (clk, d_in, q_out, err_out);
    input clk, d_in;
    output q_out, err_out;
    wire l, n0, q, nq, err;
    sky130_fd_sc_hd__dfxtp_1 r_in (.CLK(clk), .D(d_in), .Q(l));
    sky130_fd_sc_hd__inv_1 u_d (.A(l), .Y(n0));
    kanaryflop__razor_1 u_razor (.CLK(clk), .D(n0), .Q(q), .ERR(err));
    sky130_fd_sc_hd__inv_1 u_q (.A(q), .Y(nq));
    sky130_fd_sc_hd__dfxtp_1 r_q (.CLK(clk), .D(nq), .Q(q_out));
    sky130_fd_sc_hd__dfxtp_1 r_err (.CLK(clk), .D(err), .Q(err_out));
endmodule
