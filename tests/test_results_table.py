import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

LIMITS = '''
[[spec]]
name = "gain"
figure = "channel.gain_error_pct"
max = 15.0
unit = "%"
about = "column slope"

[[spec]]
name = "model"
figure = "model.slope_error_pct"
max = 2.0
unit = "%"
about = "model against transistors"
'''


def project(tmp_path, rows=LIMITS):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.limits.toml").write_text(rows)
    config = tmp_path / "signoff" / "x.toml"
    config.write_text('include = "signoff/x.limits.toml"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,1.97,%,schematic\ngain,ss_cold,10.7,%,schematic\n"
                      "model,tt,0.13,%,schematic\n")
    return config, values


def test_rows_carry_their_worst_range_and_source(tmp_path):
    config, values = project(tmp_path)
    items = {"gain": {"status": "pass", "text": "10.7 % (at most 15) at ss_cold; 2 values from 1.97 to 10.7"},
             "model": {"status": "fail", "text": "2.5 % (at most 2) at tt"}}
    lines = results_table.table(config, values, items).splitlines()
    assert lines[2] == "| column slope | at most 15 | 10.7 | % | ss_cold | 1.97 to 10.7 | met | transistors, blocks extracted |"
    assert lines[3].startswith("| model against transistors | at most 2 | 2.5 | % | tt |  | missed | model against")


def test_a_row_missing_from_the_report_fails(tmp_path):
    config, values = project(tmp_path)
    with pytest.raises(SystemExit, match="model"):
        results_table.table(config, values, {"gain": {"status": "pass", "text": "1 % (at most 15) at tt"}})


def test_transistor_rows_name_what_they_ran_on(tmp_path):
    config, values = project(tmp_path)
    items = {"gain": {"status": "pass", "text": "10.7 % (at most 15) at ss_cold; 2 values from 1.97 to 10.7"},
             "model": {"status": "pass", "text": "0.13 % (at most 2) at tt"}}
    lines = results_table.table(config, values, items, "whole channel extracted").splitlines()
    assert lines[2].endswith("| met | whole channel extracted |")
    assert lines[3].endswith("| model against transistors, blocks extracted |")


def test_a_row_bounded_on_both_sides_gives_its_band_and_corner(tmp_path):
    config, values = project(tmp_path)
    config.write_text('include = "signoff/x.limits.toml"\n[[spec]]\nname = "charge"\nfigure = "charge.ct_ff"\n'
                      'min = 127.5\nmax = 172.5\nunit = "fF"\n')
    items = {"gain": {"status": "pass", "text": "10.7 % (at most 15) at ss_cold"},
             "model": {"status": "pass", "text": "0.13 % (at most 2) at tt"},
             "charge": {"status": "pass", "text": "166.9 fF (at least 127.5, at most 172.5) at ss_cold; 3 values"}}
    line = results_table.table(config, values, items).splitlines()[-1]
    assert line.startswith("| charge | 127.5 to 172.5 | 166.9 | fF | ss_cold |")
