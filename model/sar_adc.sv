// sar_adc_model: the analog side of the converter (switches, DAC, op-amp, comparator) as charge equations in real numbers.
`timescale 1ns / 1ps

// Nodes (architecture.md, "Signal path and levels"): A and B are C2's plates, C1T is C1's free plate (its other plate on
// VREFN), VG the op-amp's inverting input, F CF's output plate. State, in volts: vc1 = V(C1T) - VREFN, va = V(A),
// vc2 = V(B) - V(A), vcf = V(VG) - V(F). The op-amp holds VG = VREFM + vos_op - (VOP - VREFM)/a0 whenever its loop
// is closed (through phiR, or through CF with phiF). Each edge of the phases is one event; at an event every floating
// node keeps its charge. Parameters come from the file named by +model_params=FILE (one "name value" a line, '#'
// starts a comment); without it the values below are ideal.
module sar_adc_model (
    input  real        vin,
    input  logic       p1, p2, p3, p4, p6, pm, pr, pf, strobe,
    input  logic [3:0] trim,
    output logic       cmp
);

  // --- Parameters (ideal values; +model_params overrides) ---------------------------------------------------------
  real vrefm = 0.55;           // V, op-amp's non-inverting input and comparator threshold
  real vrefn = 0.25;           // V
  real share [0:15];           // C1 over all of A's load (C2 and A's plate and wire loads), per trim code (trim_steps)
  real c2_cf = 1.0;            // C2/CF, the transfer gain (drawn equal)
  real a0_db = 200.0;          // op-amp DC gain, dB (opamp_ac gain_db)
  real gbw_mhz = 1.0e6;        // op-amp unity-gain frequency, MHz (opamp_ac gbw_mhz): tau = 1/(2 pi GBW beta)
  real vos_op_mv = 0.0;        // op-amp input offset, mV
  real vos_cmp_mv = 0.0;       // comparator threshold, mV of VOP - VREFM at which it turns (cmp_offset_src)
  real e_keep_uv = 0.0;        // charge put on CF by one kept bit slot, uV at VOP (bit_cycle keep_err_uv)
  real e_step_uv = 0.0;        // charge put on CF by one stepped-back bit slot, uV at VOP (bit_cycle step_err_uv)
  real n_cf_uv = 0.0;          // rms noise of the charge put on CF in one conversion, input-referred, uV: an estimate
                               // from .noise (noise_table n_cf_uv), drawn once a conversion at the sampling instant
  real n_dec_uv = 0.0;         // rms decision noise (op-amp at the strobe and comparator), uV: an estimate from .noise
                               // (noise_table n_decision_uv), drawn at each strobe
  integer seed = 1;            // seed of the noise draws

  // --- State --------------------------------------------------------------------------------------------------
  real a0, beta, tau_ns, ur;
  real vc1, va, vc2, vcf, vg, vop;
  real vop_from, t_from;       // VOP before its last step and the time of that step (first-order settling)
  logic a_driven;              // A tied to a source or to C1T
  logic [8:0] ph_old;
  logic slot_open, stepped;     // a bit slot under way; its share was stepped back

  function automatic real gauss();
    // one draw of a unit normal variable ($dist_normal with the fixed seed)
    gauss = $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
  endfunction

  task automatic set_param(input string name, input real value);
    int code;
    string digits;
    if (name.len() > 6 && name.substr(0, 5) == "share_") begin
      digits = name.substr(6, name.len() - 1);
      code = digits.atoi();
      if (code < 0 || code > 15 || $sformatf("share_%0d", code) != name)
        $fatal(1, "sar_adc_model: unknown parameter %s", name);
      share[code] = value;
    end
    // (an if chain: Icarus compares strings in a case statement wrongly)
    else if (name == "vrefm")      vrefm = value;
    else if (name == "vrefn")      vrefn = value;
    else if (name == "c2_cf")      c2_cf = value;
    else if (name == "a0_db")      a0_db = value;
    else if (name == "gbw_mhz")    gbw_mhz = value;
    else if (name == "vos_op_mv")  vos_op_mv = value;
    else if (name == "vos_cmp_mv") vos_cmp_mv = value;
    else if (name == "e_keep_uv")  e_keep_uv = value;
    else if (name == "e_step_uv")  e_step_uv = value;
    else if (name == "n_cf_uv")    n_cf_uv = value;
    else if (name == "n_dec_uv")   n_dec_uv = value;
    else if (name == "seed")       seed = $rtoi(value);
    else $fatal(1, "sar_adc_model: unknown parameter %s", name);
  endtask

  task automatic read_params();
    string file, line, name;
    int fd, n, lineno;
    real value;
    for (int k = 0; k < 16; k++) share[k] = 1.0 + 0.001 * (k - 8);   // ideal trim: 0.1% a step, code 8 at 1
    if (!$value$plusargs("model_params=%s", file)) begin
      $display("sar_adc_model: no +model_params, ideal parameters (no noise, no offset, gain 200 dB, trim 0.1%% a step)");
      return;
    end
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "sar_adc_model: parameter file %s missing", file);
    lineno = 0;
    while ($fgets(line, fd)) begin
      lineno++;
      n = $sscanf(line, "%s", name);
      if (n != 1 || name.substr(0, 0) == "#") continue;      // blank line or comment
      n = $sscanf(line, "%s %f", name, value);
      if (n != 2) $fatal(1, "sar_adc_model: %s line %0d not parsed: %s", file, lineno, line);
      set_param(name, value);
    end
    $fclose(fd);
  endtask

  // VG when the op-amp closes its loop through phiR (unity gain), less VREFM.
  function automatic real ug_vg();
    ug_vg = vos_op_mv * 1.0e-3 * a0 / (a0 + 1.0);
  endfunction

  // The integrator (phiF closed, phiR open): the charge q on VG's node (CF's plate, and C2's top plate with phi6
  // closed and A driven to va_new) is kept; VG - VREFM = vos - (VOP - VREFM)/a0. Sets vg, vcf, vop (and vc2).
  task automatic integrate(input real q_cf, input logic with_c2, input real va_new);
    real u, g;
    g = with_c2 ? c2_cf : 0.0;
    // u = VG - VREFM from u (1 + 1/a0 + g/a0) = vos + (q/CF - g (VREFM - va))/a0
    u = (vos_op_mv * 1.0e-3 + (q_cf - g * (vrefm - va_new)) / a0) / (1.0 + (1.0 + g) / a0);
    vg  = vrefm + u;
    vcf = q_cf - g * (vg - va_new);
    if (with_c2) vc2 = vg - va_new;
    step_vop(vg - vcf);
  endtask

  // VOP takes a new final value, reached with the op-amp's first-order time constant.
  task automatic step_vop(input real v);
    vop_from = vop_now();
    t_from = $realtime;
    vop = v;
  endtask

  function automatic real vop_now();
    vop_now = vop + (vop_from - vop) * $exp(-($realtime - t_from) / tau_ns);
  endfunction

  initial begin
    read_params();
    a0 = 10.0 ** (a0_db / 20.0);
    beta = 1.0 / (1.0 + c2_cf);                   // feedback factor of the integrator, CF/(CF + C2)
    tau_ns = 1.0e3 / (2.0 * 3.14159265358979 * gbw_mhz * beta);
    vc1 = 0.0; va = vrefn; vc2 = 0.0; vcf = 0.0; vg = vrefm; vop = vrefm; vop_from = vrefm; t_from = 0.0;
    a_driven = 1'b0;
    ph_old = '0;
    slot_open = 1'b0;
    stepped = 1'b0;
    cmp = 1'b0;
  end

  // The sequencer's phases change on clock edges, each from its own register: the events of one edge are taken
  // together, 1 ps after it, openings first, then closings (phases that must not overlap are at least one
  // half-cycle apart in the slot table).
  logic [8:0] ph;
  assign ph = {strobe, pf, pr, pm, p6, p4, p3, p2, p1};
  logic pending = 1'b0;
  always @(ph) if (!pending) begin
    pending = 1'b1;
    #0.001;
    pending = 1'b0;
    edge_events(ph_old, ph);
    ph_old = ph;
  end

  task automatic edge_events(input logic [8:0] o, input logic [8:0] n);
    logic o_s, o_f, o_r, o_m, o_6, o_4, o_3, o_2, o_1;
    logic n_s, n_f, n_r, n_m, n_6, n_4, n_3, n_2, n_1;
    logic b_joins, a_new;
    real va_new, share_r, ug, vg_old;
    {o_s, o_f, o_r, o_m, o_6, o_4, o_3, o_2, o_1} = o;
    {n_s, n_f, n_r, n_m, n_6, n_4, n_3, n_2, n_1} = n;
    ug = ug_vg();

    // Openings. phi6 opening with A on VIN is the bottom-plate sampling instant: C2 keeps V(B) - VIN, with the
    // conversion's charge noise on CF (input-referred, C2 = CF) drawn here.
    if (o_6 && !n_6) begin
      if (n_4) vc2 = (vrefm + ug) - (vin + n_cf_uv * 1.0e-6 * gauss());
    end
    if (o_f && !n_f) vcf = vg - vop_now();        // CF held aside with the charge it has now
    a_driven = n_m || n_4 || n_3 || n_2;

    // Closings and driven levels.
    if (n_1) vc1 = vrefm - vrefn;                  // C1 charged to V0 through phi1
    b_joins = !o_6 && n_6;
    a_new = (n_m && !o_m) || (n_3 && !o_3) || (n_2 && !o_2) || (n_4 && !o_4);
    va_new = va;
    if (n_m) va_new = vrefm;
    else if (n_3) va_new = vrefn;
    else if (n_4) va_new = vin;
    else if (n_2 && !o_2) begin
      // share: C1 (vc1) with A's load (A at va): both end at one level, C1's share of it set by the trim code
      share_r = share[trim];
      va_new = vrefn + (share_r * vc1 + (va - vrefn)) / (1.0 + share_r);
    end
    if (n_2) vc1 = va_new - vrefn;

    if (n_r) begin
      // unity gain through phiR: VOP = VG; C2 (phi6) reset to VG - A; CF (phiF) reset to zero
      vg = vrefm + ug;
      if (n_6 && a_driven) vc2 = vg - va_new;
      if (n_f) vcf = 0.0;
      step_vop(vg);
    end else if (n_f && (b_joins || a_new || !o_f)) begin
      if (!o_f && slot_open) begin
        // end of a bit slot (phiF back after the C2 reset): the slot's own charge on CF (bit_cycle prints its
        // magnitude; it is added here as a rise of VOP)
        vcf = vcf - (stepped ? e_step_uv : e_keep_uv) * 1.0e-6;
        slot_open = 1'b0;
      end
      // integrator: the charge on VG's node (CF, and C2 with phi6 closed and A driven) is kept while A moves
      if (n_6 && a_driven) begin
        integrate(vcf + c2_cf * vc2, 1'b1, va_new);
      end else begin
        vg_old = vg;
        integrate(vcf, 1'b0, va_new);
        if (n_6) va_new = va_new + (vg - vg_old);   // A floats: it follows B
      end
    end
    if (n_f && !n_r && n_3 && !o_3) stepped = 1'b1;  // step-back: phi3 with CF in the loop
    if ((n_m && !o_m) || (n_2 && !o_2)) begin       // a bit slot's share starts
      slot_open = 1'b1;
      stepped = 1'b0;
    end
    va = va_new;

    // Strobe: the comparator sees VOP as settled so far, with the decision noise (estimate from .noise).
    if (!o_s && n_s) cmp = (vop_now() - vrefm + n_dec_uv * 1.0e-6 * gauss()) > vos_cmp_mv * 1.0e-3;
  endtask

endmodule
