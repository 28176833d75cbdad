import numpy as np
import pytest

from measure.waveform import MeasureError, crossing, cumulative, falling_edges, read, slope
from records import write


def test_read_gives_columns_by_name(tmp_path):
    path = write(tmp_path / "a.dat", {"time": np.array([0.0, 1.0, 2.0]), "v(col)": np.array([1.0, 2.0, 3.0])})
    data = read(path)
    assert list(data) == ["time", "v(col)"]
    assert data["v(col)"][2] == 3.0


def test_read_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read(tmp_path / "absent.dat")


def test_read_fails_on_garbled_numbers(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(col)\n0 1\n1 nonsense\n2 3\n")
    with pytest.raises(MeasureError):
        read(path)


def test_read_fails_on_a_short_row(tmp_path):
    path = tmp_path / "ragged.dat"
    path.write_text("time v(col)\n0 1\n1\n2 3\n")
    with pytest.raises(MeasureError):
        read(path)


def test_read_fails_on_a_header_alone(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("time v(col)\n")
    with pytest.raises(MeasureError, match="fewer than two rows"):
        read(path)


def test_crossing_interpolates_and_tells_the_edges_apart():
    time = np.linspace(0, 4, 401)
    triangle = np.interp(time, [0, 2, 4], [0, 2, 0])
    assert crossing(time, triangle, 1.5) == pytest.approx(1.5)
    assert crossing(time, triangle, 1.5, after=2.0, rising=False) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        crossing(time, triangle, 2.5)


def test_falling_edges_are_found_in_order():
    time = np.linspace(0, 10, 1001)
    pin = np.where((time < 2) | ((time > 5) & (time < 7)), 3.0, 0.0)
    edges = falling_edges(time, pin)
    assert edges == pytest.approx([2.0, 7.0], abs=0.011)


def test_slope_is_exact_on_a_line_with_uneven_steps():
    time = np.sort(np.random.default_rng(1).uniform(0, 1, 200))
    assert slope(time, 0.5 + 2.0 * time, 0.1, 0.9) == pytest.approx(2.0, rel=1e-9)
    assert slope(time, 0.5 - 2.0 * time, 0.1, 0.9) == pytest.approx(-2.0, rel=1e-9)


def test_slope_needs_points_in_its_window():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        slope(time, time, 0.51, 0.55)
    with pytest.raises(MeasureError):
        slope(time, time, 0.6, 0.4)


def test_cumulative_integrates_a_constant():
    time = np.linspace(0, 2, 21)
    assert cumulative(time, np.full_like(time, 3.0))[-1] == pytest.approx(6.0)
