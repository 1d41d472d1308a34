// kanaryflop: behavioural models with specify delays from kanaryflop__tt_025C_1v80.lib (middle table point).
// Written by kanaryflop.views.verilog; plain Verilog-2001.
`timescale 1ns / 1ps

module kanaryflop__or4_1 (X, A, B, C, D);
    output X;
    input A;
    input B;
    input C;
    input D;

    assign X = A | B | C | D;

    specify
        (A +=> X) = (0.1972, 0.1844);
        (B +=> X) = (0.2078, 0.1991);
        (C +=> X) = (0.2063, 0.1987);
        (D +=> X) = (0.1991, 0.1839);
    endspecify
endmodule

module kanaryflop__or4_2 (X, A, B, C, D);
    output X;
    input A;
    input B;
    input C;
    input D;

    assign X = A | B | C | D;

    specify
        (A +=> X) = (0.2263, 0.2167);
        (B +=> X) = (0.233, 0.2313);
        (C +=> X) = (0.2346, 0.2312);
        (D +=> X) = (0.2251, 0.2159);
    endspecify
endmodule

// razor_ff (reference: kanaryflop.schematic.behaviour)
module kanaryflop__razor_1 (ERR, Q, CLK, D);
    output ERR;
    output Q;
    input CLK;
    input D;

    reg q, s;                            // main flip-flop, shadow latch
    always @(posedge CLK) q <= D;
    always @(CLK or D) if (CLK) s <= D;
    assign Q = q;
    assign ERR = q ^ s;

    specify
        (posedge CLK => (ERR : D)) = (0.6263);
        (D => ERR) = (0.4323, 0.4999);
        (posedge CLK => (Q +: D)) = (0.4924, 0.4429);
        $width(posedge CLK, 0.8333);
        $width(negedge CLK, 0.8333);
        $setup(posedge D, posedge CLK, 0.03809);
        $setup(negedge D, posedge CLK, 0.05178);
        $hold(posedge CLK, posedge D, 0.06543);
        // hold_rising (posedge CLK, negedge D): -0.01912 ns, negative: no $hold limit (the interval is inside its pair's check)
        // setup_falling (posedge D, negedge CLK): -0.09185 ns, negative: no $setup limit (the interval is inside its pair's check)
        $setup(negedge D, negedge CLK, 0.1345);
        $hold(negedge CLK, posedge D, 0.1134);
        // hold_falling (negedge CLK, negedge D): -0.1068 ns, negative: no $hold limit (the interval is inside its pair's check)
    endspecify
endmodule

// razor_ff (reference: kanaryflop.schematic.behaviour)
module kanaryflop__razor_2 (ERR, Q, CLK, D);
    output ERR;
    output Q;
    input CLK;
    input D;

    reg q, s;                            // main flip-flop, shadow latch
    always @(posedge CLK) q <= D;
    always @(CLK or D) if (CLK) s <= D;
    assign Q = q;
    assign ERR = q ^ s;

    specify
        (posedge CLK => (ERR : D)) = (0.7009);
        (D => ERR) = (0.4377, 0.5173);
        (posedge CLK => (Q +: D)) = (0.5215, 0.4774);
        $width(posedge CLK, 0.8333);
        $width(negedge CLK, 0.8333);
        $setup(posedge D, posedge CLK, 0.04809);
        $setup(negedge D, posedge CLK, 0.05677);
        $hold(posedge CLK, posedge D, 0.06043);
        // hold_rising (posedge CLK, negedge D): -0.02912 ns, negative: no $hold limit (the interval is inside its pair's check)
        // setup_falling (posedge D, negedge CLK): -0.09685 ns, negative: no $setup limit (the interval is inside its pair's check)
        $setup(negedge D, negedge CLK, 0.142);
        $hold(negedge CLK, posedge D, 0.1184);
        // hold_falling (negedge CLK, negedge D): -0.1067 ns, negative: no $hold limit (the interval is inside its pair's check)
    endspecify
endmodule

// sticky_error_latch (reference: kanaryflop.schematic.behaviour)
module kanaryflop__errlatch_1 (ERR, CLR_B, E);
    output ERR;
    input CLR_B;
    input E;

    reg e;
    always @(E or CLR_B)
        if (!CLR_B) e <= 1'b0; else if (E) e <= 1'b1;
    assign ERR = e;

    specify
        (posedge E => (ERR +: E)) = (0.2169);
        (negedge CLR_B => (ERR +: CLR_B)) = (0.2053);
        $width(negedge CLR_B, 0.8333);
        $recovery(posedge CLR_B, negedge E, 0.4307);
        // removal_falling (posedge CLR_B, negedge E): -0.2976 ns, negative: no $removal limit (the interval is inside its pair's check)
        $width(posedge E, 0.8333);
    endspecify
endmodule
