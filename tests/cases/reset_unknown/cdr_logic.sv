// Reset test case: band and lock are flops with no reset (four bits stay x) and word_valid is
// left undriven (one bit stays z), so the bench must count five unknown output bits.
module cdr_logic (
    input  logic        clk1g,
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [15:0] des_data,
    input  logic        sig_det,
    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [2:0]  band,
    output logic        fll_up,
    output logic        fll_dn,
    output logic        pd_en,
    output logic        vctrl_rst,
    output logic [31:0] word,
    output wire         word_valid,
    output logic        lock,
    output logic        cal_fail
);

  always_ff @(posedge clk1g)
    if (band == 3'd7) begin
      band <= 3'd0;
      lock <= 1'b1;
    end

  always_ff @(posedge clk1g or negedge rst_n)
    if (!rst_n) word <= '0;
    else word <= {des_data, word[31:16]};

  assign reg_rdata = reg_write ? reg_wdata : {13'd0, reg_addr};
  assign fll_up    = 1'b0;
  assign fll_dn    = 1'b0;
  assign pd_en     = sig_det;
  assign vctrl_rst = 1'b1;
  assign cal_fail  = 1'b0;

  wire unused = ref_clk;

endmodule
