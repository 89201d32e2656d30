// Control and status registers on ref_clk, with their crossings to and from clk1g.
// Control bits change rarely, so clk1g takes them through two flops and accepts a value only
// when two successive samples agree. Status goes the other way by a toggle handshake: clk1g
// loads a holding register when it sees a new request, and ref_clk copies it only after the
// acknowledge has come back, so the copy never samples a changing bus.
module cdr_regs (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    // Only the control register takes written bits, and it has six.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] reg_rdata,

    input  logic        clk,
    input  logic        rst_n,
    input  logic        step,
    output logic        enable,
    output logic        band_override,
    output logic [2:0]  override_band,
    output logic        checker_lock,
    output logic        errors_clear,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [2:0]  band,
    input  logic [15:0] errors
);

  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_STATUS  = 3'd1;
  localparam logic [2:0] ADDR_ERRORS  = 3'd2;

  localparam logic [5:0] CONTROL_RESET = 6'b000001;
  localparam logic [2:0] BAND_RESET    = 3'd4;

  // ref_clk side
  logic [5:0]  control;
  logic        clear_toggle;
  logic        request;
  logic        ack_meta;
  logic        ack_sync;
  logic [8:0]  status;
  logic [15:0] status_errors;

  // clk1g side
  logic [5:0]  control_meta;
  logic [5:0]  control_sync;
  logic [5:0]  control_last;
  logic [5:0]  control_taken;
  logic        clear_meta;
  logic        clear_sync;
  logic        clear_last;
  logic        request_meta;
  logic        request_sync;
  logic        ack;
  logic [24:0] held;

  // register port
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      control      <= CONTROL_RESET;
      clear_toggle <= 1'b0;
    end else if (reg_write) begin
      if (reg_addr == ADDR_CONTROL) control <= reg_wdata[5:0];
      if (reg_addr == ADDR_ERRORS) clear_toggle <= !clear_toggle;
    end

  always_comb
    case (reg_addr)
      ADDR_CONTROL: reg_rdata = {10'd0, control};
      ADDR_STATUS:  reg_rdata = {7'd0, status};
      ADDR_ERRORS:  reg_rdata = status_errors;
      default:      reg_rdata = '0;
    endcase

  // status handshake, ref_clk side
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      request  <= 1'b0;
      ack_meta <= 1'b0;
      ack_sync <= 1'b0;
      status        <= {BAND_RESET, 4'd0, 1'b0, 1'b0};
      status_errors <= '0;
    end else begin
      ack_meta <= ack;
      ack_sync <= ack_meta;
      if (ack_sync == request) begin
        {status, status_errors} <= held;
        request <= !request;
      end
    end

  // control and clear, clk1g side
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      control_meta  <= CONTROL_RESET;
      control_sync  <= CONTROL_RESET;
      control_last  <= CONTROL_RESET;
      control_taken <= CONTROL_RESET;
      clear_meta    <= 1'b0;
      clear_sync    <= 1'b0;
      clear_last    <= 1'b0;
      errors_clear  <= 1'b0;
    end else begin
      control_meta <= control;
      control_sync <= control_meta;
      control_last <= control_sync;
      if (control_sync == control_last) control_taken <= control_sync;

      clear_meta <= clear_toggle;
      clear_sync <= clear_meta;
      clear_last <= clear_sync;
      if (clear_sync != clear_last) errors_clear <= 1'b1;
      else if (step) errors_clear <= 1'b0;
    end

  assign enable        = control_taken[0];
  assign band_override = control_taken[1];
  assign override_band = control_taken[4:2];
  assign checker_lock  = control_taken[5];

  // status handshake, clk1g side
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
      ack          <= 1'b0;
      held         <= {BAND_RESET, 4'd0, 1'b0, 1'b0, 16'd0};
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
      if (request_sync != ack) begin
        held <= {band, state, cal_fail, lock, errors};
        ack  <= request_sync;
      end
    end

endmodule
