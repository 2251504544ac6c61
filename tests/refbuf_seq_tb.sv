// ---------------------------------------------------------------------------
// refbuf_seq_tb.sv  self-checking testbench of the wake-up sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module refbuf_seq_tb;

  localparam realtime PERIOD      = 1000.0;
  localparam realtime READY_LIMIT = 20000.0;
  localparam realtime CLEAR_LIMIT = 1.0;
  localparam int      SETTLE      = 2;
  localparam int      BIAS_WINDOW = 6;
  localparam int      SYNC_STAGES = 2;

  // -------------------------------------------------------------------------
  // Stimulus and device
  // -------------------------------------------------------------------------
  logic       clk         = 1'b0;
  logic       clock_run   = 1'b1;
  logic       rst_n       = 1'b1;
  logic       en          = 1'b1;
  logic [3:0] wake_cycles = 4'd0;
  logic       bias_ok     = 1'b0;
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

  // -------------------------------------------------------------------------
  // Reference
  // -------------------------------------------------------------------------
  // Counts clock edges since EN rose and the run of edges on which bias_ok
  // was sampled high. READY needs the count past WAKE_CYCLES + 4 and seven
  // high samples: two synchroniser stages, then six cycles seen.
  int edges    = 0;
  int bias_run = 0;
  bit expect_en_a;
  bit expect_fast_a;
  bit expect_ready;

  always @(negedge en or negedge rst_n) begin
    edges         = 0;
    bias_run      = 0;
    expect_en_a   = 1'b0;
    expect_fast_a = 1'b0;
    expect_ready  = 1'b0;
  end

  always @(posedge clk)
    if (rst_n && en) begin
      edges++;
      expect_en_a   = edges >= SYNC_STAGES;
      expect_fast_a = edges >= SYNC_STAGES && edges < SYNC_STAGES + wake_cycles;
      expect_ready  = edges >= SYNC_STAGES + wake_cycles + SETTLE
                   && bias_run >= SYNC_STAGES + BIAS_WINDOW - 1;
      bias_run      = bias_ok ? bias_run + 1 : 0;
    end

  // -------------------------------------------------------------------------
  // Monitors
  // -------------------------------------------------------------------------
  always @(negedge rst_n) reset_seen = 1'b1;

  always @(negedge clk)
    if (reset_seen) begin
      // Icarus misreads $isunknown on a concatenation of nets.
      if (^{en_a, fast_a, ready} === 1'bx) begin
        unknown_outputs++;
        $display("FAIL %t: unknown output en_a=%b fast_a=%b ready=%b",
                 $realtime, en_a, fast_a, ready);
      end
      if ({en_a, fast_a, ready} !== {expect_en_a, expect_fast_a, expect_ready})
        fail($sformatf("edge %0d: en_a fast_a ready = %b%b%b, expected %b%b%b",
                       edges, en_a, fast_a, ready,
                       expect_en_a, expect_fast_a, expect_ready));
    end

  realtime en_rise_time    = 0.0;
  realtime ready_rise_time = 0.0;
  realtime bias_fall_time  = 0.0;

  always @(posedge en)      en_rise_time    = $realtime;
  always @(posedge ready)   ready_rise_time = $realtime;
  always @(negedge bias_ok) bias_fall_time  = $realtime;

  always @(posedge ready)
    if (fast_a !== 1'b0) fail("READY rose with the fast leg on");

  always @(negedge ready)
    if (en && rst_n && !bias_ok && $realtime - bias_fall_time > 2 * PERIOD)
      fail($sformatf("READY fell %0.0f ns after bias_ok was lost",
                     $realtime - bias_fall_time));

  // -------------------------------------------------------------------------
  // Steps
  // -------------------------------------------------------------------------
  // Inputs move between clock edges, as an asynchronous host and the analog
  // bias flag would, at a phase given in ns after a rising edge.
  task automatic after_edges(input int count, input int phase);
    repeat (count) @(posedge clk);
    #(phase);
  endtask

  task automatic expect_clear(input string cause);
    #(CLEAR_LIMIT);
    if ({en_a, fast_a, ready} !== 3'b000)
      fail($sformatf("%s left en_a fast_a ready = %b%b%b",
                     cause, en_a, fast_a, ready));
  endtask

  task automatic disable_now;
    en = 1'b0;
    expect_clear("EN low");
    bias_ok = 1'b0;
  endtask

  // One wake-up with bias_ok rising bias_delay cycles after en_a.
  task automatic wake(input int cycles, input int phase, input int bias_delay);
    wake_cycles = cycles[3:0];
    after_edges(1, phase);
    en = 1'b1;
    after_edges(SYNC_STAGES + bias_delay, phase);
    bias_ok = 1'b1;
    #(READY_LIMIT - ($realtime - en_rise_time));
    if (ready !== 1'b1)
      fail($sformatf("WAKE_CYCLES %0d: READY low 20 us after EN", cycles));
    else if (ready_rise_time - en_rise_time > READY_LIMIT)
      fail($sformatf("WAKE_CYCLES %0d: READY %0.0f ns after EN", cycles,
                     ready_rise_time - en_rise_time));
    else
      $display("WAKE_CYCLES %2d: READY %0.0f ns after EN", cycles,
               ready_rise_time - en_rise_time);
    wake_cases++;
  endtask

  // -------------------------------------------------------------------------
  // Cases
  // -------------------------------------------------------------------------
  initial begin

    // reset with unknown inputs
    // EN starts high, so RST_N makes the first edge of the clear and the
    // registers start unknown, as at power-up.
    $timeformat(-9, 0, " ns", 10);
    wake_cycles = 4'bx;
    bias_ok     = 1'bx;
    #(PERIOD / 4);
    rst_n = 1'b0;
    expect_clear("RST_N low");
    after_edges(3, 200);
    en          = 1'b0;
    wake_cycles = 4'd0;
    bias_ok     = 1'b0;
    rst_n       = 1'b1;
    after_edges(3, 200);

    // every pin setting, bias_ok three cycles after en_a
    for (int cycles = 0; cycles < 16; cycles++) begin
      wake(cycles, 100 + 53 * cycles, 3);
      after_edges(2, 300);
      disable_now();
      after_edges(2, 300);
    end

    // bias_ok high before EN
    bias_ok = 1'b1;
    wake(0, 700, 0);
    disable_now();
    after_edges(2, 300);

    // bias_ok late
    wake_cycles = 4'd8;
    after_edges(1, 400);
    en = 1'b1;
    after_edges(14, 250);
    if (ready !== 1'b0) fail("READY high without bias_ok");
    bias_ok = 1'b1;
    after_edges(SYNC_STAGES + BIAS_WINDOW, 250);
    if (ready !== 1'b1) fail("READY low after a late bias_ok");
    disable_now();
    after_edges(2, 300);

    // bias_ok never
    wake_cycles = 4'd3;
    after_edges(1, 600);
    en = 1'b1;
    after_edges(40, 100);
    if (en_a !== 1'b1 || ready !== 1'b0) fail("bias_ok never: wrong state");
    disable_now();
    after_edges(2, 300);

    // bias_ok lost and regained, then a pulse shorter than a cycle
    wake(5, 350, 2);
    after_edges(3, 150);
    bias_ok = 1'b0;
    after_edges(SYNC_STAGES, 150);
    if (ready !== 1'b0) fail("READY held two cycles after bias_ok was lost");
    after_edges(4, 150);
    bias_ok = 1'b1;
    after_edges(SYNC_STAGES + BIAS_WINDOW, 150);
    if (ready !== 1'b1) fail("READY low after bias_ok returned");
    after_edges(2, 300);
    bias_ok = 1'b0;
    #(PERIOD / 4);
    bias_ok = 1'b1;
    after_edges(4, 300);
    disable_now();
    after_edges(2, 300);

    // EN toggling during wake-up
    wake_cycles = 4'd6;
    after_edges(1, 300);
    en = 1'b1;
    after_edges(4, 300);
    bias_ok = 1'b1;
    after_edges(1, 300);
    disable_now();
    #(PERIOD / 5);
    en      = 1'b1;
    bias_ok = 1'b1;
    after_edges(1, 200);
    en = 1'b0;
    expect_clear("EN pulse");
    #(PERIOD / 10);
    en = 1'b1;
    after_edges(SYNC_STAGES + 6 + SETTLE + 1, 300);
    if (ready !== 1'b1) fail("READY low after EN toggled");
    disable_now();
    after_edges(2, 300);

    // CLK stops half a cycle after EN falls
    wake(2, 450, 1);
    after_edges(1, 250);
    en = 1'b0;
    #(PERIOD / 2);
    clock_run = 1'b0;
    expect_clear("EN low with CLK stopping");
    #(10 * PERIOD);
    if ({en_a, fast_a, ready} !== 3'b000) fail("outputs moved with CLK stopped");
    bias_ok   = 1'b0;
    clock_run = 1'b1;
    after_edges(2, 300);

    // RST_N during wake-up and after READY
    wake_cycles = 4'd9;
    after_edges(1, 500);
    en = 1'b1;
    after_edges(6, 500);
    rst_n = 1'b0;
    expect_clear("RST_N low during wake-up");
    after_edges(1, 500);
    rst_n = 1'b1;
    bias_ok = 1'b1;
    after_edges(SYNC_STAGES + 9 + SETTLE + 1, 100);
    if (ready !== 1'b1) fail("READY low after RST_N released");
    rst_n = 1'b0;
    expect_clear("RST_N low after READY");
    after_edges(1, 500);
    rst_n = 1'b1;
    disable_now();
    after_edges(3, 300);

    // figures
    $display("failures = %0d", failures);
    $display("wake_cases = %0d", wake_cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(2_000_000.0);
    fail("testbench timed out");
    $display("failures = %0d", failures);
    $display("wake_cases = %0d", wake_cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
