import numpy as np
import pytest

from measure import standby
from measure.waveform import MeasureError
from records import reset_pin, write

RATE = 1e-6 / 0.6e-12
WAKE = 20e-6
RELEASES = (25.0e-6, 27.4e-6)


def record(folder, rates=(RATE, RATE), releases=(1e-6, *RELEASES), rises=(24e-6, 26.4e-6), wake=WAKE):
    time = np.linspace(0, 28.6e-6, 28601)
    col = np.full_like(time, 0.8)
    for release, rate in zip(releases[-2:], rates):
        since = time - release
        col = np.where(since >= 0, np.clip(0.8 + rate * since, None, 2.9), col)
    enable = np.clip((time - wake) / 10e-9, 0, 1) * 3.3
    write(folder / "standby.dat", {"time": time, "v(col)": col, "v(in)": np.full_like(time, 0.8),
                                   "v(rst)": reset_pin(time, list(releases), high=3.3, rises=list(rises)),
                                   "v(en)": enable})


def test_equal_frames_give_no_error(tmp_path):
    record(tmp_path)
    assert standby.measure(tmp_path, [])["wake_slope_error_pct"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("first, expected", [(1.01, 1.0), (0.98, 2.0), (0.5, 50.0)])
def test_the_first_frame_is_judged_against_the_later_one(tmp_path, first, expected):
    record(tmp_path, rates=(RATE * first, RATE))
    assert standby.measure(tmp_path, [])["wake_slope_error_pct"] == pytest.approx(expected, rel=1e-3)


def test_a_later_frame_off_by_the_same_amount_reads_differently(tmp_path):
    # the later frame is the reference, so swapping the frames changes the figure
    record(tmp_path, rates=(RATE, RATE * 0.9))
    assert standby.measure(tmp_path, [])["wake_slope_error_pct"] == pytest.approx(100 / 9, rel=1e-3)


def test_a_release_before_en_rises_is_left_out(tmp_path):
    record(tmp_path, releases=(1e-6, 21e-6, *RELEASES), rises=(20.5e-6, 24e-6, 26.4e-6))
    with pytest.raises(MeasureError, match="found 3"):
        standby.measure(tmp_path, [])


def test_en_high_from_the_start_fails(tmp_path):
    record(tmp_path, wake=-1e-6)
    with pytest.raises(MeasureError, match="high from the start"):
        standby.measure(tmp_path, [])


def test_one_release_after_en_fails(tmp_path):
    record(tmp_path, releases=(1e-6, 18e-6, RELEASES[0]), rises=(17e-6, 24e-6))
    with pytest.raises(MeasureError, match="found 1"):
        standby.measure(tmp_path, [])


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        standby.measure(tmp_path, [])


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "standby.dat").write_text("time v(col) v(rst) v(en)\n0 0.8 0\n1e-9 0.8 zero 0\n")
    with pytest.raises(MeasureError):
        standby.measure(tmp_path, [])
