import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import levelup_doc

GOOD = """delay_rise_ns = 3.3569
delay_fall_ns = 2.79784
duty_distortion_pct = -1.11812
startup_out_v = 1.27153E-06
startup_peak_v = 1.27154E-06
dropout_out_v = 2.85154E-12
static_current_na = 13.2855
"""

STUCK = """Error: measure  rise_delay  trig(TARG) : out of interval
 meas tran rise_delay trig v(in) val=3.750000e-01 rise=3 td=11.5u targ v(pin) val=1.800000e+00 rise=3 td=11.5u failed!
Error: RHS "rise_delay * 1e9" invalid
delay_rise_ns = 
startup_out_v = 1.27153E-06
"""


def run(folder, logs):
    for corner, text in logs.items():
        (folder / "spec" / "levelup" / corner).mkdir(parents=True)
        (folder / "spec" / "levelup" / corner / "run.log").write_text(text)
    output = folder / "record.md"
    status = levelup_doc.main(folder, output, "signoff sim", "ss_cold_hv,tt")
    return status, output.read_text()


def test_good_runs_give_every_figure(tmp_path):
    status, text = run(tmp_path, {"ss_cold_hv": GOOD, "tt": GOOD})
    assert status == 0
    assert "| 3.357 | 3.357 |" in text
    assert "None." in text


def test_a_stuck_corner_is_recorded_as_failed(tmp_path):
    status, text = run(tmp_path, {"ss_cold_hv": STUCK, "tt": GOOD})
    assert status == 1
    assert "| failed | 3.357 |" in text
    assert "- ss_cold_hv: Error: measure  rise_delay" in text


def test_a_missing_log_is_recorded_as_failed(tmp_path):
    status, text = run(tmp_path, {"ss_cold_hv": GOOD})
    assert status == 1
    assert "- tt: no log at" in text


def test_a_missing_figure_fails_the_corner(tmp_path):
    status, text = run(tmp_path, {"ss_cold_hv": GOOD.replace("static_current_na = 13.2855\n", ""), "tt": GOOD})
    assert status == 1
    assert "printed no static_current_na" in text
