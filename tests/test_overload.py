import numpy as np
import pytest

from measure import overload
from measure.waveform import MeasureError
from records import reset_pin, write

RATE = 1e-6 / 2.4e-12
FIRST, SECOND = 1.0e-6, 11.2e-6


def record(folder, error=0.0, decay=0.3e-6, floor=0.3, releases=(FIRST, SECOND)):
    time = np.linspace(0, 15.6e-6, 15601)
    col = np.full_like(time, 0.8)
    for release in releases:
        since = np.clip(time - release, 0, None)
        # a slope error that decays after release, zero for the first cycle
        extra = error * decay * (1 - np.exp(-since / decay)) if release == releases[-1] else 0.0
        cycle = 0.8 + RATE * (since + extra)
        col = np.where(time >= release, np.clip(cycle, None, 2.9), col)
    vin = np.where((time > 5.2e-6) & (time < 10.2e-6), floor, 0.8)
    write(folder / "overload.dat", {"time": time, "v(col)": col, "v(in)": vin, "v(vref)": np.full_like(time, 0.8),
                                    "v(rst)": reset_pin(time, list(releases), rises=[10.2e-6]),
                                    "v(vdd)": np.full_like(time, 3.0)})


def test_equal_cycles_recover_with_no_error(tmp_path):
    record(tmp_path)
    figures = overload.measure(tmp_path, [])
    assert figures["recovery_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["node_excursion_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["switch_vgs_max_v"] == pytest.approx(2.7, abs=1e-6)


def test_an_error_still_present_at_one_microsecond_is_caught(tmp_path):
    # 4% at release + 1 us, fading with 0.3 us, which a fit over the whole swing would average to about 0.3%
    record(tmp_path, error=0.04 / np.exp(-1.0e-6 / 0.3e-6))
    error = overload.measure(tmp_path, [])["recovery_error_pct"]
    assert 2.5 < error < 4.0


def test_a_deeper_excursion_is_reported(tmp_path):
    record(tmp_path, floor=-0.1)
    assert overload.measure(tmp_path, [])["node_excursion_v"] == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("order", [(0.5, 1.5), (1.5, 0.5)])
def test_the_worst_window_wins_in_either_order(order):
    reference = [1.0, 1.0, 1.0]
    recovered = [1.0 + order[0] / 100, 1.0, 1.0 - order[1] / 100]
    assert overload.recovery_error_pct(reference, recovered) == pytest.approx(max(order))


def test_one_release_alone_fails(tmp_path):
    record(tmp_path, releases=(FIRST,))
    with pytest.raises(MeasureError, match="two reset releases"):
        overload.measure(tmp_path, [])


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        overload.measure(tmp_path, [])


def pair_record(path, floor_s, floor_r, releases=(FIRST, SECOND)):
    time = np.linspace(0, 15.6e-6, 15601)
    col = np.full_like(time, 0.8)
    for release in releases:
        col = np.where(time >= release, np.clip(0.8 + RATE * (time - release), None, 2.9), col)
    overload_on = (time > 5.2e-6) & (time < 10.2e-6)
    write(path, {"time": time, "pair": col, "v(ins)": np.where(overload_on, floor_s, 0.8),
                 "v(inr)": np.where(overload_on, floor_r, 0.8), "v(vref)": np.full_like(time, 0.8),
                 "v(rst)": reset_pin(time, list(releases), rises=[10.2e-6]), "v(vdd)": np.full_like(time, 3.0)})


@pytest.mark.parametrize("floors", [(0.1, 0.5), (0.5, 0.1)])
def test_the_worse_input_of_a_pair_is_judged_in_either_order(tmp_path, floors):
    pair_record(tmp_path / "a.dat", *floors)
    figures = overload.measure(tmp_path, ["--records", "a.dat", "--column", "pair", "--inputs", "v(ins)", "v(inr)",
                                          "--extremes", "v(inr)"])
    assert figures["node_excursion_v"] == pytest.approx(0.7, abs=1e-6)
    assert figures["a_v_inr_min_v"] == pytest.approx(floors[1], abs=1e-6)


def test_an_excursion_record_needs_no_recovery_cycle(tmp_path):
    pair_record(tmp_path / "a.dat", 0.6, 0.6)
    pair_record(tmp_path / "b.dat", 0.6, -0.05, releases=(FIRST,))
    figures = overload.measure(tmp_path, ["--records", "a.dat", "--excursion-records", "b.dat", "--column", "pair",
                                          "--inputs", "v(ins)", "v(inr)"])
    assert figures["node_excursion_v"] == pytest.approx(0.85, abs=1e-6)
    assert figures["recovery_error_pct"] == pytest.approx(0, abs=1e-3)


def test_excursion_records_alone_fail(tmp_path):
    pair_record(tmp_path / "b.dat", 0.6, 0.6)
    with pytest.raises(MeasureError, match="no record with a recovery cycle"):
        overload.measure(tmp_path, ["--records", "--excursion-records", "b.dat", "--column", "pair",
                                    "--inputs", "v(ins)", "v(inr)"])
