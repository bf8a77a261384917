"""Bench `logic` (signoff/parts/logic.toml): the sequencer's self-checking bench around the model.

Compiles tests/logic/sar_seq_tb.sv with model/adc_model_top.sv, model/sar_adc.sv and rtl/sar_seq.sv
(iverilog -g2012), runs it in vvp (the model's ideal values: no +model_params), and prints the bench's
own lines (FAIL, UNKNOWN, NOTE) and its figures checks, failures and unknown_outputs. Anything else that
the run prints goes to logic.log in the run's folder.

A bench that can't compile or run prints no figure and exits 1: a missing source, a compile error, a
non-zero exit of vvp ($fatal), a missing end line (the bench's watchdog, a crash), a figure missing,
repeated or unparsed, or a count of named lines that differs from its figure.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ("tests/logic/sar_seq_tb.sv", "model/adc_model_top.sv", "model/sar_adc.sv", "rtl/sar_seq.sv")
FIGURES = ("checks", "failures", "unknown_outputs")
END = "logic bench end"
OWN = ("FAIL ", "UNKNOWN ", "NOTE ")


class BenchError(RuntimeError):
    pass


def parse(text):
    """Figures of a bench log, and the bench's own lines. Raises BenchError unless the log is whole."""
    lines = text.splitlines()
    figures = {}
    for line in lines:
        m = re.match(r"^\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not m or m.group(1) not in FIGURES:
            continue
        name, value = m.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"unparsed figure line: {line!r}")
        figures[name] = int(value)
    missing = [n for n in FIGURES if n not in figures]
    if missing:
        raise BenchError("no figure " + ", ".join(missing))
    if END not in (line.strip() for line in lines):
        raise BenchError(f"no '{END}' line: the bench did not finish")
    n_fail = sum(line.startswith("FAIL ") for line in lines)
    n_unknown = sum(line.startswith("UNKNOWN ") for line in lines)
    if n_fail != figures["failures"]:
        raise BenchError(f"failures {figures['failures']} but {n_fail} FAIL lines")
    if n_unknown != figures["unknown_outputs"]:
        raise BenchError(f"unknown_outputs {figures['unknown_outputs']} but {n_unknown} UNKNOWN lines")
    if figures["checks"] <= 0:
        raise BenchError("no check was made")
    own = [line for line in lines if line.startswith(OWN)]
    return figures, own


def run(root, out, plusargs=()):
    """Compile and run the bench from the project's root; returns the log's text. Raises BenchError."""
    root = Path(root)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    missing = [s for s in SOURCES if not (root / s).is_file()]
    if missing:
        raise BenchError("missing source " + ", ".join(missing))
    vvp = out / "sar_seq_tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp)] + [str(root / s) for s in SOURCES],
                          capture_output=True, text=True)
    (out / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise BenchError(f"iverilog exited {comp.returncode}:\n{comp.stderr[-2000:]}")
    sim = subprocess.run(["vvp", "-n", str(vvp)] + list(plusargs), capture_output=True, text=True, cwd=root)
    text = sim.stdout + sim.stderr
    (out / "logic.log").write_text(text)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited {sim.returncode}:\n{text[-2000:]}")
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = os.environ.get("SIGNOFF_DIR", "build/logic")
    try:
        text = run(".", out, argv)
        figures, own = parse(text)
    except BenchError as e:
        print(f"logic bench: {e}", file=sys.stderr)
        return 1
    for line in own:
        print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
