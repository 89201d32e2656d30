// Clock watchdog on ref_clk. The clk1g domain echoes our reference toggle back to us, so a
// clk1g that runs keeps the echo changing once a reference cycle whatever its frequency.
// When the echo stays still for SILENT_TICKS cycles we raise stopped, which parks the loop on
// the outputs and holds the clk1g domain in reset until the echo moves again.
module cdr_watchdog (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic alive,
    output logic ref_toggle,
    output logic stopped
);

  // 64 ns: a running clk1g moves the echo at least every third reference cycle
  localparam logic [3:0] SILENT_TICKS = 4'd8;
  localparam logic [1:0] RESTART_CHANGES = 2'd2;

  logic       alive_meta;
  logic       alive_sync;
  logic       alive_last;
  logic [3:0] silent;
  logic [1:0] changes;

  wire changed = alive_sync != alive_last;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ref_toggle <= 1'b0;
      alive_meta <= 1'b0;
      alive_sync <= 1'b0;
      alive_last <= 1'b0;
      silent     <= '0;
      changes    <= '0;
      stopped    <= 1'b0;
    end else begin
      ref_toggle <= !ref_toggle;
      alive_meta <= alive;
      alive_sync <= alive_meta;
      alive_last <= alive_sync;

      if (changed) silent <= '0;
      else if (silent != SILENT_TICKS) silent <= silent + 4'd1;

      // stop and restart
      if (!stopped) begin
        changes <= '0;
        if (silent == SILENT_TICKS) stopped <= 1'b1;
      end else if (changed) begin
        if (changes == RESTART_CHANGES - 2'd1) begin
          stopped <= 1'b0;
          changes <= '0;
        end else begin
          changes <= changes + 2'd1;
        end
      end
    end

endmodule
