import sys

import pytest

from scripts import logic_bench
from scripts.logic_bench import BenchError, parse_count, run

GOOD = """test 0 mV C0: step 0.974071 V, ratio 0.125888, expected 0.125888, error -0.0000 %
failures = 0
benches/logic/crail_sequencer_tb.sv:58: $finish called at 96175000 (1ps)
"""


def test_known_output_gives_its_count():
    assert parse_count(GOOD, "failures") == 0
    assert parse_count("FAIL at 5 ns: b moved\nfailures = 3\n", "failures") == 3
    assert parse_count("checks = 4521\nunknown_outputs = 12\n", "unknown_outputs") == 12


def test_missing_line_fails():
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        parse_count("checks = 4521\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 1.5",
                                  "failures = 2 of 4"])
def test_garbled_line_fails(line):
    with pytest.raises(BenchError, match="unreadable"):
        parse_count(f"{line}\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(BenchError, match="2 'failures = N' lines"):
        parse_count("failures = 0\nfailures = 0\n", "failures")


def test_nonzero_exit_fails_even_with_a_count(tmp_path):
    command = [sys.executable, "-c", "print('failures = 0'); raise SystemExit(1)"]
    with pytest.raises(BenchError, match="exited with 1"):
        run(command, tmp_path / "vvp.log")
    assert "failures = 0" in (tmp_path / "vvp.log").read_text()


def test_failures_of_both_benches_add_up(tmp_path, monkeypatch, capsys):
    outputs = iter(["failures = 3\n", "unknown_outputs = 1\nfailures = 2\n"])
    monkeypatch.setattr(logic_bench, "simulate", lambda *args: next(outputs))
    assert logic_bench.main(["--work", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "failures = 5\nunknown_outputs = 1\n"


def test_reset_bench_without_failures_line_fails(tmp_path, monkeypatch, capsys):
    outputs = iter(["failures = 0\n", "unknown_outputs = 0\n"])
    monkeypatch.setattr(logic_bench, "simulate", lambda *args: next(outputs))
    assert logic_bench.main(["--work", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_no_figure_is_printed_when_a_bench_fails(tmp_path, monkeypatch, capsys):
    outputs = iter(["failures = 0\n", "checks = 10\n"])
    monkeypatch.setattr(logic_bench, "simulate", lambda *args: next(outputs))
    assert logic_bench.main(["--work", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
