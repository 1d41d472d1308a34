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
        (A +=> X) = (0.1967, 0.1837);
        (B +=> X) = (0.2078, 0.1989);
        (C +=> X) = (0.2056, 0.1984);
        (D +=> X) = (0.1986, 0.1833);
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
        (A +=> X) = (0.2259, 0.2175);
        (B +=> X) = (0.2361, 0.2329);
        (C +=> X) = (0.2339, 0.2324);
        (D +=> X) = (0.2279, 0.2171);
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
    assign ERR = ~CLK & (q ^ s);         // held low while CLK = 1 (compare gated by the clock)

    specify
        (posedge CLK => (ERR : D)) = (0.3285);
        (negedge CLK => (ERR : D)) = (0.31);
        (posedge CLK => (Q +: D)) = (0.4014, 0.3929);
        $width(posedge CLK, 0.3127);
        $width(negedge CLK, 0.3294);
        $setup(posedge D, posedge CLK, 0.009183);
        $setup(negedge D, posedge CLK, 0.06502);
        $hold(posedge CLK, posedge D, 0.01394);
        $hold(posedge CLK, negedge D, 0.0812);
        $setup(posedge D, negedge CLK, 0.01357);
        $setup(negedge D, negedge CLK, 0.1453);
        $hold(negedge CLK, posedge D, 0.1383);
        // hold_falling (negedge CLK, negedge D): -0.09219 ns, negative: no $hold limit (the interval is inside its pair's check)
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
    assign ERR = ~CLK & (q ^ s);         // held low while CLK = 1 (compare gated by the clock)

    specify
        (posedge CLK => (ERR : D)) = (0.3651);
        (negedge CLK => (ERR : D)) = (0.3376);
        (posedge CLK => (Q +: D)) = (0.4159, 0.4077);
        $width(posedge CLK, 0.332);
        $width(negedge CLK, 0.3332);
        $setup(posedge D, posedge CLK, 0.006058);
        $setup(negedge D, posedge CLK, 0.06238);
        $hold(posedge CLK, posedge D, 0.0167);
        $hold(posedge CLK, negedge D, 0.0871);
        $setup(posedge D, negedge CLK, 0.001191);
        $setup(negedge D, negedge CLK, 0.1485);
        $hold(negedge CLK, posedge D, 0.1477);
        // hold_falling (negedge CLK, negedge D): -0.08917 ns, negative: no $hold limit (the interval is inside its pair's check)
    endspecify
endmodule

// razor_ff (reference: kanaryflop.schematic.behaviour)
module kanaryflop__razor_4 (ERR, Q, CLK, D);
    output ERR;
    output Q;
    input CLK;
    input D;

    reg q, s;                            // main flip-flop, shadow latch
    always @(posedge CLK) q <= D;
    always @(CLK or D) if (CLK) s <= D;
    assign Q = q;
    assign ERR = ~CLK & (q ^ s);         // held low while CLK = 1 (compare gated by the clock)

    specify
        (posedge CLK => (ERR : D)) = (0.3718);
        (negedge CLK => (ERR : D)) = (0.3825);
        (posedge CLK => (Q +: D)) = (0.3923, 0.4018);
        $width(posedge CLK, 0.2699);
        $width(negedge CLK, 0.3363);
        $setup(posedge D, posedge CLK, 0.07083);
        $setup(negedge D, posedge CLK, 0.1366);
        // hold_rising (posedge CLK, posedge D): -0.04746 ns, negative: no $hold limit (the interval is inside its pair's check)
        $hold(posedge CLK, negedge D, 0.0135);
        // setup_falling (posedge D, negedge CLK): -0.005216 ns, negative: no $setup limit (the interval is inside its pair's check)
        $setup(negedge D, negedge CLK, 0.1536);
        $hold(negedge CLK, posedge D, 0.1166);
        // hold_falling (negedge CLK, negedge D): -0.09719 ns, negative: no $hold limit (the interval is inside its pair's check)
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
        (posedge E => (ERR +: E)) = (0.2133);
        (negedge CLR_B => (ERR +: CLR_B)) = (0.1936);
        $width(negedge CLR_B, 0.2454);
        $recovery(posedge CLR_B, negedge E, 0.4198);
        // removal_falling (posedge CLR_B, negedge E): -0.2816 ns, negative: no $removal limit (the interval is inside its pair's check)
        $width(posedge E, 0.2185);
    endspecify
endmodule
