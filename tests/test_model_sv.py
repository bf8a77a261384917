"""Tests of the real-number model (model/*.sv under rtl/sar_seq.sv) in Icarus: ideal codes, the
residue carried in MODE = 1, and parameter files that must stop the run."""
import pathlib
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sar_seq.sv", "model/sar_adc.sv", "model/adc_model_top.sv", "model/tb_codes.sv"]
LSB = 0.6 / 1024

@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    out = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out)] + [str(ROOT / s) for s in SOURCES], check=True)
    return out


def run(vvp, tmp, vin, *args):
    fin, fout = tmp / "in.txt", tmp / "out.txt"
    np.savetxt(fin, np.asarray(vin), fmt="%.9f")
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+vin={fin}", f"+out={fout}", *args],
                          capture_output=True, text=True)
    codes = np.loadtxt(fout, dtype=int, ndmin=1) if fout.exists() and proc.returncode == 0 else None
    return proc, codes


def test_ideal_codes(vvp, tmp_path):
    # centres of codes 64, 320, 703, 960 and two inputs 0.3 LSB each side of T512
    want = [64, 320, 703, 960, 511, 512]
    vin = [0.25 + (c + 0.5) * LSB for c in want[:4]] + [0.55 - 0.3 * LSB, 0.55 + 0.3 * LSB]
    proc, codes = run(vvp, tmp_path, vin)
    assert proc.returncode == 0
    assert "ideal parameters" in proc.stdout
    assert list(codes) == want


def test_residue_carried_in_mode_1(vvp, tmp_path):
    # 0.25 LSB above code 300's lower edge: MODE = 1 carries the residue, so the codes
    # average to 300.25 (every fourth is 301); MODE = 0 gives 300 every time
    vin = [0.25 + 300.25 * LSB] * 40
    _, c0 = run(vvp, tmp_path, vin, "+mode=0")
    assert set(c0) == {300}
    _, c1 = run(vvp, tmp_path, vin, "+mode=1")
    assert np.mean(c1[8:]) == pytest.approx(300.25, abs=0.04)


def test_trim_moves_code_511(vvp, tmp_path):
    # a larger C1 (higher trim code) raises the bit weights: T511 rises and code 511 narrows
    params = tmp_path / "p.txt"
    params.write_text("".join(f"share_{k} {1 + 0.01 * (k - 8):.4f}\n" for k in range(16)))
    v = 0.55 - LSB * np.arange(0.0, 8.0, 0.25)
    _, lo = run(vvp, tmp_path, v, f"+model_params={params}", "+trim=0")
    _, hi = run(vvp, tmp_path, v, f"+model_params={params}", "+trim=15")
    assert np.count_nonzero(hi == 511) < np.count_nonzero(lo == 511)


@pytest.mark.parametrize("text", ["a0_db 70\nnot_a_param 1\n", "a0_db seventy\n", "share_16 1.0\n"])
def test_bad_parameter_file_fails(vvp, tmp_path, text):
    params = tmp_path / "p.txt"
    params.write_text(text)
    proc, codes = run(vvp, tmp_path, [0.4], f"+model_params={params}")
    assert proc.returncode != 0 or "FATAL" in proc.stdout + proc.stderr
    assert codes is None or not (tmp_path / "out.txt").read_text().strip()


def test_missing_parameter_file_fails(vvp, tmp_path):
    proc, _ = run(vvp, tmp_path, [0.4], f"+model_params={tmp_path / 'nothing.txt'}")
    assert proc.returncode != 0 or "FATAL" in proc.stdout + proc.stderr
