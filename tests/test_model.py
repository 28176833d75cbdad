import numpy as np
import pytest

from measure import model
from measure.waveform import MeasureError
from records import ramp, reset_pin, write

RELEASE = 1e-6


def bank_lines():
    return [f"bank {k} {0.3e-12 * 2 ** k:.6g} 1.4e-12 1.1e-12" for k in range(4)]


def sweeps(levels=np.linspace(0.3, 3.0, 55), gm=2e-4, gain=3000.0, current=4e-7, step=1e-3):
    """Ota output current against its held output level at the reference input and step above it."""
    base = current - gm / gain * (levels - 0.8)
    return levels, base, base - gm * step


def test_bank_lines_are_read_with_their_values():
    bank = model.bank_lines("\n".join(["Circuit: x", *bank_lines(), "done"]))
    assert bank[2][0] == pytest.approx(1.2e-12)
    assert bank[3][2] == pytest.approx(1.1e-12)


def test_a_missing_range_fails():
    with pytest.raises(MeasureError, match="bank ranges"):
        model.bank_lines("\n".join(bank_lines()[:3]))


def test_a_garbled_bank_line_fails():
    lines = bank_lines()
    lines[1] = "bank 1 nan 1.4e-12 1.1e-12"
    with pytest.raises(MeasureError, match="unreadable bank line"):
        model.bank_lines("\n".join(lines))


def test_sweeps_of_unequal_length_fail():
    levels, base, raised = sweeps()
    with pytest.raises(MeasureError, match="same levels"):
        model.ota_rows(levels, base, raised[:-1])


def test_gain_and_offset_come_from_gm_over_go_and_the_current_at_vref():
    table, offset = model.ota_table(model.ota_rows(*sweeps(gm=2e-4, gain=3000, current=4e-7)))
    assert all(gain == pytest.approx(3000, rel=1e-6) for _, _, gain in table)
    assert all(gm == pytest.approx(2e-4, rel=1e-6) for _, gm, _ in table)
    # 0.4 uA at 200 uS is 2 mV, and a factor of 2 in gm would read 1 mV
    assert offset == pytest.approx(2e-3, rel=1e-6)


def test_a_negative_current_gives_a_negative_offset():
    _, offset = model.ota_table(model.ota_rows(*sweeps(current=-4e-7)))
    assert offset == pytest.approx(-2e-3, rel=1e-6)


def test_levels_without_gain_are_left_out():
    levels, base, raised = sweeps()
    # above 2.5 V the output conductance rises a thousandfold
    base = np.where(levels > 2.5, base - 2e-4 * (levels - 2.5), base)
    raised = base - 2e-4 * 1e-3
    table, _ = model.ota_table(model.ota_rows(levels, base, raised))
    assert table[-1][0] <= 2.5 + 1e-9


def test_clamp_line_gives_onset_and_slope():
    node = np.linspace(0, 0.6, 301)
    current = np.clip(1e-4 * (0.25 - node), 0, None)
    onset, slope = model.clamp_line(node, current)
    assert onset == pytest.approx(0.25, abs=1e-4)
    assert slope == pytest.approx(1e-4, rel=1e-3)


def test_a_clamp_that_never_reaches_20_ua_fails():
    node = np.linspace(0, 0.6, 301)
    with pytest.raises(MeasureError, match="does not span"):
        model.clamp_line(node, np.clip(1e-5 * (0.25 - node), 0, None))


def buffer_record(tau, offset, slew_fall, slew_rise, rate=10e-6 / 2.4e-12):
    time = np.arange(0, 7e-6, 0.5e-9)
    source = np.interp(time, [0, 1e-6, 1e-6 + 1.35 / rate, 3e-6, 3.001e-6, 5e-6, 5.001e-6, 7e-6],
                       [0.95, 0.95, 2.3, 2.3, 0.9, 0.9, 2.3, 2.3])
    col = np.empty_like(time)
    col[0] = source[0] + offset
    step = time[1] - time[0]
    for i in range(1, len(time)):
        change = (source[i - 1] + offset - col[i - 1]) / tau
        change = min(max(change, -slew_fall), slew_rise)
        col[i] = col[i - 1] + change * step
    return time, source, col


