// Ordinary logic for the dont_use check (tests/test_dont_use.py): a 4-input OR and a flip-flop,
// nothing that names a library cell. Synthesised as OpenROAD-flow-scripts does on sky130hd
// (the kit's tt Liberty plus the library's), it must map onto kit cells only.
module synth_or_ff (clk, a, b, c, d, y, q);
    input clk, a, b, c, d;
    output y;
    output reg q;
    assign y = a | b | c | d;
    always @(posedge clk) q <= y;
endmodule
