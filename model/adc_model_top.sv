// adc_model_top: the converter with its analog side as the real-number model: rtl/sar_seq.sv (unchanged) driving sar_adc_model.
`timescale 1ns / 1ps

module adc_model_top (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       MODE,
    input  real        VIN,
    input  logic [3:0] TRIM,
    output logic [9:0] DOUT,
    output logic       EOC,
    output logic       P1, P2, P3, P4, P6, PM, PR, PF, STROBE,
    output logic       CMP
);

  sar_seq seq (
      .CLK(CLK), .RST_N(RST_N), .MODE(MODE), .CMP(CMP),
      .P1(P1), .P2(P2), .P3(P3), .P4(P4), .P6(P6), .PM(PM), .PR(PR), .PF(PF), .STROBE(STROBE),
      .DOUT(DOUT), .EOC(EOC)
  );

  sar_adc_model ana (
      .vin(VIN), .p1(P1), .p2(P2), .p3(P3), .p4(P4), .p6(P6), .pm(PM), .pr(PR), .pf(PF), .strobe(STROBE),
      .trim(TRIM), .cmp(CMP)
  );

endmodule
