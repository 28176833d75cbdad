"""Model parameters from the block runs, and the model set against the transistors."""

import re

import numpy as np

from .channel import gain_error_pct
from .linearity import input_change_mv, ramp, window_slopes
from .waveform import MeasureError, column, crossing, read

OTA_LEVELS = 8
RANGES = 4
VREF = 0.8
TOP_WINDOW = (2.15, 2.30)
LAG_WINDOW = (1.6, 2.25)
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_BANK = re.compile(rf"^bank ([0-3]) ({_NUMBER}) ({_NUMBER}) ({_NUMBER})\s*$")


def ota_rows(levels, base, raised, step=1e-3):
    """(output level, gm, output conductance, output current) from the ota's output current against its
    held output level, at the reference input (base) and `step` above it (raised)."""
    if len(levels) < OTA_LEVELS or len(base) != len(levels) or len(raised) != len(levels):
        raise MeasureError("the two ota sweeps do not cover the same levels")
    gm = (base - raised) / step
    go = -np.gradient(base, levels)
    return [tuple(float(each) for each in row) for row in zip(levels, gm, go, base)]


def bank_lines(text):
    """The bank lines that the block deck echoes, one for every range and every one readable."""
    bank = {}
    for line in text.splitlines():
        if line.startswith("bank "):
            match = _BANK.match(line)
            if not match:
                raise MeasureError(f"unreadable bank line: {line}")
            bank[int(match[1])] = tuple(float(each) for each in match.groups()[1:])
    if sorted(bank) != list(range(RANGES)):
        raise MeasureError(f"bank ranges {sorted(bank)} instead of 0 to {RANGES - 1}")
    return bank


def ota_table(rows, vref=VREF):
    """Levels at which the ota still has gain, with gm, gain and the input offset at the reference level.

    Each row is (output level, gm, output conductance, output current with the input at vref). The offset
    is the input step that brings the current at vref to zero."""
    table = [(level, gm, gm / go) for level, gm, go, _ in rows if gm > 0 and go > 0 and gm / go >= 1]
    if len(table) < OTA_LEVELS:
        raise MeasureError(f"the ota has gain at {len(table)} levels only")
    levels = [level for level, *_ in table]
    if levels != sorted(levels) or len(set(levels)) != len(levels):
        raise MeasureError("ota levels do not rise")
    at_reference = [row for row in rows if abs(row[0] - vref) < 1e-6]
    if not at_reference:
        raise MeasureError(f"no ota level at the reference {vref} V")
    _, gm, _, current = at_reference[0]
    return table, current / gm


def clamp_line(node, current, low=2e-6, high=20e-6):
    """Onset and slope (A/V) of a straight line through the clamp's current at two levels."""
    order = np.argsort(current)
    if current.max() < high or current.min() > low:
        raise MeasureError(f"the clamp current does not span {low:g} to {high:g} A")
    at_low, at_high = np.interp([low, high], current[order], node[order])
    if at_high >= at_low:
        raise MeasureError("the clamp current does not fall as its node rises")
    slope = (high - low) / (at_low - at_high)
    return at_low + low / slope, slope


def buffer_figures(time, source, column_line, rate):
    """Offset, first-order lag time constant, and falling and rising slew from the buffer record.

    The record holds a hold at 0.95 V to 1 us, a ramp at `rate` to 2.3 V, a hold to 3 us, a step down to
    0.9 V and at 5 us a step back up to 2.3 V."""
    def level(start, stop):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 3:
            raise MeasureError(f"no samples between {start:g} and {stop:g} s")
        return (column_line - source)[inside].mean()

    offset = 0.5 * (level(0.6e-6, 0.95e-6) + level(2.6e-6, 2.95e-6))
    start = crossing(time, source, LAG_WINDOW[0], after=0.9e-6)
    stop = crossing(time, source, LAG_WINDOW[1], after=start)
    inside = (time >= start) & (time <= stop)
    lag = (source + offset - column_line)[inside].mean()
    if lag <= 0:
        raise MeasureError(f"the buffer leads its input by {-lag * 1e3:.3g} mV on the ramp")

    def slew(after, rising):
        high, low = (2.3, 0.9)
        first = low + (0.3 if rising else 0.7) * (high - low)
        second = low + (0.7 if rising else 0.3) * (high - low)
        begin = crossing(time, column_line, first, after=after, rising=rising)
        end = crossing(time, column_line, second, after=begin, rising=rising)
        return 0.4 * (high - low) / (end - begin)

    return {"buffer_offset": offset, "buffer_tau": lag / rate,
            "buffer_slew_fall": slew(3e-6, False), "buffer_slew_rise": slew(5e-6, True)}


