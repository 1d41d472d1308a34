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
