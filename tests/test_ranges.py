import numpy as np
import pytest

from measure import ranges
from measure.waveform import MeasureError
from records import ramp, reset_pin, write

RELEASE = 1e-6
REFERENCE_RATE = 1e-6 / 2.4e-12


def record(folder, times, gain=1.0):
    rate = REFERENCE_RATE * times * gain
    stop = RELEASE + 1.8 / rate
    time = np.linspace(0, stop, 6001)
    write(folder / f"ranges_{times}.dat", {"time": time, "v(col)": ramp(time, RELEASE, rate), "v(in)": np.full_like(time, 0.8),
                                          "v(rst)": reset_pin(time, [RELEASE])})


def test_ramps_that_keep_their_slope_are_all_linear(tmp_path):
    for times in (1, 5, 10):
        record(tmp_path, times)
    figures = ranges.measure(tmp_path, ["1", "5", "10"])
    assert figures["slope_error_pct_x10"] == pytest.approx(0, abs=1e-3)
    assert figures["linear_times"] == 10


def test_a_ramp_at_half_its_slope_reads_50_percent_and_ends_the_range(tmp_path):
    record(tmp_path, 1)
    record(tmp_path, 5)
    record(tmp_path, 10, gain=0.5)
    figures = ranges.measure(tmp_path, ["1", "5", "10"])
    assert figures["slope_error_pct_x10"] == pytest.approx(50, rel=1e-3)
    assert figures["linear_times"] == 5


@pytest.mark.parametrize("errors, expected", [({1: 0.0, 5: 1.5, 10: 0.5}, 1), ({1: 0.0, 5: 0.5, 10: 1.5}, 5)])
def test_the_range_ends_at_the_first_miss_in_either_order(errors, expected):
    assert ranges.linear_times(errors) == expected


def test_a_missing_reference_fails(tmp_path):
    record(tmp_path, 5)
    with pytest.raises(MeasureError):
        ranges.measure(tmp_path, ["5"])


def test_a_missing_record_fails(tmp_path):
    record(tmp_path, 1)
    with pytest.raises(MeasureError):
        ranges.measure(tmp_path, ["1", "5"])


def test_a_garbled_record_fails(tmp_path):
    record(tmp_path, 1)
    (tmp_path / "ranges_5.dat").write_text("time v(col) v(in) v(rst)\n0 0.8 0.8\n1 nan 0.8 0\n")
    with pytest.raises(MeasureError):
        ranges.measure(tmp_path, ["1", "5"])
