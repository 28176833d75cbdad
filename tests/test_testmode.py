import numpy as np
import pytest

from measure import testmode
from measure.waveform import MeasureError
from records import ramp, reset_pin, write

RELEASE = 1e-6
EDGE = 1.6e-6
OHMS = 10e6
SOURCE = -9.2
CHARGE = 150e-15 * 2.0


def step_record(folder, index, farads, sign=1):
    time = np.linspace(0, 2.8e-6, 2801)
    vtest = np.where(time < EDGE, 2.0, 0.0)
    col = 0.8 + sign * CHARGE / farads * (time > EDGE + 20e-9)
    write(folder / f"testmode_step_b{index}.dat", {"time": time, "v(col)": col, "v(rst)": reset_pin(time, [RELEASE]),
                                                   "v(vtest)": vtest})


def ramp_record(folder, index, farads):
    apd = 0.799
    amps = (apd - SOURCE) / OHMS
    time = np.linspace(0, RELEASE + 1.6 * farads / amps, 3001)
    write(folder / f"testmode_ramp_b{index}.dat", {"time": time, "v(col)": ramp(time, RELEASE, amps / farads),
                                                   "v(rst)": reset_pin(time, [RELEASE]), "v(apd)": np.full_like(time, apd)})


NOMINAL = {0: 0.3e-12, 1: 0.6e-12, 2: 1.2e-12, 3: 2.4e-12}
ARGS = ["--ohms", "10meg", "--source", "-9.2"]


def records(folder, steps, ramps):
    for index in NOMINAL:
        step_record(folder, index, steps[index])
        ramp_record(folder, index, ramps[index])


def test_equal_capacitances_give_no_error(tmp_path):
    records(tmp_path, NOMINAL, NOMINAL)
    assert testmode.measure(tmp_path, ARGS)["ratio_error_pct"] == pytest.approx(0, abs=1e-3)


def test_integration_reads_the_capacitance_from_the_source_current(tmp_path):
    ramp_record(tmp_path, 3, 2.4e-12)
    assert testmode.integrated_capacitance(tmp_path / "testmode_ramp_b3.dat", OHMS, SOURCE) == pytest.approx(2.4e-12, rel=1e-4)


def test_a_range_twice_too_large_in_the_step_reads_as_100_percent(tmp_path):
    steps = dict(NOMINAL)
    steps[1] = 1.2e-12
    records(tmp_path, steps, NOMINAL)
    assert testmode.measure(tmp_path, ARGS)["ratio_error_pct"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0, 2), (2, 0)])
def test_the_worst_range_wins_in_either_order(tmp_path, first, second):
    steps = dict(NOMINAL)
    steps[first] *= 1.004
    steps[second] *= 1.009
    records(tmp_path, steps, NOMINAL)
    assert testmode.measure(tmp_path, ARGS)["ratio_error_pct"] == pytest.approx(0.9, rel=1e-3)


def test_a_downward_step_fails(tmp_path):
    records(tmp_path, NOMINAL, NOMINAL)
    step_record(tmp_path, 2, NOMINAL[2], sign=-1)
    with pytest.raises(MeasureError, match="down"):
        testmode.measure(tmp_path, ARGS)


def test_a_missing_range_fails(tmp_path):
    records(tmp_path, NOMINAL, NOMINAL)
    (tmp_path / "testmode_ramp_b0.dat").unlink()
    with pytest.raises(MeasureError):
        testmode.measure(tmp_path, ARGS)
