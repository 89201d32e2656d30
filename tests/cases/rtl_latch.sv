// Latch check case: hold is a transparent latch on enable
module rtl_latch (
    input  logic enable,
    input  logic data,
    output logic hold
);

  always @* if (enable) hold = data;

endmodule
