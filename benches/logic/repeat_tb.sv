// Lock must not come back while the words repeat: lock on varied words, hold one word for 1 us,
// and release it, many times with the hold's start moved against the lock monitor's windows.
`timescale 1ps / 1ps

module repeat_tb;

  localparam int HOLD_CYCLES = 1000;

  logic        clk1g = 1'b0;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] des_data = 16'h1234;
  logic        sig_det = 1'b1;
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

  cdr_logic dut (.*);

  // the ring on target: clk1g at 1 GHz against the 125 MHz reference, at an odd phase
  always #500 clk1g = !clk1g;
  initial begin
    #1234;
    forever #4000 ref_clk = !ref_clk;
  end

  // varied words from an LFSR, or the held word
  logic [15:0] lfsr = 16'hace1;
  logic        holding = 1'b0;
  logic [15:0] held_word = 16'hcccc;

  always @(posedge clk1g) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    des_data <= holding ? held_word : {lfsr[7:0], lfsr[15:8]} ^ 16'h5a5a;
  end

  // The hold starts from 90 ns to 0 ns ahead of the end of a monitor window in LOCKED, 1 ns
  // apart, so that lock falls while that window's verdict is on its way.
  localparam int LEAD_NS = 90;

  int  relocks = 0;
  int  kept = 0;
  bit  fell;
  time verdict;
  time period;

  initial begin
    void'($value$plusargs("word=%h", held_word));
    #20ns rst_n = 1'b1;

    for (int lead = LEAD_NS; lead >= 0; lead--) begin
      wait (lock === 1'b1);
      @(posedge dut.monitor_done);
      @(posedge dut.monitor_done) verdict = $time;
      @(posedge dut.monitor_done) period = $time - verdict;
      #(period - lead * 1ns);

      // lock falls once while the word is held, and never rises again
      @(posedge clk1g) holding = 1'b1;
      fell = 1'b0;
      repeat (HOLD_CYCLES) begin
        @(posedge clk1g);
        if (!lock) fell = 1'b1;
        else if (fell) begin
          relocks++;
          $display("lead %0d ns: lock back at %0t ps", lead, $time);
          fell = 1'b0;
        end
      end
      if (!fell) kept++;
      holding = 1'b0;
    end

    $display("repeat_trials = %0d", LEAD_NS + 1);
    $display("repeat_relocks = %0d", relocks);
    $display("repeat_lock_kept = %0d", kept);
    $finish;
  end

  // a stuck lane must not hang the bench
  initial begin
    #50ms;
    $display("repeat_timeout = 1");
    $finish;
  end

endmodule
