import os

import pytest

from scripts import bench_time


def make_run(root, path, start, end, start_name="run.sp"):
    folder = root / path
    folder.mkdir(parents=True)
    deck = folder / start_name
    deck.write_text("* deck")
    os.utime(deck, (start, start))
    log = folder / "post.log"
    log.write_text("figure = 1")
    os.utime(log, (end, end))


def test_sums_runs_and_names_the_longest(tmp_path, capsys):
    make_run(tmp_path, "diff/spec/dark/tt", 1000, 1090)
    make_run(tmp_path, "diff/spec/noise/tt", 2000, 2030, "command.log.cmd")
    make_run(tmp_path, "crail/spec/noise/tt", 0, 600)
    bench_time.main(["--root", str(tmp_path), "diff", "crail"])
    out = capsys.readouterr().out
    assert "diff: 2 runs, 2.0 core-minutes" in out
    assert "longest 90 s (diff/spec/dark/tt)" in out
    assert "crail: 1 runs, 10.0 core-minutes" in out
    assert "crail/spec/noise/tt took 600 s, over the 480 s" in out
    assert "all configurations: 12.0 core-minutes" in out


def test_longest_in_either_order(tmp_path, capsys):
    make_run(tmp_path, "core/spec/a/tt", 0, 50)
    make_run(tmp_path, "core/spec/b/tt", 0, 70)
    bench_time.main(["--root", str(tmp_path), "core"])
    assert "longest 70 s (core/spec/b/tt)" in capsys.readouterr().out
    make_run(tmp_path, "inject/spec/a/tt", 0, 70)
    make_run(tmp_path, "inject/spec/b/tt", 0, 50)
    bench_time.main(["--root", str(tmp_path), "inject"])
    assert "longest 70 s (inject/spec/a/tt)" in capsys.readouterr().out


def test_a_configuration_without_runs_fails(tmp_path):
    make_run(tmp_path, "diff/spec/dark/tt", 0, 10)
    with pytest.raises(bench_time.TimeError):
        bench_time.main(["--root", str(tmp_path), "count"])
    (tmp_path / "clamp/spec/clamp/tt").mkdir(parents=True)
    with pytest.raises(bench_time.TimeError):
        bench_time.main(["--root", str(tmp_path), "clamp"])
