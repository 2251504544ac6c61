// ---------------------------------------------------------------------------
// refbuf_core_model.sv  real-number model of the analog core
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// The defaults are the typical set, model/params/tt.params.
module refbuf_core_model #(
  // bias start-up
  parameter real T_START_US      = 0.5123,
  parameter real T_DRIVE_US      = 0.408,
  parameter real T_BIAS_OK_US    = 0.4854,
  // divider and loop
  parameter real LAND_MV         = -13.22,
  parameter real TAU_DIV_US      = 2.61,
  parameter real TAU_NORMAL_US   = 0.1472,
  parameter real TAU_FAST_US     = 0.09275,
  parameter real SLEW_NORMAL_VUS = 0.4273,
  parameter real SLEW_FAST_VUS   = 0.5896,
  parameter real KICK_MV         = 1.064,
  // settled value
  parameter real ERROR_MV        = 0.213,
  parameter real FAST_STEP_MV    = 0.3775,
  parameter real FAST_OFF_MV     = -2.628,
  // supply current
  parameter real IDD_ON_UA       = 26.03,
  parameter real IDD_FAST_UA     = 10.5,
  parameter real IDD_PD_NA       = 3.243,
  // power-down clamp
  parameter real TAU_PD_NS       = 60.19,
  parameter real STEP_NS         = 5.0
) (
  input  real  vdda,
  input  logic en_a,
  input  logic fast_a,
  output real  vout,
  output logic bias_ok,
  output real  idd
);

  // -------------------------------------------------------------------------
  // State
  // -------------------------------------------------------------------------
  // bias_fault stands for a current source that fails to start or stops. A
  // testbench sets it high to take the bias current and bias_ok away, and
  // low again to restart the source.
  logic bias_fault = 1'b0;
  logic bias_on    = 1'b0;
  logic driving    = 1'b0;
  logic slewing    = 1'b0;
  logic kicked     = 1'b0;
  real  vmid       = 0.0;
  real  vout_node  = 0.0;

  assign vout = vout_node;

  // -------------------------------------------------------------------------
  // Bias start-up
  // -------------------------------------------------------------------------
  // The current source starts on the rise of en_a, or when a fault clears
  // while en_a is high. Its current is up after T_START_US and bias_ok rises
  // after T_BIAS_OK_US, both counted from that start. The OTA drives VOUT
  // T_DRIVE_US after the current is up, once its inner nodes have left the
  // levels that the power-down clamps held.
  event start;

  always @(posedge en_a)      if (!bias_fault) -> start;
  always @(negedge bias_fault) if (en_a)       -> start;

  always @(negedge en_a or posedge bias_fault) begin
    disable current_up;
    disable flag_up;
    bias_on = 1'b0;
    driving = 1'b0;
    slewing = 1'b0;
    kicked  = 1'b0;
    bias_ok = 1'b0;
  end

  always @(start) begin : current_up
    #(T_START_US * 1000.0) bias_on = 1'b1;
    #(T_DRIVE_US * 1000.0) driving = 1'b1;
  end

  always @(start) begin : flag_up
    #(T_BIAS_OK_US * 1000.0) bias_ok = 1'b1;
  end

  initial bias_ok = 1'b0;

  // -------------------------------------------------------------------------
  // Settled value
  // -------------------------------------------------------------------------
  function automatic real final_value(input real supply, input logic fast);
    return 0.5 * supply + 1.0e-3 * (ERROR_MV + (fast ? FAST_STEP_MV : 0.0));
  endfunction

  // -------------------------------------------------------------------------
  // Supply current
  // -------------------------------------------------------------------------
  always @*
    if (!en_a)
      idd = 1.0e-9 * IDD_PD_NA;
    else if (!bias_on)
      idd = 0.0;
    else
      idd = 1.0e-6 * (IDD_ON_UA + (fast_a ? IDD_FAST_UA : 0.0));

  // -------------------------------------------------------------------------
  // Divider
  // -------------------------------------------------------------------------
  // The filter's upper half hangs from the switched top of the divider, so
  // vmid lands at 0.5*VDDA + LAND_MV within nanoseconds of the rise of en_a.
  // The residue then decays with the filter's time constant TAU_DIV_US. In
  // power-down vmid falls to VSS.
  //
  // When the input pair first leaves its slew and shares the tail again, its
  // gate charge moves vmid once by KICK_MV, which VOUT follows.
  always @(posedge en_a)
    vmid = 0.5 * vdda + 1.0e-3 * LAND_MV;

  function automatic real divider_step(input real node, input real supply, input logic on);
    real settled;
    settled = on ? 0.5 * supply : 0.0;
    return settled + (node - settled) * $exp(-STEP_NS / (1000.0 * TAU_DIV_US));
  endfunction

  // -------------------------------------------------------------------------
  // Output
  // -------------------------------------------------------------------------
  // Each step moves VOUT towards vmid plus its settled error with the loop's
  // time constant, at no more than the slew rate. In power-down VOUT is
  // pulled to VSS. When the fast leg turns off, its inner nodes step and VOUT
  // moves by FAST_OFF_MV, which the loop then removes.
  real target;
  real error;
  real slew;
  real tau;
  real step;

  always #(STEP_NS) begin
    vmid = divider_step(vmid, vdda, en_a);
    if (!en_a)
      vout_node = vout_node * $exp(-STEP_NS / TAU_PD_NS);
    else if (driving) begin
      target = vmid - 0.5 * vdda + final_value(vdda, fast_a);
      error  = target - vout_node;
      tau    = 1000.0 * (fast_a ? TAU_FAST_US : TAU_NORMAL_US);
      slew   = 1.0e-3 * (fast_a ? SLEW_FAST_VUS : SLEW_NORMAL_VUS);
      step   = error * (1.0 - $exp(-STEP_NS / tau));
      if (step > slew * STEP_NS) begin
        step    = slew * STEP_NS;
        slewing = 1'b1;
      end else if (step < -slew * STEP_NS) begin
        step    = -slew * STEP_NS;
        slewing = 1'b1;
      end else if (slewing && !kicked) begin
        kicked = 1'b1;
        vmid   = vmid + 1.0e-3 * KICK_MV;
      end
      vout_node = vout_node + step;
    end
  end

  always @(negedge fast_a)
    if (en_a && driving)
      vout_node = vout_node + 1.0e-3 * FAST_OFF_MV;

endmodule
