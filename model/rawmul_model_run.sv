// ----------------------------------------------------------------------
// rawmul_model_run.sv    Model outputs at a list of static points
// ----------------------------------------------------------------------
// Reads lines "vx vy range code" from +points=FILE and writes each with
// the settled vout and the fault flag to +out=FILE.

`timescale 1ps / 1fs

`include "rawmul_model.svh"

module rawmul_model_run #(`RAWMUL_MODEL_PARAMETERS);

  localparam real PI = 3.14159265358979;

  // twenty time constants of the pole, in ps
  localparam real SETTLE_PS = 20.0 / (2.0 * PI * BW_HZ) * 1.0e12;

  real        vx, vy, vout;
  logic       range_high;
  logic [5:0] trim;
  logic       fault;

  rawmul_model #(`RAWMUL_MODEL_OVERRIDES) dut (
    .vx(vx), .vy(vy), .range_high(range_high), .trim(trim), .vout(vout), .fault(fault)
  );

  string source, target;
  integer fin, fout, count, high, code, points;

  initial begin
    if (!$value$plusargs("points=%s", source) || !$value$plusargs("out=%s", target))
      $fatal(1, "rawmul_model_run: +points=FILE and +out=FILE are needed");
    fin = $fopen(source, "r");
    if (fin == 0) $fatal(1, "rawmul_model_run: cannot read %s", source);
    fout = $fopen(target, "w");
    if (fout == 0) $fatal(1, "rawmul_model_run: cannot write %s", target);
    $fdisplay(fout, "vx vy range code vout fault");

    points = 0;
    while (!$feof(fin)) begin
      count = $fscanf(fin, "%f %f %d %d\n", vx, vy, high, code);
      if (count == 4) begin
        range_high = high[0];
        trim = code[5:0];
        #(SETTLE_PS);
        $fdisplay(fout, "%.9e %.9e %0d %0d %.9e %0d", vx, vy, high, code, vout, fault);
        points = points + 1;
      end else if (count > 0) begin
        $fatal(1, "rawmul_model_run: line %0d of %s is not vx vy range code", points + 1, source);
      end else if (!$feof(fin)) begin
        $fatal(1, "rawmul_model_run: line %0d of %s is not vx vy range code", points + 1, source);
      end
    end
    $fclose(fin);
    $fclose(fout);
    $finish;
  end

endmodule
