import pytest

from measure import wiring
from measure.waveform import MeasureError

NETLIST = """* two cells
.subckt other A B
C1 A B 5f
.ends other
.subckt crail_channel IN COL VSS
X0 IN CTIA VSS sg13_hv_nmos w=1u l=1u
Cw0 IN VSS 10f
Cw1 IN CTIA
+ 1.5e-15
Cw2 CTIA VSS 30f
Cw3 COL VSS 2e-14
Cw4 ctia col 0.25f
.ends crail_channel
"""


def run(tmp_path, *argv):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    return wiring.measure(tmp_path, ["--netlist", str(path), "--cell", "crail_channel", *argv])


def test_totals_and_coupling_of_known_nets(tmp_path):
    figures = run(tmp_path, "--net", "IN", "--net", "CTIA", "--net", "COL", "--pair", "IN", "CTIA", "--pair", "COL", "IN")
    assert figures["in_ff"] == pytest.approx(11.5)
    assert figures["ctia_ff"] == pytest.approx(31.75)
    assert figures["col_ff"] == pytest.approx(20.25)
    assert figures["in_ctia_ff"] == pytest.approx(1.5)
    assert figures["col_in_ff"] == 0.0


def test_other_subcircuits_are_left_out(tmp_path):
    with pytest.raises(MeasureError):
        run(tmp_path, "--net", "A")


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace(".ends crail_channel", ""))
    with pytest.raises(MeasureError):
        wiring.measure(tmp_path, ["--netlist", str(path), "--cell", "crail_channel", "--net", "IN"])


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace("30f", "thirty"))
    with pytest.raises(MeasureError):
        wiring.measure(tmp_path, ["--netlist", str(path), "--cell", "crail_channel", "--net", "CTIA"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        wiring.measure(tmp_path, ["--netlist", str(tmp_path / "none.spice"), "--cell", "crail_channel", "--net", "IN"])


def test_pair_with_unknown_net_fails(tmp_path):
    with pytest.raises(MeasureError):
        run(tmp_path, "--pair", "IN", "OUT")
