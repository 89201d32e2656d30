// Latch check case: the same hold as a flip-flop
module rtl_no_latch (
    input  logic clk,
    input  logic enable,
    input  logic data,
    output logic hold
);

  always_ff @(posedge clk) if (enable) hold <= data;

endmodule
