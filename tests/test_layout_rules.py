import klayout.db as db
import pytest

from measure import layout_rules
from measure.layout_rules import RuleError, check

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes):
    """A one-cell GDS from (layer, (x0, y0, x1, y1) in um) pairs."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x0, y0, x1, y1) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)), (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(x0, x1, y0=0, y1=1):
    return [(ACTIV, (x0, y0, x1, y1))]


# a device far from every tie, so that the metal cases are judged on metal alone
def quiet():
    return tie(-100, -100) + nplus(-98, -97, -100, -99)


def figures(tmp_path, shapes):
    return check(write(tmp_path / "case.gds", shapes))


def test_tie_distance_just_inside(tmp_path):
    values, violations = figures(tmp_path, tie(0, 0) + nplus(10, 20.8))
    assert values["lu_b_worst_um"] == pytest.approx(19.8, abs=0.02)
    assert not violations


def test_tie_distance_just_outside(tmp_path):
    values, violations = figures(tmp_path, tie(0, 0) + nplus(10, 21.2))
    assert values["lu_b_worst_um"] == pytest.approx(20.2, abs=0.02)
    assert any(text.startswith("LU.b") for text in violations)


def test_the_far_point_between_two_ties_is_found(tmp_path):
    # a strip whose ends touch both ties but whose middle lies 21.8 um from either, since each tie
    # is the Activ under its pSD and reaches 0.2 um into the strip
    values, violations = figures(tmp_path, tie(0, 0) + tie(45, 0) + nplus(1, 45))
    assert values["lu_b_worst_um"] == pytest.approx(21.8, abs=0.02)
    assert violations


def test_n_plus_inside_a_well_and_an_uncontacted_tie_do_not_count(tmp_path):
    shapes = tie(0, 0) + nplus(10, 12) + nplus(60, 62) + [(NWELL, (59, -1, 63, 2))]
    shapes += [(ACTIV, (30, 0, 31, 1)), (PSD, (29.8, -0.2, 31.2, 1.2))]
    values, violations = figures(tmp_path, shapes)
    assert values["lu_b_worst_um"] == pytest.approx(11.0, abs=0.02)
    assert not violations


def test_no_n_plus_fails(tmp_path):
    with pytest.raises(RuleError, match="N\\+Activ"):
        figures(tmp_path, tie(0, 0))


def wide_pair(layer, width, space, run, narrow=0.2, length=None):
    """A wide line and a narrow neighbour that runs beside it for run um."""
    length = max(length or 0, run + 2)
    return [(layer, (0, 0, length, width)), (layer, (1, width + space, 1 + run, width + space + narrow))]


@pytest.mark.parametrize("space, fails", [(0.20, True), (0.24, False)])
def test_metal1_wide_line_space(tmp_path, space, fails):
    values, violations = figures(tmp_path, quiet() + wide_pair(METAL1, 0.5, space, 5))
    assert values["m1_e_space_um"] == pytest.approx(space, abs=1e-6)
    assert any(text.startswith("M1.e") for text in violations) == fails


def test_metal1_narrow_or_short_neighbours_are_not_judged(tmp_path):
    # exactly 0.3 um wide is not wider, and a 0.9 um run is not above 1 um
    shapes = quiet() + wide_pair(METAL1, 0.3, 0.19, 5)
    shapes += [(METAL1, (0, 10, 6, 10.5)), (METAL1, (1, 10.7, 1.9, 10.9))]
    values, violations = figures(tmp_path, shapes)
    assert values["m1_e_space_um"] is None
    assert not violations


@pytest.mark.parametrize("space, fails", [(0.5, True), (0.65, False)])
def test_metal1_very_wide_line_space(tmp_path, space, fails):
    values, violations = figures(tmp_path, quiet() + wide_pair(METAL1, 11, space, 11, narrow=0.5))
    assert values["m1_f_space_um"] == pytest.approx(space, abs=1e-6)
    assert any(text.startswith("M1.f") for text in violations) == fails


@pytest.mark.parametrize("space, fails", [(0.23, True), (0.25, False)])
def test_metal3_wide_line_space(tmp_path, space, fails):
    values, violations = figures(tmp_path, quiet() + wide_pair(METAL3, 0.4, space, 3, narrow=0.21))
    assert values["mn_e_metal3_space_um"] == pytest.approx(space, abs=1e-6)
    assert any(text.startswith("Mn.e Metal3") for text in violations) == fails


@pytest.mark.parametrize("space, fails", [(4.5, True), (5.5, False)])
def test_topmetal2_wide_line_space(tmp_path, space, fails):
    values, violations = figures(tmp_path, quiet() + wide_pair(TOPMETAL2, 6, space, 60, narrow=2))
    assert values["tm2_br_space_um"] == pytest.approx(space, abs=1e-6)
    assert any(text.startswith("TM2.bR") for text in violations) == fails


@pytest.mark.parametrize("below, above", [(0.22, 0.235), (0.235, 0.22)])
def test_the_closest_neighbour_wins_on_either_side(tmp_path, below, above):
    shapes = quiet() + [(METAL2, (0, 0, 6, 0.5)), (METAL2, (1, 0.5 + above, 4, 0.71 + above)),
                        (METAL2, (1, -below - 0.21, 4, -below))]
    values, violations = figures(tmp_path, shapes)
    assert values["mn_e_metal2_space_um"] == pytest.approx(0.22, abs=1e-6)
    assert len([text for text in violations if text.startswith("Mn.e Metal2")]) == 1


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(RuleError, match="no such file"):
        check(tmp_path / "absent.gds")
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 2


def test_an_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    with pytest.raises(RuleError):
        check(path)


def test_a_clean_layout_exits_zero_and_a_violation_one(tmp_path):
    clean = write(tmp_path / "clean.gds", tie(0, 0) + nplus(3, 4))
    assert layout_rules.main([str(clean)]) == 0
    dirty = write(tmp_path / "dirty.gds", tie(0, 0) + nplus(3, 30))
    assert layout_rules.main([str(dirty)]) == 1
