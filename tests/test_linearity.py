import numpy as np
import pytest

from measure import channel, linearity
from measure.waveform import MeasureError
from records import ramp, reset_pin, write

RELEASE = 1e-6
CAPACITANCE = 2.4e-12


def record(folder, label, amps, droop_above=None, droop=0.0, input_step=0.0, prefix="linearity"):
    rate = amps / CAPACITANCE
    stop = RELEASE + 1.8 / rate
    time = np.linspace(0, stop, 6001)
    col = ramp(time, RELEASE, rate)
    if droop_above is not None:
        # above the level the ramp slows by the given fraction
        knee = RELEASE + (droop_above - 0.8) / rate
        late = time > knee
        col[late] = np.clip(droop_above + (1 - droop) * rate * (time[late] - knee), None, 2.9)
    vin = 0.8 - input_step * np.clip((col - 0.95) / 1.2, 0, 1)
    write(folder / f"{prefix}_{label}.dat", {"time": time, "v(col)": col, "v(in)": vin, "v(rst)": reset_pin(time, [RELEASE])})


CURRENTS = {"20n": 20e-9, "1u": 1e-6, "10u": 10e-6}


def test_ideal_ramps_give_no_error(tmp_path):
    for label, amps in CURRENTS.items():
        record(tmp_path, label, amps)
    figures = linearity.measure(tmp_path, list(CURRENTS))
    assert figures["slope_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["input_change_mv"] == pytest.approx(0, abs=1e-6)


def test_a_slope_twice_too_high_reads_as_100_percent(tmp_path):
    record(tmp_path, "1u", 1e-6)
    record(tmp_path, "10u", 20e-6)
    assert linearity.measure(tmp_path, ["1u", "10u"])["slope_error_pct"] == pytest.approx(100, rel=1e-3)


def test_a_droop_in_the_top_tenth_of_the_swing_is_caught(tmp_path):
    record(tmp_path, "1u", 1e-6)
    record(tmp_path, "10u", 10e-6, droop_above=2.2, droop=0.2)
    error = linearity.measure(tmp_path, ["1u", "10u"])["slope_error_pct"]
    assert 10 < error < 20


@pytest.mark.parametrize("order", [("3u", "10u"), ("10u", "3u")])
def test_the_worst_current_wins_in_either_order(tmp_path, order):
    record(tmp_path, "1u", 1e-6)
    record(tmp_path, "3u", 3e-6 * 1.005)
    record(tmp_path, "10u", 10e-6 * 0.992)
    assert linearity.measure(tmp_path, ["1u", *order])["slope_error_pct"] == pytest.approx(0.8, rel=1e-3)


def test_input_change_is_the_worst_current(tmp_path):
    record(tmp_path, "1u", 1e-6, input_step=0.5e-3)
    record(tmp_path, "10u", 10e-6, input_step=2.5e-3)
    assert linearity.measure(tmp_path, ["10u", "1u"])["input_change_mv"] == pytest.approx(2.5, rel=1e-3)


def test_a_missing_current_fails(tmp_path):
    record(tmp_path, "1u", 1e-6)
    with pytest.raises(MeasureError):
        linearity.measure(tmp_path, ["1u", "10u"])


def test_a_ramp_that_stops_short_of_the_swing_fails(tmp_path):
    record(tmp_path, "1u", 1e-6)
    time = np.linspace(0, 2e-6, 2001)
    col = np.clip(ramp(time, RELEASE, 10e-6 / CAPACITANCE), None, 2.2)
    write(tmp_path / "linearity_10u.dat", {"time": time, "v(col)": col, "v(in)": np.full_like(time, 0.8),
                                           "v(rst)": reset_pin(time, [RELEASE])})
    with pytest.raises(MeasureError):
        linearity.measure(tmp_path, ["1u", "10u"])


def test_channel_gain_error_against_the_ideal_capacitance(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    rate = 1e-6 / (0.6e-12 * 1.02)
    write(tmp_path / "channel.dat", {"time": time, "v(col)": ramp(time, RELEASE, rate), "v(in)": np.full_like(time, 0.8),
                                     "v(rst)": reset_pin(time, [RELEASE])})
    error = channel.measure(tmp_path, ["--amps", "1u", "--farads", "0.6p"])["gain_error_pct"]
    assert error == pytest.approx(100 * (1 / 1.02 - 1) * -1, rel=1e-3)


def test_core_gain_error_reads_its_own_record_and_column(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    rate = 1e-6 / (0.6e-12 * 0.97)
    write(tmp_path / "core.dat", {"time": time, "v(out)": ramp(time, RELEASE, rate), "v(in)": np.full_like(time, 0.8),
                                  "v(rst)": reset_pin(time, [RELEASE])})
    args = ["--amps", "1u", "--farads", "0.6p", "--record", "core.dat", "--column", "v(out)"]
    assert channel.measure(tmp_path, args)["gain_error_pct"] == pytest.approx(100 * (1 / 0.97 - 1), rel=1e-3)
    with pytest.raises(MeasureError, match="no column v\\(col\\)"):
        channel.measure(tmp_path, args[:-2])


def test_line_deviation_reads_a_known_bow():
    # a cosine of one period over the window is orthogonal to any straight line, so the fit leaves it whole
    rate = 10e-6 / CAPACITANCE
    time = np.linspace(0, RELEASE + 1.8 / rate, 20001)
    col = ramp(time, RELEASE, rate)
    phase = np.clip((col - 0.95) / (2.30 - 0.95), 0, 1)
    bowed = col + 5e-3 * np.where((col > 0.95) & (col < 2.30), np.cos(2 * np.pi * phase), 1)
    assert linearity.line_deviation_mv(time, col, RELEASE) == pytest.approx(0, abs=1e-3)
    assert linearity.line_deviation_mv(time, bowed, RELEASE) == pytest.approx(5.0, rel=0.05)


def test_deviation_and_release_step_figures(tmp_path):
    record(tmp_path, "1u", 1e-6)
    record(tmp_path, "10u", 10e-6)
    record(tmp_path, "release_10u", 10e-6 * 1.012)
    figures = linearity.measure(tmp_path, ["--deviation", "1u", "10u", "--release-step", "10u", "--", "1u", "10u"])
    assert figures["line_deviation_10u_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["release_step_10u_slope_error_pct"] == pytest.approx(1.2, rel=1e-3)
    assert figures["slope_error_pct"] == pytest.approx(0, abs=1e-3)


def test_a_missing_release_step_record_fails(tmp_path):
    record(tmp_path, "1u", 1e-6)
    with pytest.raises(MeasureError):
        linearity.measure(tmp_path, ["--release-step", "10u", "--", "1u"])
