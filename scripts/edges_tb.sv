// ---------------------------------------------------------------------------
// edges_tb.sv  sequencer RTL replaying measured input edges
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module edges_tb;

  // -------------------------------------------------------------------------
  // Device
  // -------------------------------------------------------------------------
  // EN and RST_N start high, so the first stimulus line gives the clear a
  // falling edge.
  logic       clk         = 1'b0;
  logic       rst_n       = 1'b1;
  logic       en          = 1'b1;
  logic       bias_ok     = 1'b0;
  logic [3:0] wake_cycles = 4'd0;
  wire        en_a;
  wire        fast_a;
  wire        ready;

  refbuf_seq dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .en          (en),
    .wake_cycles (wake_cycles),
    .bias_ok     (bias_ok),
    .en_a        (en_a),
    .fast_a      (fast_a),
    .ready       (ready)
  );

  // -------------------------------------------------------------------------
  // Output changes
  // -------------------------------------------------------------------------
  always @(en_a)   $display("%0d en_a %b", $time, en_a);
  always @(fast_a) $display("%0d fast_a %b", $time, fast_a);
  always @(ready)  $display("%0d ready %b", $time, ready);

  // -------------------------------------------------------------------------
  // Stimulus
  // -------------------------------------------------------------------------
  // One line per edge: time in ps, input (0 clk, 1 rst_n, 2 en, 3 bias_ok)
  // and its new level.
  string  path;
  integer file;
  integer count;
  integer cycles;
  longint at;
  integer input_code;
  integer level;

  initial begin
    if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("wake_cycles=%d", cycles)) begin
      $display("error: +stimulus and +wake_cycles are needed");
      $finish;
    end
    if (cycles < 0 || cycles > 15) begin
      $display("error: wake_cycles %0d out of range", cycles);
      $finish;
    end
    wake_cycles = cycles[3:0];

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end

    forever begin
      count = $fscanf(file, "%d %d %d\n", at, input_code, level);
      if (count == -1) break;
      if (count != 3 || at < $time || level < 0 || level > 1) begin
        $display("error: bad stimulus line after %0d ps", $time);
        $finish;
      end
      #(at - $time);
      case (input_code)
        0:       clk     = level[0];
        1:       rst_n   = level[0];
        2:       en      = level[0];
        3:       bias_ok = level[0];
        default: begin
          $display("error: no input %0d", input_code);
          $finish;
        end
      endcase
    end

    #1;
    $display("%0d end", $time);
    $finish;
  end

endmodule
