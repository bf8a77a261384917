"""Tests of tools/logic_bench.py: the parse of the bench's log, and a run that can't compile."""
import pytest

from tools import logic_bench as lb

GOOD = """sar_adc_model: ideal values
FAIL at 60.375 us: PR is 1, the slot table has 0 (frame 1 bit slot 8 h6)
FAIL at 60.375 us: PR and P2 overlap (frame 1 bit slot 8 h6)
UNKNOWN at 0.000 us: P1 is x (after RST_N fell)
checks = 1200
failures = 2
unknown_outputs = 1
logic bench end
"""


def test_parse_whole_log():
    figures, own = lb.parse(GOOD)
    assert figures == {"checks": 1200, "failures": 2, "unknown_outputs": 1}
    assert len(own) == 3 and own[0].startswith("FAIL ") and own[2].startswith("UNKNOWN ")


def test_parse_clean_log():
    figures, own = lb.parse("checks = 5\nfailures = 0\nunknown_outputs = 0\nlogic bench end\n")
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0 and own == []


@pytest.mark.parametrize("broken", [
    GOOD.replace("logic bench end\n", ""),                       # did not finish
    GOOD.replace("failures = 2\n", ""),                          # figure missing
    GOOD.replace("unknown_outputs = 1\n", ""),
    GOOD.replace("failures = 2", "failures = two"),              # unparsed
    GOOD.replace("failures = 2", "failures = -2"),
    GOOD.replace("failures = 2\n", "failures = 2\nfailures = 2\n"),  # repeated
    GOOD.replace("failures = 2", "failures = 1"),                # count of FAIL lines differs
    GOOD.replace("failures = 2", "failures = 3"),
    GOOD.replace("unknown_outputs = 1", "unknown_outputs = 0"),  # count of UNKNOWN lines differs
    GOOD.replace("checks = 1200", "checks = 0"),                 # nothing checked
    "",
])
def test_parse_broken_log_fails(broken):
    with pytest.raises(lb.BenchError):
        lb.parse(broken)


def test_missing_source_fails_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    assert lb.main([]) == 1
    assert "=" not in capsys.readouterr().out


def test_compile_error_fails_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    for s in lb.SOURCES:
        (tmp_path / s).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / s).write_text("module broken (;\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    assert lb.main([]) == 1
    assert "=" not in capsys.readouterr().out
