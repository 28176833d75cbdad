"""Plot of the channel's column ramp, written to doc/ by `make`."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from measure.waveform import MeasureError, column, read  # noqa: E402


def main(record, picture):
    try:
        data = read(record)
        time, col, vin = (column(data, name, record) for name in ("time", "v(col)", "v(in)"))
    except MeasureError as error:
        sys.exit(f"plot failed: {error}")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    top.plot(time * 1e6, col, color="tab:blue")
    top.set_ylabel("COL (V)")
    top.set_title("1 uA on 0.6 pF at tt, blocks extracted")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e6, (vin - 0.8) * 1e3, color="tab:red")
    bottom.set_ylabel("IN - 0.8 V (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    main(*sys.argv[1:3])
