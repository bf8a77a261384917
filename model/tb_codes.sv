// tb_codes: runs adc_model_top over a list of inputs, one conversion each, and writes one code a line.
`timescale 1ns / 1ps

// Plusargs: +vin=FILE (one input in volts a line, held over its whole frame), +out=FILE, +mode=0|1, +trim=0..15,
// and the model's own +model_params=FILE. The clock is the macro's 2 MHz; RST_N is released at 1 us, and each input
// is applied at the EOC before its frame. A missing or unparsed file is a $fatal.
module tb_codes;
  logic CLK = 1'b0, RST_N = 1'b0, MODE = 1'b0;
  logic [3:0] TRIM;
  real VIN;
  logic [9:0] DOUT;
  logic EOC, P1, P2, P3, P4, P6, PM, PR, PF, STROBE, CMP;
  adc_model_top dut (.*);

  always #250 CLK = ~CLK;

  string fin, fout;
  integer fi, fo, n, mode, trim, count, total;
  real v [$];
  real x;

  initial begin
    if (!$value$plusargs("vin=%s", fin)) $fatal(1, "tb_codes: +vin=FILE missing");
    if (!$value$plusargs("out=%s", fout)) $fatal(1, "tb_codes: +out=FILE missing");
    if (!$value$plusargs("mode=%d", mode)) mode = 0;
    if (!$value$plusargs("trim=%d", trim)) trim = 8;
    fi = $fopen(fin, "r");
    if (fi == 0) $fatal(1, "tb_codes: input file %s missing", fin);
    while (!$feof(fi)) begin
      n = $fscanf(fi, "%f\n", x);
      if (n == 1) v.push_back(x);
      else if (!$feof(fi)) $fatal(1, "tb_codes: %s: a line is not a number", fin);
    end
    $fclose(fi);
    total = v.size();
    if (total == 0) $fatal(1, "tb_codes: %s holds no input", fin);
    fo = $fopen(fout, "w");
    if (fo == 0) $fatal(1, "tb_codes: cannot write %s", fout);
    TRIM = trim[3:0];
    VIN = v[0];
    #1000 RST_N = 1'b1;
    // the frame after reset converts with MODE stored as 0; MODE is sampled at cycle 0 of each frame
    MODE = mode[0];
    count = 0;
  end

  // DOUT is registered with EOC; the first EOC is of frame 0 (input v[0]).
  always @(posedge CLK) if (EOC) begin
    $fwrite(fo, "%0d\n", DOUT);
    count = count + 1;
    if (count == total) begin
      $fclose(fo);
      $finish;
    end
    VIN = v[count];
  end
endmodule
