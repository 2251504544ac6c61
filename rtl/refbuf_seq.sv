// ---------------------------------------------------------------------------
// refbuf_seq.sv  wake-up sequencer of the reference buffer
// ---------------------------------------------------------------------------

module refbuf_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [3:0] wake_cycles,
  input  logic       bias_ok,
  output logic       en_a,
  output logic       fast_a,
  output logic       ready
);

  localparam logic [4:0] SETTLE_CYCLES = 5'd2;
  localparam logic [2:0] BIAS_CYCLES   = 3'd6;

  // -------------------------------------------------------------------------
  // Clear
  // -------------------------------------------------------------------------
  // EN low resets every register without a clock, so the analog core parks
  // even when CLK stops together with EN. Only the rise of EN is synchronised.
  logic clear_n;

  assign clear_n = rst_n & en;

  // -------------------------------------------------------------------------
  // Synchronisers
  // -------------------------------------------------------------------------
  logic en_meta;
  logic bias_meta;
  logic bias_sync;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      en_meta   <= 1'b0;
      en_a      <= 1'b0;
      bias_meta <= 1'b0;
      bias_sync <= 1'b0;
    end else begin
      en_meta   <= 1'b1;
      en_a      <= en_meta;
      bias_meta <= bias_ok;
      bias_sync <= bias_meta;
    end

  // -------------------------------------------------------------------------
  // Counters
  // -------------------------------------------------------------------------
  logic [4:0] wake_count;
  logic [4:0] wake_count_next;
  logic [2:0] bias_count;
  logic [2:0] bias_count_next;

  assign wake_count_next = !en_a              ? 5'd0
                         : (&wake_count)      ? wake_count
                         :                      wake_count + 5'd1;

  // bias_meta clears the window one cycle ahead of bias_sync, so READY falls
  // within two cycles of a lost bias_ok. It has had a full cycle to settle.
  assign bias_count_next = !(bias_meta && bias_sync)   ? 3'd0
                         : (bias_count == BIAS_CYCLES) ? bias_count
                         :                               bias_count + 3'd1;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      wake_count <= 5'd0;
      bias_count <= 3'd0;
    end else begin
      wake_count <= wake_count_next;
      bias_count <= bias_count_next;
    end

  // -------------------------------------------------------------------------
  // Outputs
  // -------------------------------------------------------------------------
  // Both outputs are decoded from the next counter state so that fast_a
  // rises with en_a and READY rises on exactly the planned edge.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      fast_a <= 1'b0;
      ready  <= 1'b0;
    end else begin
      fast_a <= en_meta && (wake_count_next < {1'b0, wake_cycles});
      ready  <= (wake_count_next >= {1'b0, wake_cycles} + SETTLE_CYCLES)
             && (bias_count_next == BIAS_CYCLES);
    end

endmodule
