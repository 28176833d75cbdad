import subprocess
import sys
from pathlib import Path

import pytest

from scripts import diff_stability_bench as bench
from scripts.diff_stability_bench import (CTIA_POINT, BenchError, check_buffer, check_ctia, crossing_misses,
                                          figures, worst)

RUN = """Circuit: * differential stability
level_s_v = 1.60084
level_r_v = 1.60086
ugf                 =  1.270670e+07
diff_pm_deg = 86.7071
diff_ugf_mhz = 12.7067
common_pm_deg = 75.3169
common_ugf_mhz = 1.77242
"""


def test_a_run_gives_its_figures():
    found = figures(RUN, CTIA_POINT)
    assert found["diff_pm_deg"] == 86.7071
    assert found["common_ugf_mhz"] == 1.77242
    assert found["level_r_v"] == 1.60086


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(BenchError, match="no value for common_pm_deg"):
        figures(RUN.replace("common_pm_deg = 75.3169\n", ""), CTIA_POINT)
    with pytest.raises(BenchError, match="unreadable diff_pm_deg"):
        figures(RUN.replace("diff_pm_deg = 86.7071", "diff_pm_deg = "), CTIA_POINT)
    with pytest.raises(BenchError, match="level_s_v is nan"):
        figures(RUN.replace("level_s_v = 1.60084", "level_s_v = nan"), CTIA_POINT)


def test_the_worst_margin_is_the_smallest_in_either_order():
    assert worst({0: 78.3, 1: 86.7, 2: 85.9}) == (0, 78.3)
    assert worst({2: 85.9, 1: 86.7, 0: 78.3}) == (0, 78.3)
    assert worst({("outs", 5): 66.0, ("outr", 5): 63.6}) == (("outr", 5), 63.6)
    assert worst({("outr", 5): 63.6, ("outs", 5): 66.0}) == (("outr", 5), 63.6)
    with pytest.raises(BenchError):
        worst({})


def test_either_output_outside_the_swing_fails():
    check_ctia(1, {"outs": 1.6, "outr": 2.15})
    # in reset both outputs sit at the reference, below the integrating swing
    check_ctia(0, {"outs": 0.8, "outr": 0.8})
    with pytest.raises(BenchError, match="mode 2 outr at 2.28"):
        check_ctia(2, {"outs": 1.6, "outr": 2.28})
    with pytest.raises(BenchError, match="mode 3 outs at 0.9"):
        check_ctia(3, {"outs": 0.9, "outr": 1.6})


def test_the_column_must_follow_its_input():
    check_buffer(1.55, 1.5499)
    # a column at twice its input, or at the other end of the swing, fails
    with pytest.raises(BenchError, match="input at 1.2"):
        check_buffer(1.2, 2.4)
    with pytest.raises(BenchError, match="input at 0.8"):
        check_buffer(0.8, 2.3)


def test_crossings_under_their_targets_are_listed():
    assert crossing_misses({0: 22.8, 1: 11.39, 2: 20.64, 3: 21.6}) == [(1, 11.39, 15.0)]
    assert crossing_misses({1: 14.1, 2: 19.9}) == [(1, 14.1, 15.0), (2, 19.9, 20.0)]
    # a crossing exactly on its target meets it, and the reset crossing has no target
    assert crossing_misses({0: 5.0, 1: 15.0, 2: 20.0}) == []


def fake_runs(monkeypatch, tmp_path, ctia_runs, buffer_margins):
    """ngspice replaced: the given CTIA logs a mode, and a buffer margin a side that falls with the level."""

    def ngspice(path, folder, tag, defines, names):
        values = dict(defines)
        if tag.startswith("ctia"):
            return figures(ctia_runs[values["mode"]], names)
        side = tag.split("_")[1]
        return {"level_v": values["level"], "pm_deg": buffer_margins[side] - values["level"], "ugf_mhz": 5.0}

    monkeypatch.setattr(bench, "ngspice", ngspice)
    monkeypatch.setattr(bench, "deck", lambda source, folder, header, netlist: folder / Path(source).name)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n")):
        monkeypatch.setenv(name, value)


def test_the_bench_prints_the_worst_of_each_loop(monkeypatch, tmp_path, capsys):
    runs = {mode: RUN for mode in bench.MODES}
    runs[0] = RUN.replace("level_s_v = 1.60084", "level_s_v = 0.7955").replace(
        "level_r_v = 1.60086", "level_r_v = 0.7955").replace("diff_pm_deg = 86.7071", "diff_pm_deg = 78.29").replace(
        "common_ugf_mhz = 1.77242", "common_ugf_mhz = 3.53")
    runs[2] = RUN.replace("diff_ugf_mhz = 12.7067", "diff_ugf_mhz = 22.46")
    runs[3] = RUN.replace("common_pm_deg = 75.3169", "common_pm_deg = 69.66")
    fake_runs(monkeypatch, tmp_path, runs, {"outs": 68.0, "outr": 66.0})
    bench.main()
    out = capsys.readouterr().out
    assert "ota_pm_deg = 78.29\n" in out
    assert "cm_pm_deg = 69.66\n" in out
    # the outr buffer at 2.3 V is the worst point of both buffers
    assert "buffer_pm_deg = 63.7\n" in out
    assert "cm_to_ota_crossing_ratio = 0.2778" in out
    assert "crossing target missed: 12.7 MHz on 0.3 pF, 15 MHz wanted" in out
    assert "on 2.4 pF" not in out


def test_a_common_loop_above_the_differential_one_is_reported(monkeypatch, tmp_path, capsys):
    runs = {mode: RUN.replace("common_ugf_mhz = 1.77242", "common_ugf_mhz = 25.4") for mode in bench.MODES}
    fake_runs(monkeypatch, tmp_path, runs, {"outs": 68.0, "outr": 66.0})
    bench.main()
    out = capsys.readouterr().out
    assert "crosses above the differential loop" in out


def test_a_saturated_configuration_fails_the_bench(monkeypatch, tmp_path):
    runs = {mode: RUN for mode in bench.MODES}
    runs[2] = RUN.replace("level_r_v = 1.60086", "level_r_v = 3.29")
    fake_runs(monkeypatch, tmp_path, runs, {"outs": 68.0, "outr": 66.0})
    with pytest.raises(BenchError, match="mode 2 outr"):
        bench.main()


def test_a_failed_simulation_fails(monkeypatch, tmp_path):
    def run(command, cwd, capture_output, text):
        return subprocess.CompletedProcess(command, 0, "Error: unknown subckt: crail_diff_core\n", "")

    monkeypatch.setattr(bench.subprocess, "run", run)
    with pytest.raises(BenchError, match="ctia_mode1: Error"):
        bench.ngspice(tmp_path / "deck.sp", tmp_path, "ctia_mode1", [("mode", 1)], CTIA_POINT)


def test_the_bench_fails_outside_signoff():
    script = Path(__file__).resolve().parents[1] / "scripts/diff_stability_bench.py"
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "must be set" in result.stderr
