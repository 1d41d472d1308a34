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
        (A +=> X) = (0.1974, 0.1844);
        (B +=> X) = (0.208, 0.1992);
        (C +=> X) = (0.2065, 0.1988);
        (D +=> X) = (0.1992, 0.1839);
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
        (A +=> X) = (0.2263, 0.2166);
        (B +=> X) = (0.233, 0.2312);
        (C +=> X) = (0.2347, 0.2311);
        (D +=> X) = (0.2251, 0.2158);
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
        (posedge E => (ERR +: E)) = (0.22);
        (negedge CLR_B => (ERR +: CLR_B)) = (0.2092);
        $width(negedge CLR_B, 0.8374);
        $recovery(posedge CLR_B, negedge E, 0.4375);
        // removal_falling (posedge CLR_B, negedge E): -0.3047 ns, negative: no $removal limit (the interval is inside its pair's check)
        $width(posedge E, 0.8374);
    endspecify
endmodule
