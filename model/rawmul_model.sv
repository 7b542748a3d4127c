// ----------------------------------------------------------------------
// rawmul_model.sv    Real-number model of the RAWMUL channel
// ----------------------------------------------------------------------
// The parameters are fitted at one corner by benches/model.py from the
// block simulations. vx and vy are the input voltages about VC, vout is
// OUTP - OUTN, all in volts.

`timescale 1ps / 1fs

`include "rawmul_model.svh"

module rawmul_model #(`RAWMUL_MODEL_PARAMETERS) (
  input  real        vx,
  input  real        vy,
  input  logic       range_high,
  input  logic [5:0] trim,
  output real        vout,
  output logic       fault
);

  localparam real PI = 3.14159265358979;

  real  vy_eff;
  real  trim_v;
  real  target;
  real  alpha;
  logic unknown;
  logic outside;

  // vy in the high range counts RANGE_RATIO times, over half the span
  assign vy_eff = (range_high === 1'b1) ? RANGE_RATIO * vy : vy;
  assign trim_v = TRIM_ZERO + trim[0] * TRIM_BIT0 + trim[1] * TRIM_BIT1 + trim[2] * TRIM_BIT2
                + trim[3] * TRIM_BIT3 + trim[4] * TRIM_BIT4 + trim[5] * TRIM_BIT5;
  assign target = K * vx * vy_eff * (1.0 + CX * vx * vx + CY * vy_eff * vy_eff)
                + QX * vx * vx + QY * vy_eff * vy_eff + OFFSET + trim_v;

  // input checks
  assign unknown = $isunknown(range_high) || $isunknown(trim);
  assign outside = vx > VX_MAX || vx < -VX_MAX
                || (range_high === 1'b1 && (vy > VX_MAX / 2 || vy < -VX_MAX / 2))
                || (range_high !== 1'b1 && (vy > VX_MAX || vy < -VX_MAX));
  assign fault = unknown || outside;

  always @(posedge fault)
    $display("rawmul_model: %0t: input out of range or unknown (vx %g, vy %g, range %b, trim %b)",
             $time, vx, vy, range_high, trim);

  // one pole, stepped every STEP_PS
  initial begin
    alpha = 1.0 - $exp(-2.0 * PI * BW_HZ * STEP_PS * 1.0e-12);
    vout = 0.0;
    forever begin
      #(STEP_PS);
      if (fault !== 1'b0) vout = 0.0;
      else vout = vout + alpha * (target - vout);
    end
  end

endmodule
