import subprocess
import sys
from pathlib import Path

import pytest

from scripts import stability_bench
from scripts.stability_bench import (POINT, BenchError, check_buffer, check_ctia, failure, figures, run,
                                     worst)

RUN = """Circuit: * stability
Note: Simulation executed from .control section
level_v = 1.39821
ugf                 =  1.651800e+07
pm_deg = 79.0873
ugf_mhz = 16.518
"""


def test_a_run_gives_its_figures():
    found = figures(RUN, POINT)
    assert found == {"level_v": 1.39821, "pm_deg": 79.0873, "ugf_mhz": 16.518}


def test_a_missing_figure_fails():
    with pytest.raises(BenchError, match="no value for pm_deg"):
        figures(RUN.replace("pm_deg = 79.0873\n", ""), POINT)


def test_an_empty_figure_fails():
    # ngspice echoes an empty value when the measure behind it failed
    with pytest.raises(BenchError, match="unreadable pm_deg"):
        figures(RUN.replace("pm_deg = 79.0873", "pm_deg = "), POINT)


def test_a_nan_figure_fails():
    with pytest.raises(BenchError, match="level_v is nan"):
        figures(RUN.replace("level_v = 1.39821", "level_v = nan"), POINT)


def test_the_worst_margin_is_the_smallest_in_either_order():
    assert worst({1: 80.3, 2: 67.6, 3: 79.1}) == (2, 67.6)
    assert worst({3: 79.1, 2: 67.6, 1: 80.3}) == (2, 67.6)
    assert worst({1: 67.6, 2: 80.3}) == (1, 67.6)
    assert worst({2: 80.3, 1: 67.6}) == (1, 67.6)


def test_no_margin_fails():
    with pytest.raises(BenchError):
        worst({})


def test_an_integrating_output_inside_the_swing_passes():
    check_ctia(1, 1.598)
    check_ctia(3, 2.15)
    # in reset the output sits at the reference, below the integrating swing
    check_ctia(0, 0.8)


def test_an_integrating_output_outside_the_swing_fails():
    with pytest.raises(BenchError, match="mode 3 output"):
        check_ctia(3, 2.28)
    with pytest.raises(BenchError, match="mode 1 output"):
        check_ctia(1, 0.9)


def test_the_column_level_is_checked_against_the_hold():
    check_buffer(0.55e-9, 1.3982)
    # twice the hold, or the hold with its sign swapped, is far from 1.35 V
    with pytest.raises(BenchError, match="where the hold puts it at 1.35"):
        check_buffer(0.55e-9, 0.8 + 2 * 0.55)
    with pytest.raises(BenchError, match="where the hold puts it at 1.35"):
        check_buffer(0.55e-9, 0.8 - 0.55)


def test_failed_simulations_are_recognised():
    assert failure(RUN) is None
    assert failure("Error: Transient op failed, timestep too small\n") == "stopped"
    assert failure("doAnalyses: TRAN:  Timestep too small; time = 6.25e-10\n") == "stopped"
    assert failure("Error: RHS \"v(col)\" invalid\n") == "Error"
    assert failure("ac simulation(s) aborted\n") is not None


STOPPED = "Error: Transient op failed, timestep too small\nlevel_v = \npm_deg = 83.3\n"


def fake_ngspice(monkeypatch, outputs):
    """ngspice replaced by the given logs, one a call; the steps asked for are recorded."""
    asked = []

    def ngspice(path, folder, log, defines=()):
        asked.append(dict(defines).get("step"))
        return 0, outputs[len(asked) - 1]

    monkeypatch.setattr(stability_bench, "ngspice", ngspice)
    return asked


