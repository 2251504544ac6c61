// ---------------------------------------------------------------------------
// refbuf_seq_model_tb.sv  sequencer driving the real-number core model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module refbuf_seq_model_tb #(
  parameter real VDDA            = 1.20,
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

  localparam realtime PERIOD       = 1000.0;
  localparam realtime CLEAR_LIMIT  = 1.0;
  localparam realtime SAMPLE_DELAY = 1.0;
  localparam realtime CLOCK_STOP   = 20000.0;
  localparam realtime WATCHDOG     = 5.0e6;
  localparam int      SETTLE       = 2;
  localparam int      BIAS_WINDOW  = 6;
  localparam int      SYNC_STAGES  = 2;
  localparam int      READY_EDGES  = 40;
  localparam int      PARK_EDGES   = 12;
  localparam real     BAND         = 1.0e-3;
  localparam real     PARK_LIMIT   = 1.0e-3;

  // -------------------------------------------------------------------------
  // Stimulus, sequencer and core
  // -------------------------------------------------------------------------
  logic       clk         = 1'b0;
  logic       clock_run   = 1'b1;
  logic       rst_n       = 1'b1;
  logic       en          = 1'bx;
  logic [3:0] wake_cycles = 4'bx;
  real        vdda        = VDDA;
  wire        en_a;
  wire        fast_a;
  wire        ready;
  wire        bias_ok;
  real        vout;
  real        idd;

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

  always #(PERIOD / 2) if (clock_run) clk = ~clk;

  // -------------------------------------------------------------------------
  // Figures
  // -------------------------------------------------------------------------
  int failures        = 0;
  int wake_cases      = 0;
  int unknown_outputs = 0;
  bit reset_seen      = 1'b0;

  function automatic void fail(input string message);
    failures++;
    $display("FAIL %t: %s", $realtime, message);
  endfunction

  function automatic real settled_value;
    return core.final_value(vdda, 1'b0);
  endfunction

  function automatic real deviation(input real value);
    real target;
    target = settled_value();
    return (value > target ? value - target : target - value) / target;
  endfunction

  // -------------------------------------------------------------------------
  // Reference
  // -------------------------------------------------------------------------
  // Section 4 of the datasheet in edge numbers. en_a is due from edge 2,
  // fast_a up to edge WAKE_CYCLES + 1, and READY once edge WAKE_CYCLES + 4
  // is reached and bias_ok was high at the seven edges before.
  int      edge_count  = 0;
  int      high_run    = 0;
  int      ambiguous   = 0;
  bit      expect_en_a;
  bit      expect_fast_a;
  bit      expect_ready;
  logic    bias_sample;
  realtime edge_time   = -1.0;
  realtime bias_moved  = -1.0;

  always @(bias_ok) bias_moved = $realtime;

  always @(negedge en or negedge rst_n) begin
    edge_count    = 0;
    high_run      = 0;
    expect_en_a   = 1'b0;
    expect_fast_a = 1'b0;
    expect_ready  = 1'b0;
  end

  always @(posedge clk) begin
    edge_time = $realtime;
    if (rst_n === 1'b1 && en === 1'b1) begin
      edge_count++;
      expect_en_a   = edge_count >= SYNC_STAGES;
      expect_fast_a = edge_count >= SYNC_STAGES && edge_count < SYNC_STAGES + wake_cycles;
      expect_ready  = edge_count >= SYNC_STAGES + wake_cycles + SETTLE
                   && high_run >= SYNC_STAGES + BIAS_WINDOW - 1;
      bias_sample   = bias_ok;

      // A bias_ok that moves in the time step of the edge is a valid sample
      // either way, as in silicon, so the reference takes the value that the
      // first synchroniser flop took. The model does this only when
      // T_BIAS_OK_US is a whole number of cycles.
      #(SAMPLE_DELAY);
      if (bias_moved == edge_time) begin
        bias_sample = dut.bias_meta;
        ambiguous++;
      end
      if (rst_n === 1'b1 && en === 1'b1)
        high_run = bias_sample === 1'b1 ? high_run + 1 : 0;
    end
  end

  // -------------------------------------------------------------------------
  // Monitors
  // -------------------------------------------------------------------------
  always @(negedge rst_n) reset_seen = 1'b1;

  // Each bit is tested alone, because Icarus gets $isunknown wrong on a
  // concatenation of nets.
  always @(clk)
    if (reset_seen && ($isunknown(en_a) || $isunknown(fast_a) || $isunknown(ready)
                       || $isunknown(bias_ok) || vout != vout)) begin
      unknown_outputs++;
      $display("FAIL %t: unknown output en_a=%b fast_a=%b ready=%b bias_ok=%b vout=%f",
               $realtime, en_a, fast_a, ready, bias_ok, vout);
    end

  always @(negedge clk)
    if (reset_seen && {en_a, fast_a, ready} !== {expect_en_a, expect_fast_a, expect_ready})
      fail($sformatf("edge %0d: en_a fast_a ready = %b%b%b, expected %b%b%b",
                     edge_count, en_a, fast_a, ready,
                     expect_en_a, expect_fast_a, expect_ready));

  always @(en_a or fast_a or ready)
    if (reset_seen && rst_n === 1'b1 && en === 1'b1 && $realtime != edge_time)
      fail($sformatf("en_a fast_a ready moved to %b%b%b between clock edges",
                     en_a, fast_a, ready));

  always @(posedge en_a or posedge fast_a or posedge ready)
    if (reset_seen && !(rst_n === 1'b1 && en === 1'b1))
      fail($sformatf("en_a fast_a ready rose to %b%b%b with EN or RST_N low",
                     en_a, fast_a, ready));

  int      ready_rises     = 0;
  realtime en_rise_time    = 0.0;
  realtime ready_rise_time = 0.0;
  realtime bias_fall_time  = 0.0;

  realtime band_entry_time = 0.0;
  bit      in_band         = 1'b0;

  always @(posedge en)      en_rise_time   = $realtime;
  always @(negedge bias_ok) bias_fall_time = $realtime;

  always @(vout)
    if (deviation(vout) > BAND)
      in_band = 1'b0;
    else if (!in_band) begin
      in_band         = 1'b1;
      band_entry_time = $realtime;
    end

  always @(posedge ready)
    if (reset_seen) begin
      ready_rises++;
      ready_rise_time = $realtime;
      if (fast_a !== 1'b0)
        fail("READY rose while fast_a was high");
      if (deviation(vout) > BAND)
        fail($sformatf("READY rose with VOUT at %.6f V, %.4f %% from %.6f V",
                       vout, 100.0 * deviation(vout), settled_value()));
    end

  always @(negedge clk)
    if (reset_seen && ready === 1'b1) begin
      if (bias_ok !== 1'b1 && $realtime - bias_fall_time > 2 * PERIOD)
        fail($sformatf("READY high %0.0f ns after bias_ok was lost",
                       $realtime - bias_fall_time));
      if (deviation(vout) > BAND)
        fail($sformatf("READY high with VOUT at %.6f V, %.4f %% from %.6f V",
                       vout, 100.0 * deviation(vout), settled_value()));
    end

  // -------------------------------------------------------------------------
  // Steps
  // -------------------------------------------------------------------------
  // Every input moves at a phase in ns after a rising edge of CLK. Phases
  // of 0 and 500 are avoided, because the reference and the monitors sample
  // on those edges.
  task automatic wait_edges(input int count, input realtime phase);
    repeat (count) @(posedge clk);
    #(phase);
  endtask

  task automatic check_clear(input string cause);
    #(CLEAR_LIMIT);
    if (en_a !== 1'b0 || fast_a !== 1'b0 || ready !== 1'b0)
      fail($sformatf("%s left en_a fast_a ready = %b%b%b",
                     cause, en_a, fast_a, ready));
  endtask

  task automatic power_down(input realtime phase);
    en = 1'b0;
    check_clear("EN low");
    wait_edges(PARK_EDGES, phase);
  endtask

  // Waits up to READY_EDGES rising edges and returns just after the edge on
  // which READY rose.
  task automatic await_ready(input string cause, output bit rose);
    int count;
    count = 0;
    while (ready !== 1'b1 && count < READY_EDGES) begin
      @(posedge clk);
      #(SAMPLE_DELAY);
      count++;
    end
    rose = ready === 1'b1;
    if (!rose)
      fail($sformatf("%s: READY low %0d edges on", cause, READY_EDGES));
  endtask

  task automatic start(input int cycles, input realtime phase);
    wake_cycles = cycles[3:0];
    wait_edges(1, phase);
    en = 1'b1;
  endtask

  task automatic wake(input int cycles, input realtime phase);
    bit rose;
    start(cycles, phase);
    await_ready($sformatf("WAKE_CYCLES %0d", cycles), rose);
    if (rose) begin
      wake_cases++;
      if (in_band)
        $display("WAKE_CYCLES %2d: READY %0.0f ns after EN, %0.0f ns after VOUT settled",
                 cycles, ready_rise_time - en_rise_time, ready_rise_time - band_entry_time);
      else
        $display("WAKE_CYCLES %2d: READY %0.0f ns after EN, VOUT not settled",
                 cycles, ready_rise_time - en_rise_time);
    end
  endtask

  // -------------------------------------------------------------------------
  // Cases
  // -------------------------------------------------------------------------
  // EN phase of each wake case, from just after an edge to just before one
  function automatic realtime wake_phase(input int cycles);
    case (cycles)
      0:  return 20;   1:  return 990;  2:  return 137;  3:  return 873;
      4:  return 251;  5:  return 749;  6:  return 365;  7:  return 635;
      8:  return 479;  9:  return 521;  10: return 593;  11: return 407;
      12: return 707;  13: return 293;  14: return 821;  default: return 179;
    endcase
  endfunction

  bit      rose;
  int      rises_before;
  realtime loss_phase;

  initial begin
    $timeformat(-9, 0, " ns", 10);
    $display("VDDA %.3f V, T_START_US %.3f, T_BIAS_OK_US %.3f, SLEW_NORMAL_VUS %.3f",
             VDDA, T_START_US, T_BIAS_OK_US, SLEW_NORMAL_VUS);

    // reset with unknown inputs
    // The registers start unknown as at power-up, and EN is unknown too, so
    // RST_N makes the first edge of the clear.
    #(PERIOD / 4);
    rst_n = 1'b0;
    check_clear("RST_N low");
    wait_edges(3, 200);
    en          = 1'b0;
    wake_cycles = 4'd0;
    rst_n       = 1'b1;
    wait_edges(PARK_EDGES, 300);

    // every pin setting from the parked state
    for (int cycles = 0; cycles < 16; cycles++) begin
      wake(cycles, wake_phase(cycles));
      wait_edges(2, 300 + 37 * cycles);
      power_down(300);
    end

    // EN low before the fast phase
    start(6, 300);
    wait_edges(1, 300);
    en = 1'b0;
    check_clear("EN low before en_a");
    #(200);
    en = 1'b1;
    await_ready("EN back before the fast phase", rose);
    power_down(300);

    // EN low during the fast phase, for less than a cycle
    start(10, 650);
    wait_edges(5, 650);
    if (fast_a !== 1'b1) fail("fast_a low five edges after EN");
    en = 1'b0;
    check_clear("EN low in the fast phase");
    #(400);
    en = 1'b1;
    await_ready("EN back in the fast phase", rose);
    power_down(300);

    // EN low after the fast phase, before READY
    start(3, 150);
    wait_edges(8, 850);
    if (fast_a !== 1'b0 || ready !== 1'b0) fail("not between fast phase and READY");
    en = 1'b0;
    check_clear("EN low after the fast phase");
    wait_edges(2, 850);
    en = 1'b1;
    await_ready("EN back after the fast phase", rose);
    power_down(300);

    // CLK stops after EN falls
    start(2, 450);
    await_ready("CLK stop after EN", rose);
    wait_edges(2, 250);
    en = 1'b0;
    check_clear("EN low with CLK stopping");
    #(300);
    clock_run = 1'b0;
    #(CLOCK_STOP);
    if ({en_a, fast_a, ready} !== 3'b000) fail("outputs moved with CLK stopped");
    if (bias_ok !== 1'b0) fail("bias_ok high with CLK stopped and EN low");
    if (vout > PARK_LIMIT || vout < -PARK_LIMIT)
      fail($sformatf("VOUT at %.6f V with CLK stopped and EN low", vout));
    clock_run = 1'b1;
    wait_edges(3, 300);

    // CLK stops before EN falls
    start(4, 700);
    await_ready("CLK stop before EN", rose);
    wait_edges(1, 100);
    clock_run = 1'b0;
    #(2 * PERIOD);
    en = 1'b0;
    check_clear("EN low without CLK");
    #(CLOCK_STOP);
    if ({en_a, fast_a, ready} !== 3'b000) fail("outputs moved without CLK");
    if (vout > PARK_LIMIT || vout < -PARK_LIMIT)
      fail($sformatf("VOUT at %.6f V with EN low and no CLK", vout));
    clock_run = 1'b1;
    wait_edges(3, 300);

    // bias_ok never
    core.bias_fault = 1'b1;
    rises_before = ready_rises;
    start(3, 600);
    wait_edges(60, 100);
    if (en_a !== 1'b1) fail("en_a low without bias_ok");
    if (ready_rises != rises_before || ready !== 1'b0) fail("READY rose without bias_ok");
    power_down(300);
    core.bias_fault = 1'b0;

    // bias_ok late
    core.bias_fault = 1'b1;
    rises_before = ready_rises;
    start(8, 400);
    wait_edges(20, 250);
    if (ready_rises != rises_before || ready !== 1'b0) fail("READY rose before a late bias_ok");
    core.bias_fault = 1'b0;
    await_ready("late bias_ok", rose);
    power_down(300);

    // bias_ok lost with READY high, then a fault shorter than a cycle
    for (int index = 0; index < 2; index++) begin
      loss_phase = index ? 850 : 150;
      start(5, 350);
      await_ready("before bias_ok is lost", rose);
      wait_edges(3, loss_phase);
      core.bias_fault = 1'b1;
      #(2 * PERIOD);
      if (ready !== 1'b0) fail("READY high two cycles after bias_ok was lost");
      wait_edges(4, loss_phase);
      core.bias_fault = 1'b0;
      await_ready("bias_ok back", rose);
      wait_edges(2, 300);
      core.bias_fault = 1'b1;
      #(PERIOD / 5);
      core.bias_fault = 1'b0;
      wait_edges(3, 100);
      await_ready("bias_ok back after a short fault", rose);
      power_down(300);
    end

    // RST_N during wake-up and after READY
    start(9, 500);
    wait_edges(6, 500);
    rst_n = 1'b0;
    check_clear("RST_N low during wake-up");
    wait_edges(1, 500);
    rst_n = 1'b1;
    await_ready("RST_N released during wake-up", rose);
    wait_edges(2, 100);
    rst_n = 1'b0;
    check_clear("RST_N low after READY");
    wait_edges(1, 500);
    rst_n = 1'b1;
    await_ready("RST_N released after READY", rose);
    power_down(300);

    // figures
    if (ambiguous > 0)
      $display("note: bias_ok moved on a clock edge %0d times", ambiguous);
    $display("failures = %0d", failures);
    $display("wake_cases = %0d", wake_cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(WATCHDOG);
    fail("testbench timed out");
    $display("failures = %0d", failures);
    $display("wake_cases = %0d", wake_cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
