// act_tb: switching activity of sar_seq for the power figure (flow/run.sh).
// Run on the RTL and on the routed netlist (6_final.v). 2 MHz clock; after
// reset, one whole frame in MODE = 0, then MODE = 1 for the frame that
// enters it and one more. The comparator input alternates at
// every strobe, 20 ns after it. The VCD spans those three frames exactly,
// from one EOC to the third after it.
`timescale 1ns / 1ps
module act_tb;
  logic CLK = 1'b0, RST_N = 1'b0, MODE = 1'b0, CMP = 1'b0;
  logic P1, P2, P3, P4, P6, PM, PR, PF, STROBE, EOC;
  logic [9:0] DOUT;
  int frames = 0;

  sar_seq dut (.*);

  always #250 CLK = ~CLK;
  always @(posedge STROBE) CMP <= #20 ~CMP;

  initial begin
    repeat (3) @(posedge CLK);
    RST_N <= 1'b1;
    @(posedge EOC);                     // the end of the first frame
    @(negedge CLK);
    $dumpfile("flow_act.vcd");
    $dumpvars(0, dut);
    repeat (2) begin
      @(posedge EOC);
      frames++;
      MODE <= 1'b1;                      // sampled at the frame's end
    end
    @(posedge EOC);
    frames++;
    @(negedge CLK);
    $display("act_tb: %0d frames dumped, last DOUT %b, time %0t", frames, DOUT, $time);
    $finish;
  end

  initial begin
    #1ms;
    $display("act_tb: no EOC in 1 ms");
    $fatal(1);
  end
endmodule
