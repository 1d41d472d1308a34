// Small gate-level netlist for the block's sign-off STA checks (tests/test_block_verdicts.py): the
// routed block's kinds of cell and path in a few instances -- Razor flip-flops of every drive
// sampling input ports, their ERR through an OR4 into the sticky error latch and out at err, a
// kit flip-flop with an asynchronous reset (recovery and removal checks), kit gates between.
module block_sta (clk, rst_b, clr_b, d0, d1, d2, q0, q1, q2, qr, err);
    input clk, rst_b, clr_b, d0, d1, d2;
    output q0, q1, q2, qr, err;
    wire b0, b1, b2, e0, e1, e2, x, err_any;
    sky130_fd_sc_hd__buf_1 u_b0 (.A(d0), .X(b0));
    sky130_fd_sc_hd__buf_1 u_b1 (.A(d1), .X(b1));
    sky130_fd_sc_hd__buf_1 u_b2 (.A(d2), .X(b2));
    kanaryflop__razor_1 u_s0_ff0 (.CLK(clk), .D(b0), .Q(q0), .ERR(e0));
    kanaryflop__razor_2 u_s0_ff1 (.CLK(clk), .D(b1), .Q(q1), .ERR(e1));
    kanaryflop__razor_4 u_s0_ff2 (.CLK(clk), .D(b2), .Q(q2), .ERR(e2));
    sky130_fd_sc_hd__xor2_1 u_x (.A(b0), .B(b1), .X(x));
    sky130_fd_sc_hd__dfrtp_1 u_r (.CLK(clk), .D(x), .RESET_B(rst_b), .Q(qr));
    kanaryflop__or4_2 u_or (.A(e0), .B(e1), .C(e2), .D(1'b0), .X(err_any));
    kanaryflop__errlatch_1 u_errlatch (.CLR_B(clr_b), .E(err_any), .ERR(err));
endmodule
