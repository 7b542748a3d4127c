// ----------------------------------------------------------------------
// rawmul_model.svh    Parameter list of the model and its wrappers
// ----------------------------------------------------------------------
// K in V/V^2 at zero input, standard range; CX and CY in 1/V^2, the
// compression of K with vx and vy; QX and QY in 1/V; OFFSET, TRIM_ZERO
// (the DAC at code 0) and TRIM_BITn in V; RANGE_RATIO, the vy gain of
// the high range over the standard; BW_HZ, the pole; VX_MAX in V, the
// input range; STEP_PS, the model's time step.

`ifndef RAWMUL_MODEL_SVH
`define RAWMUL_MODEL_SVH

`define RAWMUL_MODEL_PARAMETERS \
  parameter real K = 25.0, parameter real CX = 0.0, parameter real CY = 0.0, \
  parameter real QX = 0.0, parameter real QY = 0.0, parameter real OFFSET = 0.0, \
  parameter real TRIM_ZERO = -0.079, \
  parameter real TRIM_BIT0 = 0.0025, parameter real TRIM_BIT1 = 0.005, \
  parameter real TRIM_BIT2 = 0.01, parameter real TRIM_BIT3 = 0.02, \
  parameter real TRIM_BIT4 = 0.04, parameter real TRIM_BIT5 = 0.08, \
  parameter real RANGE_RATIO = 2.0, parameter real BW_HZ = 500.0e6, \
  parameter real VX_MAX = 0.080, parameter real STEP_PS = 10.0

`define RAWMUL_MODEL_OVERRIDES \
  .K(K), .CX(CX), .CY(CY), .QX(QX), .QY(QY), .OFFSET(OFFSET), .TRIM_ZERO(TRIM_ZERO), \
  .TRIM_BIT0(TRIM_BIT0), .TRIM_BIT1(TRIM_BIT1), .TRIM_BIT2(TRIM_BIT2), \
  .TRIM_BIT3(TRIM_BIT3), .TRIM_BIT4(TRIM_BIT4), .TRIM_BIT5(TRIM_BIT5), \
  .RANGE_RATIO(RANGE_RATIO), .BW_HZ(BW_HZ), .VX_MAX(VX_MAX), .STEP_PS(STEP_PS)

`endif
