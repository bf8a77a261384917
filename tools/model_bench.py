"""Command bench model: the real-number model's parameters from short block
runs at this corner, then the model in Icarus.

Block runs (each its own ngspice deck of the signoff header and cells and
the block bench, no result shared with another bench):
  trim_steps     C1 over A's load at each trim code (share_K)
  opamp_ac       DC gain and unity-gain frequency with the integrator load
  cmp_offset_src the comparator's threshold on VOP - VREFM with its real sources
  noise_table    charge noise on CF and decision noise, estimates from .noise
Charge per slot (bit_cycle's keep_err_uv, step_err_uv) is left at zero: the
only deck that gives it is a whole conversion (minutes), and this bench says so.

Model runs (model/*.sv with rtl/sar_seq.sv, fixed seeds):
  trim search    binary search over the trim codes on the width of code 511
                 (noise off), then the code of the two at the crossing whose
                 worse width error, of codes 511 and 512, is smaller
  sndr_db        4096 conversions of a -3 dBFS coherent sine, MODE = 0
  sndr_osr_db    4096 conversions (after 32 dropped), MODE = 1, band fs/64
  dnl_lsb        static DNL: ramp of 16 inputs an LSB over every code, MODE = 0,
                 noise off (the transfer that a long histogram averages to)
  DC codes       the four inputs of adc_dc and adc_trim, noise off, at trim
                 code 8 (code8_N) and at the searched code (code_N)
Prints param_NAME, trim_code, w511_lsb, w512_lsb, code8_N, code_N, sndr_db, sndr_osr_db,
dnl_lsb, missing_codes. Exits non-zero when a run fails or a figure is missing.
"""
import os
import re
import subprocess
import sys

import numpy as np

from tools.adc_trim import inline, run_spice
from tools.adcmeas.dynamic import code_width, ramp_dnl, sndr_db

ROOT = os.getcwd()
RUN = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "model"))
VREFM, VREFN = 0.55, 0.25
LSB = 0.6 / 1024
FS = 2e6 / 128
N_REC = 4096
NYQ_BIN = 1031          # prime: every code of the record differs (coherent, about 3.9 kHz)
OSR = 32
OSR_BIN = 17            # prime, about 65 Hz, inside the 244 Hz band with its 2nd and 3rd harmonics
OSR_WARM = 32
AMP = 0.3 * 10 ** (-3 / 20)
SEED_NOISE = 11
DC_CODES = [64, 320, 703, 960]
SOURCES = ["rtl/sar_seq.sv", "model/sar_adc.sv", "model/adc_model_top.sv", "model/tb_codes.sv"]
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def fail(msg):
    sys.exit(f"model: {msg}")


def block_run(bench):
    """Run benches/BENCH.sp as its own deck with the signoff header and cells; return its figures."""
    body = []
    for line in inline(os.path.join(ROOT, "benches", bench + ".sp")).splitlines()[1:]:  # the title is replaced
        if re.match(r"^\s*\.param\s+vdd\s*=", line, re.I) or re.match(r"^\s*\.end\s*$", line, re.I):
            continue                             # the header sets vdd; run_spice writes .end
        body.append(line)
    text = run_spice(os.path.join(RUN, bench), f"model: block run {bench}", "\n".join(body), who="model",
                     timeout=900)
    figs = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def need(figs, bench, name):
    if name not in figs or not np.isfinite(figs[name]):
        fail(f"{bench} printed no finite {name}")
    return figs[name]


