import numpy as np
import pytest

from measure import sequence
from measure.waveform import MeasureError
from records import write

STEPS = (1.0, 0.5, 0.25, 0.125)


def record(folder, steps=STEPS, strobes=2, offset=0.003, name="v(col)"):
    """Four 2 us frames: the column waits at VREF plus an offset, steps at 0.8 us and settles."""
    time = np.arange(0, 8e-6, 1e-9)
    col = np.full_like(time, 0.8 + offset)
    sample = np.zeros_like(time)
    for frame, step in enumerate(steps):
        begin = frame * 2e-6
        inside = (time >= begin + 0.8e-6) & (time < begin + 1.9e-6)
        col[inside] += step * np.clip((time[inside] - begin - 0.8e-6) / 0.1e-6, 0, 1)
        for when in (0.6e-6, 1.8e-6)[:strobes]:
            sample[(time >= begin + when) & (time < begin + when + 50e-9)] = 1.2
    return write(folder / "sequence.dat", {"time": time, name: col, "v(sample)": sample})


def test_steps_and_ratios_are_read_per_frame(tmp_path):
    record(tmp_path)
    figures = sequence.measure(tmp_path, [])
    assert [figures[f"step_c{k}_mv"] for k in range(4)] == pytest.approx([1000, 500, 250, 125], rel=1e-4)
    assert figures["ratio_c0_pct"] == pytest.approx(12.5, rel=1e-4)
    assert figures["ratio_c2_pct"] == pytest.approx(50, rel=1e-4)


def test_the_offset_drops_out_of_the_difference(tmp_path):
    record(tmp_path, offset=-0.005)
    assert sequence.measure(tmp_path, [])["step_c1_mv"] == pytest.approx(500, rel=1e-4)


def test_unequal_steps_keep_their_frame_order(tmp_path):
    record(tmp_path, steps=(0.125, 0.25, 0.5, 1.0))
    figures = sequence.measure(tmp_path, [])
    assert figures["step_c0_mv"] == pytest.approx(125, rel=1e-4)
    assert figures["ratio_c0_pct"] == pytest.approx(800, rel=1e-4)


def test_a_frame_with_one_strobe_fails(tmp_path):
    record(tmp_path, strobes=1)
    with pytest.raises(MeasureError, match="sample strobes"):
        sequence.measure(tmp_path, [])


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        sequence.measure(tmp_path, [])


def test_the_unit_ratio_error_is_the_worst_range(tmp_path):
    # c1 one percent large reads one percent, whichever way round
    record(tmp_path, steps=(1.0, 0.5 / 1.01, 0.25, 0.125))
    assert sequence.measure(tmp_path, [])["ratio_error_pct"] == pytest.approx(1.0, rel=1e-3)
    record(tmp_path, steps=(1.0 / 0.98, 0.5, 0.25, 0.125))
    assert sequence.measure(tmp_path, [])["ratio_error_pct"] == pytest.approx(2.0, rel=1e-3)


def test_the_column_can_be_named(tmp_path):
    record(tmp_path, steps=(1.0, 0.5, 0.25, 0.125 * 1.02), name="pair")
    figures = sequence.measure(tmp_path, ["--column", "pair"])
    assert figures["step_c3_mv"] == pytest.approx(127.5, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(2.0, rel=1e-3)


def test_a_missing_column_fails(tmp_path):
    record(tmp_path, name="pair")
    with pytest.raises(MeasureError, match="no column v\\(col\\)"):
        sequence.measure(tmp_path, [])
