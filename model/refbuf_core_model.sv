// ---------------------------------------------------------------------------
// refbuf_core_model.sv  real-number model of the analog core
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// The defaults are the typical set, model/params/tt.params.
module refbuf_core_model #(
  // bias start-up
  parameter real T_START_US      = 0.5239,
  parameter real T_DRIVE_US      = 0.348,
  parameter real T_BIAS_OK_US    = 0.4947,
  // divider and loop
  parameter real TAU_DIV_US      = 0.1854,
  parameter real TAU_NORMAL_US   = 0.1772,
  parameter real TAU_FAST_US     = 0.1362,
  parameter real SLEW_NORMAL_VUS = 0.305,
  parameter real SLEW_FAST_VUS   = 0.4533,
  parameter real KICK_MV         = 27.32,
  // settled value
  parameter real ERROR_MV        = -0.2803,
  parameter real FAST_STEP_MV    = -0.001989,
  parameter real FAST_OFF_MV     = 0.9981,
  // supply current
  parameter real IDD_ON_UA       = 16.53,
  parameter real IDD_FAST_UA     = 6.078,
  parameter real IDD_PD_NA       = 2.33,
  // power-down clamp
  parameter real TAU_PD_NS       = 56.96,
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
  always @(negedge fast_a)
    if (en_a && driving)
      vout_node = vout_node + 1.0e-3 * FAST_OFF_MV;

  always @*
    if (!en_a)
      idd = 1.0e-9 * IDD_PD_NA;
    else if (!bias_on)
      idd = 0.0;
    else
      idd = 1.0e-6 * (IDD_ON_UA + (fast_a ? IDD_FAST_UA : 0.0));

  // -------------------------------------------------------------------------
  // Output
  // -------------------------------------------------------------------------
  // Each step moves vmid towards 0.5*VDDA with the divider's time constant,
  // and VOUT towards its settled value with the loop's time constant, at no
  // more than the slew rate. In power-down both are pulled to VSS.
  //
  // Two steps come from charge of the OTA rather than from the loop. When
  // the input pair first leaves its slew and shares the tail again, the
  // gate charge that it gives up lifts vmid by KICK_MV, which VOUT follows
  // as the wake-up overshoot. When the fast leg turns off, its inner nodes step
  // and VOUT moves by FAST_OFF_MV, which the loop then removes.
  real target;
  real error;
  real slew;
  real tau;
  real step;

  always #(STEP_NS) begin
    if (!en_a) begin
      vmid      = vmid * $exp(-STEP_NS / (1000.0 * TAU_DIV_US));
      vout_node = vout_node * $exp(-STEP_NS / TAU_PD_NS);
    end else begin
      vmid = 0.5 * vdda + (vmid - 0.5 * vdda) * $exp(-STEP_NS / (1000.0 * TAU_DIV_US));
      if (driving) begin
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
  end

endmodule