def fit_params():
    """Block runs at this corner and the model's parameters from them."""
    os.makedirs(RUN, exist_ok=True)
    p = {}
    ts = block_run("trim_steps")
    c2 = need(ts, "trim_steps", "c2_pf")
    c2a = need(ts, "trim_steps", "c2_with_a_load_pf")
    for k in range(16):
        # C1 over all of A's load: (C1/C2) (C2 / A's load); the switches' junctions at A and C1T are not in it
        p[f"share_{k}"] = (1.0 + need(ts, "trim_steps", f"ratio_c{k}") / 100.0) * c2 / c2a
    print(f"# trim_steps: c2_pf {c2:.4f}, c2_with_a_load_pf {c2a:.4f}, ratio_share_c8_pct "
          f"{need(ts, 'trim_steps', 'ratio_share_c8_pct'):+.4f}")
    oa = block_run("opamp_ac")
    p["a0_db"] = need(oa, "opamp_ac", "gain_db")
    p["gbw_mhz"] = need(oa, "opamp_ac", "gbw_mhz")
    co = block_run("cmp_offset_src")
    need(co, "cmp_offset_src", "offset_mv")      # the bench's own check that its search bracketed
    p["vos_cmp_mv"] = 0.5 * (need(co, "cmp_offset_src", "offset_prev0_mv")
                             + need(co, "cmp_offset_src", "offset_prev1_mv"))
    nt = block_run("noise_table")
    p["n_cf_uv"] = need(nt, "noise_table", "n_cf_uv")
    p["n_dec_uv"] = need(nt, "noise_table", "n_decision_uv")
    p["c2_cf"] = 1.0
    p["vos_op_mv"] = 0.0
    p["e_keep_uv"] = 0.0
    p["e_step_uv"] = 0.0
    print("# c2_cf 1 (C2 and CF drawn equal, not measured); vos_op_mv 0 (no op-amp offset run; the C2 reset in "
          "unity gain cancels it to Vos/A); e_keep_uv and e_step_uv 0 (charge per slot: no deck under a "
          "whole conversion gives it)")
    print("# n_cf_uv and n_dec_uv are estimates from .noise (noise_table)")
    print("# the residue's leak in MODE = 1 comes from the model's own finite gain (a0_db); osr_carry's carry_frac "
          "(a three-frame transistor run) is not rerun here")
    p["seed"] = SEED_NOISE
    return p


def write_params(path, p):
    with open(path, "w") as fh:
        fh.write("# parameters of sar_adc_model, written by tools/model_bench.py from the block runs of this corner\n")
        for k, v in p.items():
            fh.write(f"{k} {v:.9g}\n")


def compile_model():
    vvp = os.path.join(RUN, "model.vvp")
    proc = subprocess.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, s) for s in SOURCES],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        fail(f"iverilog failed: {proc.stderr.strip()}")
    return vvp


def convert(vvp, name, vin, params, mode=0, trim=8):
    """The model's codes for the inputs `vin`, one conversion each."""
    fin = os.path.join(RUN, f"{name}.vin")
    fout = os.path.join(RUN, f"{name}.codes")
    np.savetxt(fin, np.asarray(vin), fmt="%.9f")
    if os.path.exists(fout):
        os.remove(fout)
    proc = subprocess.run(["vvp", "-n", vvp, f"+vin={fin}", f"+out={fout}", f"+mode={mode}", f"+trim={trim}",
                           f"+model_params={params}"], capture_output=True, text=True, timeout=1800)
    with open(os.path.join(RUN, f"{name}.log"), "w") as fh:
        fh.write(proc.stdout + proc.stderr)
    said = proc.stdout + proc.stderr
    if proc.returncode != 0 or "FATAL" in said or "ERROR" in said or not os.path.exists(fout):
        fail(f"model run {name} failed (see {name}.log)")
    codes = np.loadtxt(fout, dtype=int, ndmin=1)
    if codes.size != len(vin):
        fail(f"model run {name}: {codes.size} codes for {len(vin)} inputs")
    return codes


def widths(vvp, params, trim, tag):
    """Widths of codes 511 and 512 (LSB), noise off: one input an LSB over +-20 LSB about VREFM places T512
    (the comparator's offset moves it), then a ramp of 32 inputs an LSB from 12 LSB under it to 4 LSB over it (code 511 is up to 6 LSB
    wide at trim code 0)."""
    coarse = VREFM + LSB * np.arange(-20.0, 21.0)
    c = convert(vvp, f"trim{trim}_{tag}_coarse", coarse, params, trim=trim)
    if not (c.min() <= 511 and c.max() >= 512):
        fail(f"trim code {trim}: inputs of +-20 LSB about VREFM gave codes {c.min()} to {c.max()}")
    t512 = coarse[np.argmax(c >= 512)]
    v = t512 + LSB * np.arange(-12.0, 4.0, 1 / 32)
    c = convert(vvp, f"trim{trim}_{tag}", v, params, trim=trim)
    return code_width(v, c, 511, LSB), code_width(v, c, 512, LSB)


