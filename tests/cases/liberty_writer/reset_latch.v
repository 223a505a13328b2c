module reset_latch (
    input  wire gate_n,
    input  wire reset_n,
    input  wire data,
    output reg  held
);
    always @*
        if (!reset_n)
            held = 1'b0;
        else if (!gate_n)
            held = data;
endmodule
