import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ranges_doc
from measure.waveform import MeasureError

BANK = "\n".join(f"bank {index} {0.3e-12 * 2 ** index:.4e} {50e-15 + index * 10e-15:.4e} 1e-13" for index in range(4))


def sweep(folder, skip=()):
    for corner in ranges_doc.CORNERS:
        for index in range(4):
            if (corner, index) in skip:
                continue
            run = folder / "spec" / "ranges" / f"{corner}_range_{index}.0_vdd_3.0"
            run.mkdir(parents=True)
            # ss_cold holds 15 times, the others 10 times, and 20 times is never run past 15
            reached = 15 if corner == "ss_cold" else 10
            run.joinpath("post.log").write_text(
                f"slope_error_pct_x1 = 0.01\nslope_error_pct_x10 = 0.4\nslope_error_pct_x15 = {0.9 if reached == 15 else 1.6}\n"
                f"linear_times = {reached}\n")


def test_the_table_gives_each_range_its_currents_and_capacitance(tmp_path):
    sweep(tmp_path)
    (tmp_path / "blocks.log").write_text(BANK + "\n")
    ranges_doc.main(tmp_path, tmp_path / "blocks.log", tmp_path / "ranges.md", "sweep", "model")
    text = (tmp_path / "ranges.md").read_text()
    row = next(line for line in text.splitlines() if line.startswith("| 0.3 pF"))
    assert "| 0.125 uA |" in row
    assert "| 83 fF |" in row
    assert "1.25 uA (1.87 uA: 1.60 %)" in row
    assert "1.87 uA (highest run)" in row
    row = next(line for line in text.splitlines() if line.startswith("| 2.4 pF"))
    assert "| 1 uA |" in row and "| 113 fF |" in row and "10 uA (15 uA: 1.60 %)" in row


def test_a_missing_run_fails(tmp_path):
    sweep(tmp_path, skip={("ff_hot", 2)})
    (tmp_path / "blocks.log").write_text(BANK + "\n")
    with pytest.raises(MeasureError):
        ranges_doc.main(tmp_path, tmp_path / "blocks.log", tmp_path / "ranges.md", "sweep", "model")


def test_a_missing_model_run_fails(tmp_path):
    sweep(tmp_path)
    with pytest.raises(MeasureError):
        ranges_doc.main(tmp_path, tmp_path / "blocks.log", tmp_path / "ranges.md", "sweep", "model")


def test_a_garbled_figure_fails(tmp_path):
    sweep(tmp_path)
    (tmp_path / "blocks.log").write_text(BANK + "\n")
    (tmp_path / "spec" / "ranges" / "tt_range_1.0_vdd_3.0" / "post.log").write_text("linear_times = ten\n")
    with pytest.raises(MeasureError):
        ranges_doc.main(tmp_path, tmp_path / "blocks.log", tmp_path / "ranges.md", "sweep", "model")
