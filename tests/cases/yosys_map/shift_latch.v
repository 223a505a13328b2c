module shift_latch (
    input  wire       clock,
    input  wire       reset_n,
    input  wire       data,
    input  wire       enable,
    output wire [3:0] stages,
    output reg        held
);
    reg [3:0] shift;

    always @(posedge clock or negedge reset_n)
        if (!reset_n)
            shift <= 4'b0000;
        else
            shift <= {shift[2:0], data};

    always @*
        if (enable)
            held = shift[3];

    assign stages = shift;
endmodule
