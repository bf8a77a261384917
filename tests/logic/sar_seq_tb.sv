// sar_seq_tb: self-checking bench of the sequencer (rtl/sar_seq.sv) around the real-number model of the
// converter (model/adc_model_top.sv), in Icarus (iverilog -g2012). Run by tools/logic_bench.py, bench `logic`.
//
// It reads only the top's ports and keeps its own copy of the slot table (architecture.md, "Sequence";
// review R10), written from the table and not from the RTL: the expected phases of every half-cycle of the
// reset, the 20 clearing cycles and each 128-cycle frame, with the decision that CMP gives at each strobe.
// Checks, each counted, each failure named on its own line ("FAIL ..."):
//   - every phase at the middle of every half-cycle against the table (so the cycle and the edge, rising
//     or falling, of each phase edge), STROBE included;
//   - phases change only at a clock edge (or at RST_N's fall), at most once an edge;
//   - pairs that must not overlap, and must be at least one half-cycle apart: the drivers of node A
//     (phi4, phiM, phi3, phi2), phi1 with phi2 (C1T), phiR with phi2 and phiM (a share into a shorted
//     integrator), phiR with phiF outside the CF-reset sampling slots;
//   - EOC high for cycle 127 of each frame only; DOUT changes only at that cycle's rising edge and equals
//     the ten decisions of that frame (CMP at each strobe, MSB first);
//   - RST_N's fall opens every phase and drops EOC in the same time step;
//   - codes: MODE = 0 at code centres; overload at both ends in both modes (VIN below 0.25 V and above
//     0.85 V give 0 and 1023); MODE = 1 codes and their mean; a mode change in mid-frame and at the
//     frame's edge; recovery from a long overload (48 frames) in MODE = 1 (R6, S2); a reset in
//     mid-conversion with MODE held high, and a second reset during the clearing cycles (R6).
// The reset test: from RST_N's first fall on, every output sampled at the middle of every half-cycle and
// after each RST_N fall; each X or Z counts in unknown_outputs ("UNKNOWN ..." lines).
// Prints checks, failures and unknown_outputs as "name = N", then "logic bench end".
`timescale 1ns / 1ps

module sar_seq_tb;
  localparam real HALF = 250.0;               // ns: 2 MHz clock
  localparam real FRAME = 256 * HALF;          // 128 cycles
  localparam real LSB = 0.6 / 1024.0;          // V (span 0.25 to 0.85 V)
  localparam int  TOL_CODE = 1;                // LSB: MODE = 0 code at a code centre against the ideal code
  localparam real TOL_MEAN = 0.1;              // LSB: MODE = 1 mean of n codes within 1/n + this of VIN
  localparam int  RECOVER_FRAMES = 4;          // frames after a long overload to the first code in range
  localparam int  OVERLOAD_FRAMES = 48;        // a long overload (R6: the op-amp saturates after about 40)

  // Phase order of this bench's vectors.
  localparam int I_P1 = 0, I_P2 = 1, I_P3 = 2, I_P4 = 3, I_P6 = 4, I_PM = 5, I_PR = 6, I_PF = 7, I_ST = 8;
  localparam int NPH = 9;

  logic CLK = 1'b0, RST_N, MODE;
  real VIN;
  logic [3:0] TRIM = 4'd8;
  logic [9:0] DOUT;
  logic EOC, P1, P2, P3, P4, P6, PM, PR, PF, STROBE, CMP;

  adc_model_top dut (.CLK, .RST_N, .MODE, .VIN, .TRIM, .DOUT, .EOC,
                     .P1, .P2, .P3, .P4, .P6, .PM, .PR, .PF, .STROBE, .CMP);

  always #(HALF) CLK = ~CLK;

  wire [NPH-1:0] ph = {STROBE, PF, PR, PM, P6, P4, P3, P2, P1};

  int failures = 0, unknowns = 0, checks = 0;
  bit seen_reset = 0;

  function automatic string phname(input int i);
    case (i)
      I_P1: return "P1";   I_P2: return "P2";   I_P3: return "P3";
      I_P4: return "P4";   I_P6: return "P6";   I_PM: return "PM";
      I_PR: return "PR";   I_PF: return "PF";   default: return "STROBE";
    endcase
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  // ---------------------------------------------------------------- the slot table (architecture.md)
  function automatic logic [NPH-1:0] bit_on(input int i);
    return 9'd1 << i;
  endfunction

  // Frame half h (0..255), cfr: this frame's sampling slot resets CF, d: the slot's decision (h >= 6 of a
  // bit slot only; the table is the same for both before it).
  function automatic logic [NPH-1:0] frame_phases(input int h, input bit cfr, input bit d);
    logic [NPH-1:0] v;
    int k, s;
    v = '0;
    if (h < 16) begin
      // Sampling slot: phiF on with phiR in Nyquist mode (CF reset), else off until h15; h1-11 phiR phi4
      // phi1 phi6; h12 phi6 off (sampling instant); h13 phi4, phi1 off; h14 phiR off; h15 phiF on.
      if (cfr || h == 15)        v |= bit_on(I_PF);
      if (h >= 1 && h <= 13)     v |= bit_on(I_PR);
      if (h >= 1 && h <= 12)     v |= bit_on(I_P4) | bit_on(I_P1);
      if (h <= 11)               v |= bit_on(I_P6);
    end else begin
      k = (h - 16) / 24 + 1;     // bit slot 1 (MSB) .. 10
      s = (h - 16) % 24;
      v |= bit_on(I_P6);
      // h0-5 share (phiM in the MSB slot, phi2 in the others) and transfer; kept: phi2 off at 7;
      // stepped back: phi2 off at 6.
      if (s <= 5 || (d && s == 6)) v |= bit_on(k == 1 ? I_PM : I_P2);
      if (s == 5)                v |= bit_on(I_ST);
      // phiF: kept: off at 6; stepped back: off at 14; on again at 22.
      if (s <= 5 || (!d && s <= 13) || s >= 22) v |= bit_on(I_PF);
      // phiR: kept: on at 8; stepped back: on at 15; off at 21.
      if (d ? (s >= 8 && s <= 20) : (s >= 15 && s <= 20)) v |= bit_on(I_PR);
      // phi3: kept: on at 16 (C2 reset); stepped back: on at 8 (step back), stays; off at 20.
      if (d ? (s >= 16 && s <= 19) : (s >= 8 && s <= 19)) v |= bit_on(I_P3);
    end
    return v;
  endfunction

  // Clearing half c (0..39) after the dead cycle: phiR phiF phi6 phi3 phi1 for 20 cycles; the first
  // cycle closes phi2 for its first half (A at VREFN, phi1 open) and leaves a half with neither before phi1.
  function automatic logic [NPH-1:0] clear_phases(input int c);
    logic [NPH-1:0] v;
    v = bit_on(I_PR) | bit_on(I_PF) | bit_on(I_P6) | bit_on(I_P3);
    if (c == 0)      v |= bit_on(I_P2);
    else if (c >= 2) v |= bit_on(I_P1);
    return v;
  endfunction

  // ---------------------------------------------------------------- tracker of the expected state
  localparam int T_RESET = 0, T_CLEAR = 1, T_FRAME = 2;
  int  ts = T_RESET;         // where the sequencer should be
  int  npos = 0;             // rising edges since RST_N rose (synchroniser, dead cycle)
  int  c = 0, h = 0;         // clearing half, frame half
  int  frame_no = 0;         // frames since the bench began
  bit  frame_mode = 0;       // mode of the running frame (reset stores 0)
  bit  cfr = 1;              // this frame's sampling slot resets CF
  bit  [9:0] bits = '0;      // decisions of the running frame (CMP at each strobe)
  bit  [9:0] exp_dout = '0;
  bit  dout_known = 0;       // DOUT has an expected value (after the first EOC since reset)
  logic [NPH-1:0] want = '0;
  realtime t_edge = 0, t_rst = -1;

  // context of the previous and the current half, for the pair checks
  int  cur_ts = T_RESET, cur_c = 0, cur_h = 0; bit cur_cfr = 0;
  int  prv_ts = T_RESET, prv_c = 0, prv_h = 0; bit prv_cfr = 0;
  logic [NPH-1:0] prv_ph = '0;
  bit  prv_valid = 0;

  function automatic bit decision_now(input int hh);
    int k;
    k = (hh - 16) / 24 + 1;
    return bits[10 - k];
  endfunction

  function automatic logic [NPH-1:0] expected();
    if (!RST_N) return '0;
    case (ts)
      T_CLEAR: return clear_phases(c);
      T_FRAME: return frame_phases(h, cfr, (h >= 16) ? decision_now(h) : 1'b0);
      default: return '0;
    endcase
  endfunction

  task automatic start_frame();
    bit prev;
    prev = frame_mode;
    frame_mode = MODE;
    cfr = !(prev && frame_mode);
    frame_no++;
    bits = '0;
  endtask

  always @(negedge RST_N) begin
    seen_reset = 1;
    t_rst = $realtime;
    ts = T_RESET; npos = 0; frame_mode = 0; dout_known = 0; want = '0; prv_valid = 0;
    #0.001;
    check(ph === '0, $sformatf("RST_N fell and phases %b (STROBE PF PR PM P6 P4 P3 P2 P1) did not all open", ph));
    check(EOC === 1'b0, "RST_N fell and EOC is not 0");
    unknown_scan("after RST_N fell");
  end

  always @(CLK) begin
    t_edge = $realtime;
    if (!RST_N) begin
      ts = T_RESET; npos = 0;
    end else begin
      case (ts)
        T_RESET: if (CLK) begin
          npos++;
          if (npos == 3) begin ts = T_CLEAR; c = 0; end
        end
        T_CLEAR: begin
          c++;
          if (c == 40) begin
            if (!CLK) fail("bench: clearing ended on a falling edge");
            ts = T_FRAME; h = 0;
            frame_mode = 0;            // reset stores MODE = 0: the first frame resets CF
            start_frame();
          end
        end
        T_FRAME: begin
          h++;
          if (h == 256) begin h = 0; start_frame(); end
          if (h == 254) begin exp_dout = bits; dout_known = 1; end
        end
        default: ts = T_RESET;
      endcase
    end
    want = expected();
  end

  // ---------------------------------------------------------------- checks at the middle of each half
  task automatic unknown_scan(input string when);
    logic [22:0] o;
    string nm;
    if (!seen_reset) return;
    o = {CMP, EOC, DOUT, ph};
    for (int i = 0; i < 23; i++) begin
      if (o[i] !== 1'b0 && o[i] !== 1'b1) begin
        unknowns++;
        if (i < NPH) nm = phname(i);
        else if (i < NPH + 10) nm = $sformatf("DOUT[%0d]", i - NPH);
        else if (i == NPH + 10) nm = "EOC";
        else nm = "CMP";
        $display("UNKNOWN at %0.3f us: %s is %b (%s)", $realtime / 1000.0, nm, o[i], when);
      end
    end
  endtask

  // Where a pair must not overlap: P1-P2 always; phiR-phiF in frames outside the CF-reset sampling
  // slots; the others in frames and in the clearing cycles after their first half (phi2 with phi3 and
  // phiR there clears C1).
  function automatic bit pair_applies(input int a, input int b, input int t, input int cc_, input int hh,
                                      input bit cf);
    if (t == T_RESET) return 0;
    if (a == I_P1 && b == I_P2) return 1;
    if (a == I_PR && b == I_PF) return (t == T_FRAME) && !(hh < 16 && cf);
    return (t == T_FRAME) || (t == T_CLEAR && cc_ != 0);
  endfunction

  localparam int NPAIR = 10;
  int pa [NPAIR] = '{I_P4, I_P4, I_P4, I_PM, I_PM, I_P3, I_P1, I_PR, I_PR, I_PR};
  int pb [NPAIR] = '{I_PM, I_P3, I_P2, I_P3, I_P2, I_P2, I_P2, I_P2, I_PM, I_PF};

  function automatic string where();
    if (cur_ts == T_CLEAR) return $sformatf("clearing half %0d", cur_c);
    if (cur_ts != T_FRAME) return "reset";
    if (cur_h < 16) return $sformatf("frame %0d sampling slot h%0d", frame_no, cur_h);
    return $sformatf("frame %0d bit slot %0d h%0d", frame_no, (cur_h - 16) / 24 + 1, (cur_h - 16) % 24);
  endfunction

  always @(CLK) begin : mid_half
    string w;
    bit d;
    #(HALF / 2);
    if (!RST_N) want = '0;
    cur_ts = RST_N ? ts : T_RESET; cur_c = c; cur_h = h; cur_cfr = cfr;
    w = where();
    unknown_scan(w);
    // the table, phase by phase
    for (int i = 0; i < NPH; i++)
      check(ph[i] === want[i], $sformatf("%s is %b, the slot table has %b (%s)", phname(i), ph[i], want[i], w));
    // pairs that must not overlap, and at least one half apart
    for (int j = 0; j < NPAIR; j++) begin
      if (pair_applies(pa[j], pb[j], cur_ts, cur_c, cur_h, cur_cfr)) begin
        check(!(ph[pa[j]] === 1'b1 && ph[pb[j]] === 1'b1),
              $sformatf("%s and %s overlap (%s)", phname(pa[j]), phname(pb[j]), w));
        if (prv_valid && pair_applies(pa[j], pb[j], prv_ts, prv_c, prv_h, prv_cfr))
          check(!((prv_ph[pa[j]] === 1'b1 && ph[pb[j]] === 1'b1 && ph[pa[j]] !== 1'b1) ||
                  (prv_ph[pb[j]] === 1'b1 && ph[pa[j]] === 1'b1 && ph[pb[j]] !== 1'b1)),
                $sformatf("%s and %s less than one half-cycle apart (%s)", phname(pa[j]), phname(pb[j]), w));
      end
    end
    // EOC and DOUT
    check(EOC === (RST_N && ts == T_FRAME && h >= 254), $sformatf("EOC is %b (%s)", EOC, w));
    if (dout_known && RST_N) check(DOUT === exp_dout, $sformatf("DOUT %0d, the frame's decisions give %0d (%s)", DOUT, exp_dout, w));
    // decision of a bit slot: CMP in the strobe's half
    if (RST_N && ts == T_FRAME && h >= 16 && (h - 16) % 24 == 5) begin
      check(CMP === 1'b0 || CMP === 1'b1, $sformatf("CMP unknown at the strobe (%s)", w));
      bits[10 - ((h - 16) / 24 + 1)] = (CMP === 1'b1);
    end
    prv_ts = cur_ts; prv_c = cur_c; prv_h = cur_h; prv_cfr = cur_cfr; prv_ph = ph; prv_valid = RST_N;
  end

  // phases change only at a clock edge or at RST_N's fall, and at most once at a time
  realtime t_last [NPH];
  logic [NPH-1:0] ph_q = '0;
  initial for (int i = 0; i < NPH; i++) t_last[i] = -1;
  always @(ph) begin
    for (int i = 0; i < NPH; i++) begin
      if (ph[i] !== ph_q[i] && seen_reset && $realtime > 0) begin
        check($realtime == t_edge || $realtime == t_rst,
              $sformatf("%s changed at no clock edge (last edge %0.3f us)", phname(i), t_edge / 1000.0));
        check(t_last[i] != $realtime, $sformatf("%s changed twice in one time step (a glitch)", phname(i)));
        t_last[i] = $realtime;
      end
    end
    ph_q = ph;
  end

  // DOUT changes only at the rising edge of cycle 127, or at RST_N's fall
  always @(DOUT) if (seen_reset && $realtime > 0)
    check(($realtime == t_edge && CLK === 1'b1 && ts == T_FRAME && h == 254) || $realtime == t_rst,
          $sformatf("DOUT changed to %0d outside cycle 127's rising edge", DOUT));

  // ---------------------------------------------------------------- the cases
  function automatic real vin_of(input real x);   // x: input in LSB above 0.25 V
    return 0.25 + x * LSB;
  endfunction

  function automatic int ideal_code(input real x);
    int k;
    k = $floor(x);
    return k < 0 ? 0 : (k > 1023 ? 1023 : k);
  endfunction

  // Wait for the next EOC (at most two frames) and return DOUT; -1 when none came.
  task automatic next_code(output int code);
    bit got;
    got = 0;
    fork
      begin @(posedge EOC); got = 1; end
      begin #(2 * FRAME + 10 * HALF); end
    join_any
    disable fork;
    if (!got) begin
      fail("no EOC within two frames");
      code = -1;
    end else begin
      #1;
      code = DOUT;
      if ($test$plusargs("verbose"))
        $display("NOTE at %0.3f us: code %0d, MODE %b, VIN %0.6f V", $realtime / 1000.0, code, MODE, VIN);
    end
  endtask

  // One frame at input x: VIN set now (just after an EOC, or before the first frame), the code of the
  // next EOC checked against the ideal code within tol.
  task automatic convert(input real x, input int tol, input string what, output int code);
    VIN = vin_of(x);
    next_code(code);
    check(code >= 0 && (code - ideal_code(x) <= tol) && (ideal_code(x) - code <= tol),
          $sformatf("%s: VIN %0.6f V gave code %0d, ideal %0d (within %0d)", what, vin_of(x), code, ideal_code(x), tol));
  endtask

  // n frames of MODE = 1 at x: every code floor(x) or floor(x) + 1, and their mean within 1/n + TOL_MEAN.
  task automatic shaped(input real x, input int n, input string what);
    int code; real sum;
    sum = 0;
    VIN = vin_of(x);
    for (int i = 0; i < n; i++) begin
      next_code(code);
      check(code == $floor(x) || code == $floor(x) + 1,
            $sformatf("%s: frame %0d of %0d, code %0d at x %0.2f LSB", what, i + 1, n, code, x));
      sum += code;
    end
    check((sum / n - x) <= 1.0 / n + TOL_MEAN && (x - sum / n) <= 1.0 / n + TOL_MEAN,
          $sformatf("%s: mean of %0d codes %0.3f, input %0.3f LSB", what, n, sum / n, x));
  endtask

  // A long overload at x_over in MODE = 1 (every code at the end), then recovery at x: the first code in
  // range within RECOVER_FRAMES, then 12 frames of MODE = 1 codes.
  task automatic overload_recovery(input real x_over, input int end_code, input real x, input string what);
    int code, k;
    VIN = vin_of(x_over);
    for (int i = 0; i < OVERLOAD_FRAMES; i++) begin
      next_code(code);
      check(code == end_code, $sformatf("%s: overload frame %0d gave %0d, not %0d", what, i + 1, code, end_code));
    end
    VIN = vin_of(x);
    k = 0;
    do begin
      next_code(code);
      k++;
    end while (!(code == $floor(x) || code == $floor(x) + 1) && k < RECOVER_FRAMES && code >= 0);
    check(code == $floor(x) || code == $floor(x) + 1,
          $sformatf("%s: not back in range within %0d frames (last code %0d)", what, RECOVER_FRAMES, code));
    shaped(x, 12, {what, " after recovery"});
  endtask

  // MODE = 0 inputs: the centres of these codes
  real cc [8] = '{5.0, 64.0, 320.0, 511.0, 512.0, 703.0, 960.0, 1018.0};
  int code;
  initial begin
    RST_N = 1'b0; MODE = 1'b0; VIN = vin_of(511.5);
    // Power-up in reset; release in mid-cycle.
    #(3 * 2 * HALF + 130.0);
    RST_N = 1'b1;

    // MODE = 0 at code centres.
    foreach (cc[i]) convert(cc[i] + 0.5, TOL_CODE, "MODE 0", code);
    // MODE = 0 overload at both ends, and the next frame in range.
    for (int i = 0; i < 3; i++) convert(-17.0, 0, "MODE 0 below 0.25 V", code);
    convert(300.5, TOL_CODE, "MODE 0 after the low overload", code);
    for (int i = 0; i < 3; i++) convert(1041.0, 0, "MODE 0 above 0.85 V", code);
    convert(300.5, TOL_CODE, "MODE 0 after the high overload", code);

    // Mode change in mid-frame: the running frame stays MODE 0, the next enters MODE 1 (CF reset once).
    VIN = vin_of(200.3);
    #(80 * HALF + 0.37);
    MODE = 1'b1;
    next_code(code);
    check(code == 200, $sformatf("frame with MODE raised in mid-frame: code %0d, MODE 0 gives 200", code));
    shaped(200.3, 16, "MODE 1 after a mid-frame change");
    // Back to MODE 0 in mid-frame: that frame is MODE 1, the next ones MODE 0.
    #(100 * HALF + 0.37);
    MODE = 1'b0;
    next_code(code);
    check(code == 200 || code == 201, $sformatf("frame with MODE lowered in mid-frame: code %0d", code));
    for (int i = 0; i < 3; i++) convert(200.3, 0, "MODE 0 after a mid-frame change", code);
    // Mode change at the frame's edge (in cycle 127, sampled at cycle 0).
    MODE = 1'b1;
    shaped(700.7, 8, "MODE 1 entered in cycle 127");

    // MODE = 1: long overload at both ends and recovery (R6, S2).
    overload_recovery(-8.5, 0, 511.3, "MODE 1 below 0.25 V");
    overload_recovery(1032.5, 1023, 511.3, "MODE 1 above 0.85 V");

    // Reset in mid-conversion with MODE held high (R6): in bit slot 5 of the next frame.
    VIN = vin_of(511.3);
    #(16 * HALF + 4 * 24 * HALF + 9 * HALF + 77.0);
    RST_N = 1'b0;
    #(1234.0);
    RST_N = 1'b1;
    // a second reset during the clearing cycles
    #(10 * 2 * HALF + 61.0);
    RST_N = 1'b0;
    #(700.0);
    RST_N = 1'b1;
    next_code(code);
    check(code == 511, $sformatf("first frame after reset with MODE high: code %0d, CF reset gives 511", code));
    shaped(511.3, 8, "MODE 1 after reset");
    // Nyquist mode again at the end.
    MODE = 1'b0;
    next_code(code);
    for (int i = 0; i < 2; i++) convert(64.5, TOL_CODE, "MODE 0 at the end", code);

    #(HALF);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $display("logic bench end");
    $finish;
  end

  // A bench that stops advancing prints no figures (the wrapper fails it).
  initial begin
    #(400.0 * FRAME);
    $display("FAIL at %0.3f us: bench watchdog: the cases did not finish", $realtime / 1000.0);
    $finish;
  end
endmodule
