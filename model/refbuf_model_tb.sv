// ---------------------------------------------------------------------------
// refbuf_model_tb.sv  macro wake-up on the model with the sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module refbuf_model_tb #(
  parameter real VDDA            = 1.20,
  parameter int  WAKE_CYCLES     = 0,
  parameter real T_EN_US         = 2.52,
  parameter real T_STOP_US       = 24.52,
  // core model, passed on unchanged
  parameter real T_START_US      = 1.20,
  parameter real T_DRIVE_US      = 0.35,
  parameter real T_BIAS_OK_US    = 1.60,
  parameter real LAND_MV         = 0.0,
  parameter real TAU_DIV_US      = 0.50,
  parameter real TAU_NORMAL_US   = 0.21,
  parameter real TAU_FAST_US     = 0.15,
  parameter real SLEW_NORMAL_VUS = 0.10,
  parameter real SLEW_FAST_VUS   = 0.15,
  parameter real KICK_MV         = 27.0,
  parameter real ERROR_MV        = 0.28,
  parameter real FAST_STEP_MV    = 0.0,
  parameter real FAST_OFF_MV     = 1.0,
  parameter real IDD_ON_UA       = 16.5,
  parameter real IDD_FAST_UA     = 5.0,
  parameter real IDD_PD_NA       = 2.3,
  parameter real TAU_PD_NS       = 20.0,
  parameter real STEP_NS         = 5.0
);

  // -------------------------------------------------------------------------
  // Macro
  // -------------------------------------------------------------------------
  logic       clk   = 1'b0;
  logic       rst_n;
  logic       en;
  logic [3:0] wake_cycles = WAKE_CYCLES[3:0];
  logic       en_a;
  logic       fast_a;
  logic       bias_ok;
  logic       ready;
  real        vdda = VDDA;
  real        vout;
  real        idd;

  refbuf_seq sequencer (
    .clk         (clk),
    .rst_n       (rst_n),
    .en          (en),
    .wake_cycles (wake_cycles),
    .bias_ok     (bias_ok),
    .en_a        (en_a),
    .fast_a      (fast_a),
    .ready       (ready)
  );

  refbuf_core_model #(
    .T_START_US      (T_START_US),
    .T_DRIVE_US      (T_DRIVE_US),
    .T_BIAS_OK_US    (T_BIAS_OK_US),
    .LAND_MV         (LAND_MV),
    .TAU_DIV_US      (TAU_DIV_US),
    .TAU_NORMAL_US   (TAU_NORMAL_US),
    .TAU_FAST_US     (TAU_FAST_US),
    .SLEW_NORMAL_VUS (SLEW_NORMAL_VUS),
    .SLEW_FAST_VUS   (SLEW_FAST_VUS),
    .KICK_MV         (KICK_MV),
    .ERROR_MV        (ERROR_MV),
    .FAST_STEP_MV    (FAST_STEP_MV),
    .FAST_OFF_MV     (FAST_OFF_MV),
    .IDD_ON_UA       (IDD_ON_UA),
    .IDD_FAST_UA     (IDD_FAST_UA),
    .IDD_PD_NA       (IDD_PD_NA),
    .TAU_PD_NS       (TAU_PD_NS),
    .STEP_NS         (STEP_NS)
  ) core (
    .vdda    (vdda),
    .en_a    (en_a),
    .fast_a  (fast_a),
    .vout    (vout),
    .bias_ok (bias_ok),
    .idd     (idd)
  );

  // -------------------------------------------------------------------------
  // Stimulus
  // -------------------------------------------------------------------------
  // CLK rises at 0.5 us and every 1 us after, RST_N is released at 0.2 us
  // and EN rises 20 ns after a rising CLK edge, as in the transistor run.
  initial begin
    #500.0;
    forever begin
      clk = 1'b1;
      #500.0 clk = 1'b0;
      #500.0;
    end
  end

  initial begin
    rst_n = 1'b0;
    #200.0 rst_n = 1'b1;
  end
  initial begin
    en = 1'b0;
    #(T_EN_US * 1000.0) en = 1'b1;
  end

  // -------------------------------------------------------------------------
  // Waveform
  // -------------------------------------------------------------------------
  // VOUT is sampled half a model step after each update, and every logic
  // edge gets a row before and after it at the same time.
  string path;
  int    file;
  logic  last_ready, last_fast_a, last_en_a, last_bias_ok;

  task automatic write_row(input logic ready_bit, input logic fast_bit,
                           input logic enable_bit, input logic bias_bit);
    $fdisplay(file, "%.6e %.9e %0d %0d %0d %0d %.6e",
              $realtime * 1.0e-9, vout, ready_bit, fast_bit, enable_bit, bias_bit, idd);
  endtask

  initial begin
    if (!$value$plusargs("wave=%s", path)) begin
      $display("refbuf_model_tb: no +wave=FILE");
      $fatal(1);
    end
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("refbuf_model_tb: cannot write %s", path);
      $fatal(1);
    end
    $fdisplay(file, "time vout ready fast_a en_a bias_ok idd");
    {last_ready, last_fast_a, last_en_a, last_bias_ok} = 4'b0000;
    #(0.5 * STEP_NS);
    forever begin
      write_row(ready, fast_a, en_a, bias_ok);
      #(STEP_NS);
    end
  end

  // Edges at time zero are left out, because the first sample holds them.
  always @(ready or fast_a or en_a or bias_ok)
    if ($realtime > 0.0) begin
      write_row(last_ready, last_fast_a, last_en_a, last_bias_ok);
      write_row(ready, fast_a, en_a, bias_ok);
      {last_ready, last_fast_a, last_en_a, last_bias_ok} = {ready, fast_a, en_a, bias_ok};
    end

  initial begin
    #(T_STOP_US * 1000.0);
    $fclose(file);
    $finish;
  end

endmodule
