// Smoke bench for cdr_logic around a behavioural ring, FLL pump and data source (design aid)
`timescale 1ps / 1fs

module smoke_tb;

  localparam real REFERENCE_HALF = 4000.0;
  localparam real TARGET_HZ = 4.0e9;

  typedef enum int {DATA_STATIC, DATA_PRBS, DATA_RANDOM} data_t;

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

  cdr_logic dut (.*);

  // ring: band frequency at the park level, scaled by band 3's curve from model/tt.params with
  // its slope about vdd/2 times kvco; vctrl integrates the pump at pump_rate
  localparam real PARK = 0.352;
  localparam real CENTRE = 0.35;
  real curve_v[5] = '{0.1, 0.225, 0.35, 0.475, 0.6};
  real curve_hz[5] = '{3.424035e9, 3.639539e9, 3.929888e9, 4.233859e9, 4.471717e9};

  // FLL pump current and filter capacitors at tt (model/tt.params)
  localparam real PUMP_AMPS = 4.14e-6;
  localparam real FILTER_C = 3.2e-12;
  localparam real RIPPLE_C = 0.16e-12;

  real   band_hz[8];
  real   kvco = 1.0;
  real   pump_rate = PUMP_AMPS / (FILTER_C + RIPPLE_C) * 1.0e-9;
  real   rail = 0.25;  // largest vctrl excursion from PARK, V
  real   vctrl = PARK;
  real   ring_hz = 4.0e9;
  real   half;
  bit    running = 1'b1;
  data_t data_mode = DATA_PRBS;
  logic [15:0] static_word = 16'h0f0f;
  logic [6:0]  prbs_state = 7'h7f;

  function automatic real curve(input real v);
    if (v <= curve_v[0]) return curve_hz[0];
    for (int i = 0; i < 4; i++)
      if (v <= curve_v[i + 1])
        return curve_hz[i] + (v - curve_v[i]) / (curve_v[i + 1] - curve_v[i]) * (curve_hz[i + 1] - curve_hz[i]);
    return curve_hz[4];
  endfunction

  function automatic real shape(input real v);
    real centre = curve(CENTRE);
    return (centre + kvco * (curve(v) - centre)) / (centre + kvco * (curve(PARK) - centre));
  endfunction

  // one corner: Kvco and C against tt
  task automatic corner(input real kvco_scale, input real c_scale);
    kvco = kvco_scale;
    pump_rate = PUMP_AMPS / (FILTER_C * c_scale + RIPPLE_C) * 1.0e-9;
  endtask

  initial forever begin
    if (!running) wait (running);
    ring_hz = $isunknown(band) || band_hz[band] <= 0.0 ? TARGET_HZ : band_hz[band] * shape(vctrl);
    half = 2.0e12 / ring_hz;
    #(half) clk1g = !clk1g;
    if (vctrl_rst) vctrl = PARK;
    else vctrl += (real'(fll_up) - real'(fll_dn)) * pump_rate * half / 1000.0;
    if (vctrl > PARK + rail) vctrl = PARK + rail;
    if (vctrl < PARK - rail) vctrl = PARK - rail;
  end

  always #(REFERENCE_HALF) ref_clk = !ref_clk;

  // data: PRBS7 once the PD is on and the ring is near the data rate
  function automatic logic [15:0] prbs_word();
    logic [15:0] bits;
    for (int i = 0; i < 16; i++) begin
      bits[i] = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[5:0], bits[i]};
    end
    return bits;
  endfunction

  wire near = ring_hz > TARGET_HZ * 0.997 && ring_hz < TARGET_HZ * 1.003;

  always @(negedge clk1g)
    if (!sig_det || data_mode == DATA_STATIC) des_data <= static_word;
    else if (data_mode == DATA_PRBS && pd_en && near) des_data <= prbs_word();
    else des_data <= 16'($urandom);

  // monitors
  int  failures = 0;
  int  fll_windows;
  real track_error;
  wire [3:0] state = dut.state;

  always @(posedge clk1g)
    if (dut.word_valid && dut.window_done && state == 4'd3) fll_windows++;

  bit idle_seen;
  always @(posedge clk1g)
    if (state == 4'd6) idle_seen = 1'b1;

  always @(posedge clk1g)
    if (dut.word_valid && state == 4'd3 && dut.seq.next == 3'd4) track_error = ring_hz / TARGET_HZ - 1.0;

  task automatic bands(input real lowest, input real ratio);
    for (int b = 0; b < 8; b++) band_hz[b] = lowest * ratio ** b;
  endtask

  task automatic restart();
    rst_n = 1'b0;
    vctrl = PARK;
    fll_windows = 0;
    track_error = 1.0;
    #20ns rst_n = 1'b1;
  endtask

  task automatic write(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic wait_state(input logic [3:0] code, input real limit_ns, output real taken_ns);
    real start;
    start = $realtime;
    taken_ns = -1.0;
    while ($realtime - start < limit_ns * 1000.0) begin
      #1ns;
      if (state == code) begin
        taken_ns = ($realtime - start) / 1000.0;
        return;
      end
    end
  endtask

  task automatic verdict(input string name, input bit good, input string detail);
    if (good) $display("case %s: ok %s", name, detail);
    else begin
      $display("case %s: FAILED %s", name, detail);
      failures++;
    end
  endtask

  // cold lock at one corner, from the band nearest 4 GHz
  task automatic cold(input string name, input real lowest, input real ratio, input real kvco_scale,
                      input real c_scale, input int expect_band);
    real taken;
    bands(lowest, ratio);
    corner(kvco_scale, c_scale);
    data_mode = DATA_PRBS;
    sig_det = 1'b1;
    restart();
    wait_state(4'd5, 20000.0, taken);
    verdict(name, taken > 0.0 && band == 3'(expect_band) && fll_windows <= 3,
           $sformatf("band %0d windows %0d error at TRACK %.3f %% lock %.2f us",
                     band, fll_windows, track_error * 100.0, taken / 1000.0));
  endtask

  real taken;
  real start;
  real delay;

  // sweep points: Kvco and C from ff through tt to ss (design review, finding 12), and start errors
  real kvcos[5] = '{1.341, 1.158, 1.0, 0.823, 0.677};
  real caps[5] = '{0.801, 0.895, 1.0, 1.095, 1.199};
  real starts[14] = '{-0.063, -0.05, -0.035, -0.02, -0.01, -0.005, -0.003, 0.003, 0.005, 0.01,
                      0.02, 0.035, 0.05, 0.063};
  int  histogram[6] = '{0, 0, 0, 0, 0, 0};
  int  worst = 0;

  initial begin
    bands(3.2e9, 1.105);

    // band choice and FLL at each corner's gain, from both ends of a band
    cold("tt", 3.2e9, 1.105, 1.0, 1.0, 2);
    cold("ss_low", 4.0e9 * 0.937 / 1.14 ** 3, 1.14, 0.677, 1.199, 3);
    cold("ss_high", 4.0e9 * 1.063 / 1.14 ** 4, 1.14, 0.677, 1.199, 4);
    cold("ff_low", 4.0e9 * 0.937 / 1.14 ** 5, 1.14, 1.341, 0.801, 5);
    cold("ff_high", 4.0e9 * 1.063 / 1.14 ** 2, 1.14, 1.341, 0.801, 2);
    cold("band0", 4.0e9 * 1.03, 1.1, 1.0, 1.0, 0);
    cold("band7", 4.0e9 * 0.97 / 1.1 ** 7, 1.1, 1.0, 1.0, 7);

    // no band reaches the reference
    bands(2.0e9, 1.07);
    restart();
    wait_state(4'd7, 5000.0, taken);
    #20ns;
    verdict("no_band", taken > 0.0 && cal_fail && vctrl_rst && !fll_up && !fll_dn && !pd_en,
           $sformatf("FAIL after %.2f us", taken / 1000.0));

    // vctrl at a rail in FLL
    bands(4.0e9 * 0.95 / 1.1 ** 3, 1.1);
    rail = 0.02;
    restart();
    wait_state(4'd7, 10000.0, taken);
    verdict("rail", taken > 0.0 && cal_fail, $sformatf("FAIL after %.2f us", taken / 1000.0));
    rail = 0.25;

    // enable cleared and set leaves FAIL
    bands(3.2e9, 1.105);
    write(3'd0, 16'h0000);
    wait_state(4'd0, 1000.0, taken);
    write(3'd0, 16'h0001);
    wait_state(4'd5, 20000.0, taken);
    verdict("enable", taken > 0.0, $sformatf("locked %.2f us after enable", taken / 1000.0));

    // no data at power-up: wait in IDLE, then lock when data come
    sig_det = 1'b0;
    restart();
    #15us;
    verdict("no_data", state == 4'd6 && !cal_fail && !pd_en, $sformatf("state %0d", state));
    sig_det = 1'b1;
    wait_state(4'd5, 5000.0, taken);
    verdict("data_late", taken > 0.0, $sformatf("locked %.2f us after sig_det", taken / 1000.0));

    // idle entry: sig_det falls
    #1234ps sig_det = 1'b0;
    start = $realtime;
    wait (!pd_en);
    delay = ($realtime - start) / (2.0 * half);
    wait_state(4'd6, 100.0, taken);
    verdict("sigdet_drop", delay <= 2.0 && taken >= 0.0, $sformatf("pd_en off %.2f cycles later", delay));

    // relock after idle
    #5us;
    sig_det = 1'b1;
    wait_state(4'd5, 5000.0, taken);
    verdict("relock", taken > 0.0, $sformatf("locked %.2f us after sig_det", taken / 1000.0));

    // A sig_det drop shorter than a word still holds pd_en off for 64 cycles. When the drop falls
    // on a step, the sequencer goes to IDLE and pd_en waits for an FLL window in range as well.
    #100ns sig_det = 1'b0;
    #1.2ns sig_det = 1'b1;
    wait (!pd_en);
    start = $realtime;
    idle_seen = 1'b0;
    wait (pd_en);
    delay = ($realtime - start) / (2.0 * half);
    verdict("sigdet_glitch", delay >= 64.0 && delay < (idle_seen ? 1200.0 : 70.0),
            $sformatf("pd_en off for %.1f cycles, IDLE %b", delay, idle_seen));
    wait_state(4'd5, 5000.0, taken);

    // equal words with sig_det still high
    @(posedge clk1g);
    data_mode = DATA_STATIC;
    @(negedge clk1g);
    @(negedge clk1g);
    start = $realtime;
    wait (!pd_en);
    delay = ($realtime - start) / (2.0 * half);
    verdict("equal_words", delay <= 2.0, $sformatf("pd_en off %.2f cycles after the second word", delay));
    #200ns;
    data_mode = DATA_PRBS;
    #500ns;
    verdict("equal_words_back", state == 4'd5 && pd_en, $sformatf("state %0d pd_en %b", state, pd_en));

    // clk1g stops in LOCKED
    running = 1'b0;
    #200ns;
    verdict("clock_stop", band == 3'd4 && !fll_up && !fll_dn && !pd_en && vctrl_rst,
           $sformatf("band %0d vctrl_rst %b pd_en %b", band, vctrl_rst, pd_en));
    running = 1'b1;
    wait_state(4'd1, 1000.0, taken);
    verdict("clock_back", taken >= 0.0, $sformatf("BIAS_WAIT %.2f us after restart", taken / 1000.0));
    wait_state(4'd5, 20000.0, taken);
    verdict("clock_relock", taken >= 0.0, $sformatf("locked %.2f us later", taken / 1000.0));

    // Random data with the PRBS7 checker as the lock criterion: three attempts, then FAIL. The
    // ring here has no PD, so the lock monitor alone would find it at the data's rate.
    data_mode = DATA_RANDOM;
    restart();
    #100ns write(3'd0, 16'h0021);
    wait_state(4'd7, 30000.0, taken);
    verdict("attempts", taken > 0.0 && dut.seq.failures == 2'd2,
           $sformatf("FAIL after %.2f us", taken / 1000.0));
    write(3'd0, 16'h0001);
    data_mode = DATA_PRBS;

    // band override and register read-back
    write(3'd0, 16'h0001 | 16'h0002 | (16'd5 << 2));
    #100ns;
    reg_addr = 3'd1;
    #20ns;
    verdict("override", band == 3'd5 && reg_rdata[8:6] == 3'd5,
           $sformatf("band %0d status %h", band, reg_rdata));
    write(3'd0, 16'h0001);

    // FLL windows over corners and start errors (band 4 nearest, neighbours 14 % away)
    begin
      data_mode = DATA_PRBS;
      sig_det = 1'b1;
      foreach (kvcos[g])
        foreach (starts[k]) begin
          bands(4.0e9 * (1.0 + starts[k]) / 1.14 ** 4, 1.14);
          corner(kvcos[g], caps[g]);
          restart();
          wait_state(4'd4, 20000.0, taken);
          if (taken < 0.0 || fll_windows > 5) histogram[5]++;
          else histogram[fll_windows]++;
          if (taken < 0.0 || fll_windows > 3)
            $display("  sweep: Kvco x %.3f, C x %.3f, start %.1f %%: %0d windows", kvcos[g], caps[g],
                     starts[k] * 100.0, fll_windows);
          if (fll_windows > worst) worst = fll_windows;
        end
      verdict("sweep", worst <= 3 && histogram[5] == 0,
              $sformatf("runs with 1..4 windows: %0d %0d %0d %0d, more or none %0d", histogram[1],
                        histogram[2], histogram[3], histogram[4], histogram[5]));
    end

    $display("smoke_failures = %0d", failures);
    $finish;
  end

endmodule