def test_a_stopped_point_is_run_again_with_the_next_step(monkeypatch, tmp_path):
    asked = fake_ngspice(monkeypatch, [STOPPED, RUN])
    lost = []
    found = run(tmp_path / "deck.sp", tmp_path, "ota_mode3", [("mode", 3)], POINT, lost)
    assert found["pm_deg"] == 79.0873
    assert asked == ["0.5u", "0.4u"]
    assert len(lost) == 1 and "ota_mode3" in lost[0] and "0.5us" in lost[0]


def test_a_point_stopped_at_every_step_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, [STOPPED] * 3)
    lost = []
    with pytest.raises(BenchError, match="every step"):
        run(tmp_path / "deck.sp", tmp_path, "buffer_level6", [], POINT, lost)
    assert len(lost) == 3


def test_any_other_error_fails_at_once(monkeypatch, tmp_path):
    asked = fake_ngspice(monkeypatch, ["Error: unknown subckt: crail_core\n", RUN])
    with pytest.raises(BenchError, match="unknown subckt|Error"):
        run(tmp_path / "deck.sp", tmp_path, "ota_mode0", [], POINT, [])
    assert asked == ["0.5u"]


def test_a_deck_without_steps_fails_when_it_stops(monkeypatch, tmp_path):
    asked = fake_ngspice(monkeypatch, [STOPPED, RUN])
    with pytest.raises(BenchError, match="slew: stopped"):
        run(tmp_path / "deck.sp", tmp_path, "slew", [], ("buffer_lag_mv",), [], steps=(None,))
    assert asked == [None]


def test_the_bench_fails_outside_signoff():
    script = Path(__file__).resolve().parents[1] / "scripts/stability_bench.py"
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "must be set" in result.stderr


def test_a_sweep_prints_each_point_and_the_worst_margin(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, [RUN.replace("79.0873", "80.3"), RUN.replace("79.0873", "67.6")])
    points = [("level3", [("hold", "5.5e-10")], 0.55e-9), ("level4", [("hold", "5.5e-10")], 0.55e-9)]
    stability_bench.sweep(tmp_path / "deck.sp", tmp_path, [], "buffer", "in_dc_v", points, check_buffer)
    out = capsys.readouterr().out
    assert "buffer_in_dc_v_level3 = 1.39821" in out
    assert "buffer_pm_deg_level4 = 67.6" in out
    assert out.rstrip().endswith("buffer_pm_deg = 67.6")


def test_a_sweep_fails_on_a_level_away_from_its_setting(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, [RUN])
    # the run sits at 1.398 V, where a 0.35 nA hold puts the column at 1.15 V
    with pytest.raises(BenchError, match="hold puts it at 1.15"):
        stability_bench.sweep(tmp_path / "deck.sp", tmp_path, [], "buffer", "in_dc_v",
                              [("level2", [], 0.35e-9)], check_buffer)


def test_a_mismatch_sample_runs_the_buffer_loop_alone(monkeypatch, tmp_path, capsys):
    asked = []

    def ngspice(path, folder, log, defines=()):
        asked.append(log)
        if log.startswith("slew"):
            return 0, "buffer_lag_mv = 1\nbuffer_lag_change_mv = 2\nbuffer_slew_v_per_us = 3\n"
        hold = float(dict(defines)["hold"])
        return 0, f"level_v = {0.8 + hold * 1e9}\npm_deg = 70\nugf_mhz = 20\n"

    monkeypatch.setattr(stability_bench, "ngspice", ngspice)
    monkeypatch.setattr(stability_bench, "deck", lambda source, folder, header, netlist: folder / Path(source).name)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_SEED", "3")):
        monkeypatch.setenv(name, value)
    stability_bench.main()
    out = capsys.readouterr().out
    assert not any(log.startswith("ota") or log.startswith("slew") for log in asked)
    assert sorted(log.split("_")[1] for log in asked) == ["level1", "level4", "level7"]
    assert "buffer_pm_deg = 70" in out and "ota_pm_deg" not in out


def test_a_nominal_run_keeps_the_ctia_loop(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not stability_bench.sampled()
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    assert stability_bench.sampled()
