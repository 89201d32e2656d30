// 16:32 gearbox and idle-word detector, both on every clk1g cycle.
// The first deserialiser word of a pair goes to bits 15:0, so the first bit received stays in bit 0.
// Two equal successive words raise quiet at once, and four words with transitions in a row clear it.
// edgeless tells whether the last word had no transition at all, as a stuck data path gives, and
// clock_like whether the last repeated word had edges and repeats every 4 bits, as 1010 and 1100
// sampled at a fixed phase give.
module cdr_gearbox (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] des_data,
    output logic [31:0] word,
    output logic        word_valid,
    output logic        quiet,
    output logic        edgeless,
    output logic        clock_like
);

  localparam logic [2:0] ACTIVE_WORDS = 3'd4;

  logic        second;
  logic [15:0] first_half;
  logic [15:0] last_data;
  logic [2:0]  active_count;

  wire repeated  = des_data == last_data;
  wire has_edges = des_data != 16'h0000 && des_data != 16'hffff;
  wire periodic  = des_data == {4{des_data[3:0]}};

  // pairing
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      second     <= 1'b0;
      first_half <= '0;
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      second     <= !second;
      word_valid <= second;
      if (second) word <= {des_data, first_half};
      else first_half <= des_data;
    end

  // idle words
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_data    <= '0;
      quiet        <= 1'b1;
      edgeless     <= 1'b1;
      clock_like   <= 1'b0;
      active_count <= '0;
    end else begin
      last_data <= des_data;
      edgeless  <= !has_edges;
      if (repeated) begin
        quiet        <= 1'b1;
        clock_like   <= has_edges && periodic;
        active_count <= '0;
      end else if (!has_edges) begin
        active_count <= '0;
      end else if (active_count == ACTIVE_WORDS - 3'd1) begin
        quiet <= 1'b0;
      end else begin
        active_count <= active_count + 3'd1;
      end
    end

endmodule