def trim_search(vvp, params):
    """Binary search on the width of code 511 (it falls as the code rises), then the better of the two codes
    at the crossing by the worse width error of codes 511 and 512."""
    lo, hi = 0, 15
    seen = {}

    def w(code):
        if code not in seen:
            seen[code] = widths(vvp, params, code, "search")
            print(f"# trim code {code}: w511 {seen[code][0]:.4f} w512 {seen[code][1]:.4f} LSB")
        return seen[code]

    if w(lo)[0] < 1.0:
        return lo, seen
    if w(hi)[0] > 1.0:
        return hi, seen
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if w(mid)[0] >= 1.0:
            lo = mid
        else:
            hi = mid
    err = {c: max(abs(w(c)[0] - 1.0), abs(w(c)[1] - 1.0)) for c in (lo, hi)}
    return min(err, key=lambda c: (err[c], c)), seen


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if key not in os.environ:
            fail(f"{key} is not set (run through signoff)")
    p = fit_params()
    for k, v in p.items():
        print(f"param_{k} = {v:.6g}")
    run_model(p)


def run_model(p):
    """The model's figures with the parameters p (written to RUN/model.params)."""
    os.makedirs(RUN, exist_ok=True)
    params = os.path.join(RUN, "model.params")
    write_params(params, p)
    quiet = dict(p, n_cf_uv=0.0, n_dec_uv=0.0)
    params_quiet = os.path.join(RUN, "model_quiet.params")
    write_params(params_quiet, quiet)
    vvp = compile_model()

    trim, seen = trim_search(vvp, params_quiet)
    print(f"trim_code = {trim}")
    print(f"w511_lsb = {seen[trim][0]:.4f}")
    print(f"w512_lsb = {seen[trim][1]:.4f}")

    # the four DC inputs of adc_dc and adc_trim (centres of codes 64, 320, 703, 960), noise off, at the nominal
    # trim code (adc_dc's) and at the searched one (adc_trim's), for the comparison with the transistors
    dc_in = [VREFN + (c + 0.5) * LSB for c in DC_CODES]
    for tag, code in (("nominal", 8), ("trimmed", trim)):
        got = convert(vvp, f"dc_{tag}", dc_in, params_quiet, trim=code)
        for c, g in zip(DC_CODES, got):
            print(f"{'code8' if tag == 'nominal' else 'code'}_{c} = {g}")

    n = np.arange(N_REC)
    vin = VREFM + AMP * np.sin(2 * np.pi * NYQ_BIN * n / N_REC)
    codes = convert(vvp, "nyquist", vin, params, mode=0, trim=trim)
    print(f"sndr_db = {sndr_db(codes, NYQ_BIN):.3f}")

    n = np.arange(N_REC + OSR_WARM) - OSR_WARM
    vin = VREFM + AMP * np.sin(2 * np.pi * OSR_BIN * n / N_REC)
    codes = convert(vvp, "osr", vin, params, mode=1, trim=trim)[OSR_WARM:]
    print(f"sndr_osr_db = {sndr_db(codes, OSR_BIN, band_bin=N_REC // (2 * OSR)):.3f}")

    vin = VREFN + LSB * np.arange(-2.0, 1026.0, 1 / 16)
    codes = convert(vvp, "ramp", vin, params_quiet, mode=0, trim=trim)
    _, dnl, missing = ramp_dnl(codes)
    print("# dnl_lsb: static, from 16 inputs an LSB (resolution 1/16 LSB), noise off")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"missing_codes = {len(missing)}")
    if missing:
        print(f"# missing: {missing[:20]}")


if __name__ == "__main__":
    main()
