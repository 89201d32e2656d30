// Reset test: every output bit of cdr_logic must be 0 or 1 in reset and after it
`timescale 1ps / 1ps

module reset_tb;

  localparam int OUTPUT_BITS = 58;

  logic        clk1g = 1'b0;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] des_data = 16'h0000;
  logic        sig_det = 1'b0;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'h0000;

  logic [15:0] reg_rdata;
  logic [2:0]  band;
  logic        fll_up;
  logic        fll_dn;
  logic        pd_en;
  logic        vctrl_rst;
  logic [31:0] word;
  logic        word_valid;
  logic        lock;
  logic        cal_fail;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int                     count;

  cdr_logic dut (.*);

  assign outputs = {reg_rdata, band, fll_up, fll_dn, pd_en, vctrl_rst, word, word_valid, lock, cal_fail};

  // clocks from time zero: 1 GHz and 125 MHz
  always #500 clk1g = !clk1g;
  always #4000 ref_clk = !ref_clk;

  // deserialiser words change on the falling edge
  always @(negedge clk1g) des_data <= des_data * 16'd25173 + 16'd13849;

  task automatic sample;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  initial begin
    // in reset, every register address
    #50ns;
    for (int k = 0; k < 16; k++) begin
      reg_addr = 3'(k);
      #5ns sample();
    end

    // after the release, over 2 us with the address stepping
    #100ns rst_n = 1'b1;
    for (int k = 0; k < 250; k++) begin
      reg_addr = 3'(k);
      #8ns sample();
    end

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) count += int'(unknown[i]);
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
