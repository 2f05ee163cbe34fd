"""Logic bench runner: figures with known answers, garbled output, and the benches."""

import subprocess
from pathlib import Path

import pytest

from naicap import logic
from naicap.logic import LogicError

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests/faults/ctrl_count_compare_short.patch"


def test_parse_reads_both_counts():
    text = "R5: two frames\nFAIL at 1.0 us: one\nFAIL at 2.0 us: two\nUNKNOWN at 3.0 us\n" \
           "failures = 2\nunknown_outputs = 1\n"
    assert logic.parse(text) == {"failures": 2, "unknown_outputs": 1}


def test_parse_reads_zero_counts():
    assert logic.parse("failures = 0\nunknown_outputs = 0\n") == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "failures = x\nunknown_outputs = 0\n",
    "failures = -1\nunknown_outputs = 0\n",
    "failures = 1.5\nunknown_outputs = 0\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = 2\n",
    "FAIL at 1.0 us: one\nfailures = 0\nunknown_outputs = 0\n",
])
def test_parse_rejects_missing_garbled_or_inconsistent_output(text):
    with pytest.raises(LogicError):
        logic.parse(text)


def test_missing_tool_fails():
    with pytest.raises(LogicError):
        logic.run_tool(["naicap-no-such-simulator"], "missing tool")


def test_compile_error_fails_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "naicap_ctrl.sv"
    broken.write_text("module naicap_ctrl (input logic RSTN\nendmodule\n")
    monkeypatch.setattr(logic, "DESIGN", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main([]) == 1
    assert "failures" not in capsys.readouterr().out


def test_benches_pass_on_the_design(tmp_path):
    totals = logic.run(tmp_path)
    assert totals == {"failures": 0, "unknown_outputs": 0}


def test_planted_fault_is_caught(tmp_path):
    design = tmp_path / "naicap_ctrl.sv"
    design.write_text(logic.DESIGN.read_text())
    subprocess.run(["patch", "-s", str(design), str(FAULT)], check=True)
    top, bench, _ = logic.BENCHES[0]
    values = logic.run_bench(top, bench, [logic.STUB, design], tmp_path)
    assert values["failures"] > 0


def test_reset_test_shows_the_outputs_without_rstn(tmp_path):
    top, bench, _ = logic.BENCHES[1]
    values = logic.run_bench(top, bench, [logic.DESIGN], tmp_path)
    assert values == {"failures": 0, "unknown_outputs": 0}
    lines = (tmp_path / f"{top}.log").read_text().splitlines()
    report = lines[lines.index("RSTN never asserted") + 1:][:3]
    assert report[0].startswith("  after 8 PHI1 periods: ")
    assert report[1].startswith("  after a write and 8 PHI1 periods: ")
    for line in report[:2]:
        assert "RST=x" in line and "SDO=x" in line and "GAIN=xxxxx" in line


def test_known_rst_with_unknown_codes_fails(tmp_path):
    # RST written with if, which takes the else branch on an unknown
    # condition and so shows a known 0 before any reset
    design = tmp_path / "naicap_ctrl.sv"
    text = logic.DESIGN.read_text()
    assert "RST <= copy || periods != LAST_PERIOD;" in text
    design.write_text(text.replace(
        "RST <= copy || periods != LAST_PERIOD;",
        "if (copy || periods != LAST_PERIOD) RST <= 1'b1; else RST <= 1'b0;"))
    top, bench, _ = logic.BENCHES[1]
    values = logic.run_bench(top, bench, [design], tmp_path)
    assert values["failures"] > 0


def test_gate_netlist_runs_in_place_of_the_rtl(tmp_path):
    # the small netlist of the co-simulation tests has the ports but not the
    # function, so the benches compile it with the cell models and fail
    netlist = ROOT / "tests/cases/cosim/small_ctrl.v"
    totals = logic.run(tmp_path, design=logic.gate_sources(netlist))
    assert totals["failures"] > 0


def test_missing_gate_netlist_fails(tmp_path):
    with pytest.raises(LogicError, match="missing"):
        logic.gate_sources(tmp_path / "naicap_ctrl.v")
