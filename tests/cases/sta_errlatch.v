// Small gate-level netlist for the OpenSTA check of the sticky error latch's Liberty: an error
// flag launched by a kit flip-flop sets the latch (E, through a kit buffer), another kit
// flip-flop drives its clear (CLR_B), and a kit flip-flop samples ERR.
module sta_errlatch (clk, e_in, clr_in, err_out);
    input clk, e_in, clr_in;
    output err_out;
    wire e0, e, clr_b, err;
    sky130_fd_sc_hd__dfxtp_1 r_e (.CLK(clk), .D(e_in), .Q(e0));
    sky130_fd_sc_hd__buf_1 u_e (.A(e0), .X(e));
    sky130_fd_sc_hd__dfxtp_1 r_clr (.CLK(clk), .D(clr_in), .Q(clr_b));
    kanaryflop__errlatch_1 u_err (.CLR_B(clr_b), .E(e), .ERR(err));
    sky130_fd_sc_hd__dfxtp_1 r_err (.CLK(clk), .D(err), .Q(err_out));
endmodule
