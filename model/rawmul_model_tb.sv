// ----------------------------------------------------------------------
// rawmul_model_tb.sv    Self-checking testbench of the channel model
// ----------------------------------------------------------------------

`timescale 1ps / 1fs

`include "rawmul_model.svh"

module rawmul_model_tb #(`RAWMUL_MODEL_PARAMETERS);

  // ====================================================================
  // Stimulus levels and tolerances
  // ====================================================================

  localparam real        PI                    = 3.14159265358979;
  localparam real        FULL_SCALE            = 0.080;   // V, either input
  localparam real        HALF_SCALE            = 0.040;   // V, vy in the high range
  localparam real        OVER_RANGE            = 0.200;   // V
  localparam real        SETTLE_TIME_CONSTANTS = 20.0;
  localparam real        GAIN_TOLERANCE        = 0.01;
  localparam real        RATIO_TOLERANCE       = 0.001;
  localparam real        SPAN_TOLERANCE        = 0.001;
  localparam real        POLE_TOLERANCE        = 0.05;
  localparam logic [5:0] MID_CODE              = 6'd32;

  real        vx;
  real        vy;
  logic       range_high;
  logic [5:0] trim;
  real        vout;
  logic       fault;

  int  checks;
  int  failures;
  int  legal_faults;
  int  settle_steps;
  real tau_ps;

  rawmul_model #(`RAWMUL_MODEL_OVERRIDES) dut (
    .vx         (vx),
    .vy         (vy),
    .range_high (range_high),
    .trim       (trim),
    .vout       (vout),
    .fault      (fault)
  );

  // ====================================================================
  // Helpers
  // ====================================================================

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic void check(input bit passed, input string message);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL: %s", message);
    end
  endfunction

  // Every wait is a whole number of model steps, so the testbench stays
  // on its 1 fs offset from the update grid.
  task automatic wait_steps(input int count);
    repeat (count) #(STEP_PS);
  endtask

  task automatic apply(input real x, input real y, input logic range, input logic [5:0] code);
    vx         = x;
    vy         = y;
    range_high = range;
    trim       = code;
  endtask

  task automatic measure(input real x, input real y, input logic range, input logic [5:0] code,
                         output real value);
    apply(x, y, range, code);
    wait_steps(settle_steps);
    if (fault !== 1'b0) begin
      legal_faults++;
      $display("rawmul_model_tb: fault %b at legal input (vx %g, vy %g, range %b, trim %0d)",
               fault, x, y, range, code);
    end
    value = vout;
  endtask

  // ====================================================================
  // Four quadrants
  // ====================================================================

  task automatic check_quadrants;
    real origin;
    real level;
    real change;
    real expected;
    real sign_x;
    real sign_y;

    measure(0.0, 0.0, 1'b0, MID_CODE, origin);
    for (int quadrant = 0; quadrant < 4; quadrant++) begin
      sign_x   = (quadrant % 2 == 0) ? 1.0 : -1.0;
      sign_y   = (quadrant < 2) ? 1.0 : -1.0;
      measure(sign_x * FULL_SCALE, sign_y * FULL_SCALE, 1'b0, MID_CODE, level);
      change   = level - origin;
      expected = (sign_x * sign_y * K * (1.0 + (CX + CY) * FULL_SCALE * FULL_SCALE) + QX + QY)
               * FULL_SCALE * FULL_SCALE;
      check(change * sign_x * sign_y * K > 0.0,
            $sformatf("quadrant sign at vx %g, vy %g: vout change %g V, K %g",
                      sign_x * FULL_SCALE, sign_y * FULL_SCALE, change, K));
      check(magnitude(change - expected) <= GAIN_TOLERANCE * magnitude(expected),
            $sformatf("quadrant size at vx %g, vy %g: vout change %g V, expected %g V +- 1 %%",
                      sign_x * FULL_SCALE, sign_y * FULL_SCALE, change, expected));
    end
  endtask

  // ====================================================================
  // Range ratio
  // ====================================================================

  // range_high must scale vy alone. The vx-only response is compared
  // between ranges as well, because the product term cannot tell a gain
  // on vx from one on vy and only the QX term can.
  task automatic check_range;
    real standard_low;
    real standard_high;
    real high_low;
    real high_high;
    real ratio;
    real standard_origin;
    real standard_vx;
    real high_origin;
    real high_vx;
    real vx_shift;
    real expected;

    // the compression in vy acts on RANGE_RATIO times the input in the high range
    expected = RANGE_RATIO
             * (1.0 + CX * FULL_SCALE * FULL_SCALE + CY * (RANGE_RATIO * HALF_SCALE) ** 2)
             / (1.0 + CX * FULL_SCALE * FULL_SCALE + CY * HALF_SCALE * HALF_SCALE);
    measure(FULL_SCALE, -HALF_SCALE, 1'b0, MID_CODE, standard_low);
    measure(FULL_SCALE, HALF_SCALE, 1'b0, MID_CODE, standard_high);
    measure(FULL_SCALE, -HALF_SCALE, 1'b1, MID_CODE, high_low);
    measure(FULL_SCALE, HALF_SCALE, 1'b1, MID_CODE, high_high);
    ratio = (high_high - high_low) / (standard_high - standard_low);
    check(magnitude(ratio - expected) <= RATIO_TOLERANCE * magnitude(expected),
          $sformatf("range ratio %g (high %g V, standard %g V over vy -40 to +40 mV), expected %g +- 0.1 %%",
                    ratio, high_high - high_low, standard_high - standard_low, expected));

    measure(0.0, 0.0, 1'b0, MID_CODE, standard_origin);
    measure(FULL_SCALE, 0.0, 1'b0, MID_CODE, standard_vx);
    measure(0.0, 0.0, 1'b1, MID_CODE, high_origin);
    measure(FULL_SCALE, 0.0, 1'b1, MID_CODE, high_vx);
    vx_shift = (high_vx - high_origin) - (standard_vx - standard_origin);
    check(magnitude(vx_shift) <= RATIO_TOLERANCE * magnitude(K) * FULL_SCALE * FULL_SCALE,
          $sformatf("range vx: vx-only response moves %g V between ranges (high %g V, standard %g V)",
                    vx_shift, high_vx - high_origin, standard_vx - standard_origin));
  endtask

  // ====================================================================
  // Trim sweep
  // ====================================================================

  task automatic check_trim;
    real level [64];
    real value;
    real bit_sum;
    real direction;
    real span;
    real bad_move;
    int  bad_code;

    bit_sum   = TRIM_BIT0 + TRIM_BIT1 + TRIM_BIT2 + TRIM_BIT3 + TRIM_BIT4 + TRIM_BIT5;
    direction = (bit_sum > 0.0) ? 1.0 : (bit_sum < 0.0) ? -1.0 : 0.0;

    // Icarus drops an output argument into an indexed element of a local
    // array, so each level passes through a scalar first.
    for (int code = 0; code < 64; code++) begin
      measure(0.0, 0.0, 1'b0, code[5:0], value);
      level[code] = value;
    end

    bad_code = 0;
    bad_move = 0.0;
    for (int code = 1; code < 64; code++)
      if (bad_code == 0 && !((level[code] - level[code - 1]) * direction > 0.0)) begin
        bad_code = code;
        bad_move = level[code] - level[code - 1];
      end
    check(bad_code == 0,
          $sformatf("trim monotonic: code %0d to %0d moves %g V, bit sum %g V",
                    bad_code - 1, bad_code, bad_move, bit_sum));

    span = level[63] - level[0];
    check(magnitude(span - bit_sum) <= SPAN_TOLERANCE * magnitude(bit_sum) + 1.0e-9,
          $sformatf("trim span: code 63 minus code 0 is %g V, bit sum %g V", span, bit_sum));
  endtask

  // ====================================================================
  // Fault flag
  // ====================================================================

  task automatic check_fault_case(input string name, input real x, input logic range,
                                  input logic [5:0] code);
    apply(0.0, 0.0, 1'b0, MID_CODE);
    wait_steps(1);
    apply(x, 0.0, range, code);
    wait_steps(1);
    check(fault === 1'b1, $sformatf("fault on %s: fault is %b", name, fault));
    apply(0.0, 0.0, 1'b0, MID_CODE);
    wait_steps(1);
    check(fault === 1'b0, $sformatf("fault clear after %s: fault is %b", name, fault));
  endtask

  task automatic check_fault;
    check_fault_case("unknown trim bit", 0.0, 1'b0, 6'b10000x);
    check_fault_case("unknown range_high", 0.0, 1'bx, MID_CODE);
    check_fault_case("vx of 0.2 V", OVER_RANGE, 1'b0, MID_CODE);
  endtask

  // ====================================================================
  // Output pole
  // ====================================================================

  // The 63 % crossing is interpolated linearly between model updates,
  // which the trace samples once a step.
  task automatic check_pole;
    real trace [];
    real start;
    real threshold;
    real crossing_ps;

    trace = new[settle_steps + 1];
    measure(FULL_SCALE, 0.0, 1'b0, MID_CODE, start);
    trace[0] = start;
    vy = FULL_SCALE;
    for (int step = 1; step <= settle_steps; step++) begin
      wait_steps(1);
      trace[step] = vout;
    end

    threshold   = start + (1.0 - $exp(-1.0)) * (trace[settle_steps] - start);
    crossing_ps = -1.0;
    for (int step = 1; step <= settle_steps; step++)
      if (crossing_ps < 0.0 && trace[step] != trace[step - 1]
          && (trace[step - 1] - threshold) * (trace[step] - threshold) <= 0.0)
        crossing_ps = STEP_PS * (step - 1 + (threshold - trace[step - 1])
                                            / (trace[step] - trace[step - 1]));

    check(crossing_ps > 0.0 && magnitude(crossing_ps - tau_ps) <= POLE_TOLERANCE * tau_ps,
          $sformatf("pole: 63 %% of the step at %g ps, expected %g ps +- 5 %% (step %g V)",
                    crossing_ps, tau_ps, trace[settle_steps] - start));
  endtask

  // ====================================================================
  // Sequence
  // ====================================================================

  initial begin
    if (!(BW_HZ > 0.0) || !(STEP_PS > 0.0))
      $fatal(1, "rawmul_model_tb: BW_HZ %g and STEP_PS %g must be positive", BW_HZ, STEP_PS);
    tau_ps       = 1.0e12 / (2.0 * PI * BW_HZ);
    settle_steps = int'($ceil(SETTLE_TIME_CONSTANTS * tau_ps / STEP_PS));

    // Inputs change 1 fs after each model update, never in the same time
    // slot, so the sampled pole has no race.
    #0.001;
    apply(0.0, 0.0, 1'b0, MID_CODE);

    check_quadrants();
    check_range();
    check_trim();
    check_fault();
    check_pole();
    check(legal_faults == 0, $sformatf("fault asserted at %0d legal input points", legal_faults));

    if (failures > 0)
      $fatal(1, "rawmul_model_tb: %0d of %0d checks failed", failures, checks);
    $display("PASS: rawmul_model_tb, %0d checks", checks);
    $finish;
  end

endmodule
