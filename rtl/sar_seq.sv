// sar_seq: the conversion sequencer: 128-cycle frames of the slot table (architecture.md, "Sequence"), phases changing on both clock edges, reset, both modes, DOUT and EOC at cycle 127.
`timescale 1ns / 1ps

module sar_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       MODE,
    input  logic       CMP,
    output logic       P1,
    output logic       P2,
    output logic       P3,
    output logic       P4,
    output logic       P6,
    output logic       PM,
    output logic       PR,
    output logic       PF,
    output logic       STROBE,
    output logic [9:0] DOUT,
    output logic       EOC
);

  // Phase vector order: {STROBE, PF, PR, PM, P6, P4, P3, P2, P1}. Each phase is
  // the XOR of a rising-edge and a falling-edge register (ph_pos, ph_neg), so
  // it changes on either edge without a glitch.
  localparam int NPH = 9;
  localparam int RST_CYCLES = 20;   // C2 and CF cleared, bias started

  // Reset synchroniser: asynchronous assert, release on the second edge.
  logic rst_meta, rst_sync_n;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {rst_sync_n, rst_meta} <= 2'b00;
    else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

  // Frame position: slot 0 is sampling (8 cycles), 1..10 are bits (12 cycles).
  typedef enum logic [1:0] {S_DEAD, S_CLEAR, S_RUN} state_t;
  state_t     state;
  logic [4:0] rcnt;        // cycles left in S_CLEAR
  logic [3:0] slot;        // 0..10
  logic [3:0] cyc;         // cycle in slot, 0..11
  logic [9:0] sar;         // decisions, MSB first
  logic       mode_q;      // mode of the running frame
  logic       cf_reset;    // this frame's sampling slot clears CF
  logic [NPH-1:0] ph_pos, ph_neg;

  // Next frame position (rising edge).
  logic       last_in_slot;
  logic [3:0] slot_n, cyc_n;
  assign last_in_slot = (slot == 4'd0) ? (cyc == 4'd7) : (cyc == 4'd11);
  always_comb begin
    if (last_in_slot) begin
      cyc_n  = 4'd0;
      slot_n = (slot == 4'd10) ? 4'd0 : slot + 4'd1;
    end else begin
      cyc_n  = cyc + 4'd1;
      slot_n = slot;
    end
  end

  // Phases for half-cycle p of slot s. dec is the slot's decision (used
  // from p = 6 on); cfr clears CF in the sampling slot.
  function automatic logic [NPH-1:0] phases(input logic [3:0] s,
                                            input logic [4:0] p,
                                            input logic dec,
                                            input logic cfr);
    logic strobe, pf, pr, pm, p6, p4, p3, p2, p1, share;
    strobe = 1'b0; pf = 1'b0; pr = 1'b0; pm = 1'b0; p6 = 1'b0;
    p4 = 1'b0; p3 = 1'b0; p2 = 1'b0; p1 = 1'b0;
    if (s == 4'd0) begin
      // Sampling slot: A = VIN, B at VG, C1 charged to V0; phi6 opens at
      // h12 (the sampling instant), phi4 and phi1 at h13, phiR at h14.
      pf = cfr ? 1'b1 : (p == 5'd15);
      pr = (p >= 5'd1) && (p <= 5'd13);
      p4 = (p >= 5'd1) && (p <= 5'd12);
      p1 = (p >= 5'd1) && (p <= 5'd12);
      p6 = (p <= 5'd11);
    end else begin
      // Bit slot: share (phi2, or phiM in the MSB slot) and transfer,
      // strobe at h5, then keep (1) or step back (0); C2 reset at h16-19.
      share  = (p <= 5'd5) || ((p == 5'd6) && dec);
      pm     = (s == 4'd1) && share;
      p2     = (s != 4'd1) && share;
      p6     = 1'b1;
      strobe = (p == 5'd5);
      pf     = (p <= 5'd5) || (!dec && (p <= 5'd13)) || (p >= 5'd22);
      pr     = dec ? ((p >= 5'd8)  && (p <= 5'd20))
                   : ((p >= 5'd15) && (p <= 5'd20));
      p3     = dec ? ((p >= 5'd16) && (p <= 5'd19))
                   : ((p >= 5'd8)  && (p <= 5'd19));
    end
    return {strobe, pf, pr, pm, p6, p4, p3, p2, p1};
  endfunction

  // Decision of the slot: the comparator at h6, the stored bit after it.
  function automatic logic stored_bit(input logic [3:0] s, input logic [9:0] r);
    return (s >= 4'd1 && s <= 4'd10) ? r[4'd10 - s] : 1'b0;
  endfunction

  localparam logic [NPH-1:0] PH_CLEAR = 9'b0_1_1_0_1_0_1_0_1; // PF PR P6 P3 P1
  // First clearing cycle: phi2 closes for one half with A held at VREFN (phi1
  // open), then one half with neither before phi1: phi2's dummies recharge
  // their bootstraps only while phi2 is closed, and without this they would
  // open their first time from an unlifted gate, in the first share.
  localparam logic [NPH-1:0] PH_CLEAR_P2 = 9'b0_1_1_0_1_0_1_1_0; // PF PR P6 P3 P2
  localparam logic [NPH-1:0] PH_CLEAR_GAP = 9'b0_1_1_0_1_0_1_0_0; // PF PR P6 P3

  logic [NPH-1:0] want_pos;   // phases of the half that starts at this rising edge
  logic           dec_pos;
  logic           mode_next, cfr_next;
  always_comb begin
    // cycle 0 of a frame samples MODE; entering MODE = 1 clears CF once. No
    // reset of CF on a run of end codes: in MODE = 1 CF carries the loop's
    // offset, and such a reset would put it back into valid codes near the
    // ends (review S2). CF is cleared by RST_N, on entering MODE = 1 and in
    // every sampling slot of MODE = 0.
    mode_next = mode_q;
    cfr_next  = cf_reset;
    if (state == S_RUN && last_in_slot && slot == 4'd10) begin
      mode_next = MODE;
      cfr_next  = !(mode_q && MODE);
    end else if (state == S_CLEAR && rcnt == 5'd0) begin
      mode_next = MODE;
      cfr_next  = 1'b1;
    end
    dec_pos  = (cyc_n == 4'd3) ? CMP : stored_bit(slot_n, sar);
    want_pos = '0;
    case (state)
      S_DEAD:  want_pos = PH_CLEAR_P2;
      S_CLEAR: want_pos = (rcnt == 5'd0) ? phases(4'd0, 5'd0, 1'b0, cfr_next) : PH_CLEAR;
      S_RUN:   want_pos = phases(slot_n, {cyc_n, 1'b0}, dec_pos, cfr_next);
      default: want_pos = '0;
    endcase
  end

  always_ff @(posedge CLK or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state    <= S_DEAD;
      rcnt     <= RST_CYCLES[4:0] - 5'd1;
      slot     <= 4'd0;
      cyc      <= 4'd0;
      sar      <= '0;
      mode_q   <= 1'b0;
      cf_reset <= 1'b1;
      ph_pos   <= '0;
      DOUT     <= '0;
      EOC      <= 1'b0;
    end else begin
      ph_pos   <= want_pos ^ ph_neg;
      mode_q   <= mode_next;
      cf_reset <= cfr_next;
      EOC      <= 1'b0;
      case (state)
        S_DEAD: state <= S_CLEAR;
        S_CLEAR: begin
          if (rcnt == 5'd0) begin
            state <= S_RUN;
            slot  <= 4'd0;
            cyc   <= 4'd0;
          end else begin
            rcnt <= rcnt - 5'd1;
          end
        end
        S_RUN: begin
          slot <= slot_n;
          cyc  <= cyc_n;
          if (cyc_n == 4'd3 && slot_n != 4'd0)
            sar[4'd10 - slot_n] <= CMP;
          // cycle 127: the last cycle of the frame
          if (slot_n == 4'd10 && cyc_n == 4'd11) begin
            DOUT <= sar;
            EOC  <= 1'b1;
          end
        end
        default: state <= S_DEAD;
      endcase
    end
  end

  // Falling edge: the odd half-cycle of the current cycle.
  logic [NPH-1:0] want_neg;
  always_comb begin
    case (state)
      S_CLEAR: want_neg = (rcnt == RST_CYCLES[4:0] - 5'd1) ? PH_CLEAR_GAP : PH_CLEAR;
      S_RUN:   want_neg = phases(slot, {cyc, 1'b1}, stored_bit(slot, sar), cf_reset);
      default: want_neg = '0;
    endcase
  end

  always_ff @(negedge CLK or negedge rst_sync_n)
    if (!rst_sync_n) ph_neg <= '0;
    else             ph_neg <= want_neg ^ ph_pos;

  assign {STROBE, PF, PR, PM, P6, P4, P3, P2, P1} = ph_pos ^ ph_neg;

endmodule