def test_buffer_lag_offset_and_slews_are_read_back():
    rate = 10e-6 / 2.4e-12
    time, source, col = buffer_record(40e-9, -3e-3, 12e6, 9e6)
    figures = model.buffer_figures(time, source, col, rate)
    assert figures["buffer_offset"] == pytest.approx(-3e-3, abs=1e-4)
    assert figures["buffer_tau"] == pytest.approx(40e-9, rel=0.03)
    assert figures["buffer_slew_fall"] == pytest.approx(12e6, rel=0.01)
    assert figures["buffer_slew_rise"] == pytest.approx(9e6, rel=0.01)


def test_test_charge_reads_the_capacitance():
    time = np.linspace(0, 7e-6, 14001)
    current = np.where((time > 6.0e-6) & (time < 6.02e-6), -0.3e-12 / 20e-9, 0.0)
    assert model.test_charge(time, current) == pytest.approx(0.15e-12, rel=1e-2)


def channel_record(folder, name, rate, vin_drop_mv=0.0, top_rate=None):
    time = np.arange(0, 3e-6, 1e-9)
    col = ramp(time, RELEASE, rate)
    if top_rate is not None:
        knee = RELEASE + (2.15 - 0.8) / rate
        late = time > knee
        col[late] = np.clip(2.15 + top_rate * (time[late] - knee), None, 2.9)
    vin = 0.8 - vin_drop_mv * 1e-3 * np.clip((col - 0.95) / 1.2, 0, 1)
    return write(folder / name, {"time": time, "v(col)": col, "v(in)": vin, "v(rst)": reset_pin(time, [RELEASE])})


def test_compare_reads_each_difference(tmp_path):
    slow = 1e-6 / 0.6e-12
    fast = 10e-6 / 2.4e-12
    figures = model.compare(
        channel_record(tmp_path, "ts.dat", slow),
        channel_record(tmp_path, "ms.dat", slow * 1.02),
        channel_record(tmp_path, "tf.dat", fast, vin_drop_mv=0.5, top_rate=fast),
        channel_record(tmp_path, "mf.dat", fast, vin_drop_mv=0.2, top_rate=fast * 0.99),
        1e-6, 0.6e-12)
    assert figures["slope_error_pct"] == pytest.approx(2.0, rel=0.01)
    assert figures["gain_error_pct"] == pytest.approx(2.0, rel=0.01)
    assert figures["input_change_difference_mv"] == pytest.approx(0.3, rel=0.01)
    assert figures["top_slope_difference_pct"] == pytest.approx(1.0, rel=0.05)


def test_compare_is_the_same_either_way_round(tmp_path):
    slow = 1e-6 / 0.6e-12
    fast = 10e-6 / 2.4e-12
    low = channel_record(tmp_path, "low.dat", slow * 0.97)
    high = channel_record(tmp_path, "high.dat", slow)
    ramp_low = channel_record(tmp_path, "fl.dat", fast, vin_drop_mv=0.1)
    ramp_high = channel_record(tmp_path, "fh.dat", fast, vin_drop_mv=0.6)
    one = model.compare(high, low, ramp_high, ramp_low, 1e-6, 0.6e-12)
    other = model.compare(low, high, ramp_low, ramp_high, 1e-6, 0.6e-12)
    assert one["input_change_difference_mv"] == pytest.approx(0.5, rel=0.01)
    assert other["input_change_difference_mv"] == pytest.approx(0.5, rel=0.01)
    assert one["slope_error_pct"] == pytest.approx(3.0, rel=0.01)
    assert other["slope_error_pct"] == pytest.approx(100 * (1 / 0.97 - 1), rel=0.01)


def test_a_missing_record_fails(tmp_path):
    slow = channel_record(tmp_path, "s.dat", 1e-6 / 0.6e-12)
    with pytest.raises(MeasureError, match="no such file"):
        model.compare(slow, tmp_path / "absent.dat", slow, slow, 1e-6, 0.6e-12)


def test_parameters_are_written_as_the_model_reads_them(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, {"c0": 3e-13, "offset": 1e-3}, [(0.5, 2e-4, 3000.0), (1.0, 2.1e-4, 3100.0)])
    assert path.read_text().splitlines() == ["c0 3e-13", "offset 0.001", "ota 0.5 0.0002 3000", "ota 1 0.00021 3100"]