def test_charge(time, current, vtest=2.0, start=5.8e-6, stop=6.8e-6):
    """Test capacitance from the charge drawn through the held IN node when the plate is grounded."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError("the record does not reach the test step")
    charge = abs(np.trapezoid(current[inside], time[inside]))
    return charge / vtest


def parameters(folder, blocks_text, rate, apd_farads, wire_in, wire_out):
    """Every model parameter, by the name that the model reads, from the block deck's output in folder."""
    bank = bank_lines(blocks_text)
    base, raised = (read(folder / f"model_ota_{name}.dat") for name in ("base", "raised"))
    levels = column(base, "v-sweep", "model_ota_base.dat")
    if not np.allclose(levels, column(raised, "v-sweep", "model_ota_raised.dat")):
        raise MeasureError("the two ota sweeps do not cover the same levels")
    table, offset = ota_table(ota_rows(levels, column(base, "i(vout)"), column(raised, "i(vout)")))

    clamp_record = folder / "model_clamp.dat"
    buffer_record = folder / "model_buffer.dat"

    clamp = read(clamp_record)
    onset, slope = clamp_line(column(clamp, "v-sweep", clamp_record), column(clamp, "i(vin)", clamp_record))

    buffer = read(buffer_record)
    time = column(buffer, "time", buffer_record)
    figures = buffer_figures(time, column(buffer, "v(out)", buffer_record),
                             column(buffer, "v(col)", buffer_record), rate)
    ct = test_charge(time, column(buffer, "i(vin)", buffer_record))

    # the ranges agree on the node capacitances to within their own plates, so their mean is taken
    inputs = [bank[k][1] for k in range(RANGES)]
    outputs = [bank[k][2] for k in range(RANGES)]
    values = {f"c{k}": bank[k][0] for k in range(RANGES)}
    values.update(ct=ct, cin=np.mean(inputs) - ct + apd_farads + wire_in, cout=np.mean(outputs) + wire_out,
                  vref=VREF, offset=offset, out_low=table[0][0], out_high=table[-1][0],
                  clamp_onset=onset, clamp_slope=slope, **figures)
    return values, table


def write_parameters(path, values, table):
    lines = [f"{name} {value:.9g}" for name, value in values.items()]
    lines += [f"ota {level:.6g} {gm:.9g} {gain:.9g}" for level, gm, gain in table]
    path.write_text("\n".join(lines) + "\n")


def compare(transistor_slow, model_slow, transistor_fast, model_fast, amps, farads):
    """Figures of the model against the transistors, from the 1 uA on 0.6 pF and 10 uA on 2.4 pF records."""
    slopes = {}
    for name, record in (("transistor", transistor_slow), ("model", model_slow)):
        time, col, _, release = ramp(record)
        slopes[name] = window_slopes(time, col, release, windows=((0.95, 2.15),))[0]
    changes, tops = {}, {}
    for name, record in (("transistor", transistor_fast), ("model", model_fast)):
        time, col, vin, release = ramp(record)
        changes[name] = input_change_mv(time, col, vin, release)
        tops[name] = window_slopes(time, col, release, windows=(TOP_WINDOW,))[0]
    print(f"1 uA slopes: transistors {slopes['transistor']:.6g}, model {slopes['model']:.6g} V/s")
    print(f"10 uA input change: transistors {changes['transistor']:.4g}, model {changes['model']:.4g} mV")
    print(f"10 uA top-window slopes: transistors {tops['transistor']:.6g}, model {tops['model']:.6g} V/s")
    return {
        "slope_error_pct": abs(slopes["model"] / slopes["transistor"] - 1) * 100,
        "gain_error_pct": gain_error_pct(slopes["model"], amps, farads),
        "input_change_difference_mv": abs(changes["model"] - changes["transistor"]),
        "top_slope_difference_pct": abs(tops["model"] / tops["transistor"] - 1) * 100,
    }
