import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


@pytest.fixture(scope="module")
def layers():
    return rules.read_layer_map(rules.default_layer_map())


def cell_of(*boxes, name="case"):
    """A cell of rectangles given as (layer, x0, y0, x1, y1)."""
    cell = gdstk.Cell(name)
    for (layer, datatype), x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    return cell


def write(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = Path(folder) / f"{cell.name}.gds"
    library.write_gds(path)
    return path


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, arguments)],
                          capture_output=True, text=True)


# LATCH-UP DISTANCE

def test_latchup_distance_is_euclidean_to_the_far_corner(layers):
    # far corner (5, 9) to the tie's corner (1, 1): sqrt(4^2 + 8^2)
    cell = cell_of(*tie(0, 0, 1, 1), (ACTIV, 4, 5, 5, 9))
    found = rules.latchup(cell, layers)
    assert found["distance"] == pytest.approx(math.sqrt(80), abs=2e-3)
    assert found["margin"] == pytest.approx(20 - math.sqrt(80), abs=2e-3)
    assert found["where"][0] == pytest.approx(5, abs=0.01)
    assert found["where"][1] == pytest.approx(9, abs=0.01)


def test_latchup_takes_the_nearest_tie(layers):
    # with a second tie the worst point is halfway between the two
    alone = cell_of(*tie(0, 0, 1, 1), (ACTIV, 5, 0, 6, 1))
    assert rules.latchup(alone, layers)["distance"] == pytest.approx(5.0, abs=2e-3)
    near = cell_of(*tie(0, 0, 1, 1), *tie(10, 0, 11, 1), (ACTIV, 5, 0, 6, 1))
    assert rules.latchup(near, layers)["distance"] == pytest.approx(4.5, abs=2e-3)
    swapped = cell_of(*tie(10, 0, 11, 1), *tie(0, 0, 1, 1), (ACTIV, 5, 0, 6, 1))
    assert rules.latchup(swapped, layers)["distance"] == pytest.approx(4.5, abs=2e-3)


def test_latchup_ignores_active_in_the_well_and_p_plus(layers):
    base = [*tie(0, 0, 1, 1), (ACTIV, 2, 0, 3, 1)]
    assert rules.latchup(cell_of(*base), layers)["distance"] == pytest.approx(2.0, abs=2e-3)
    in_well = cell_of(*base, (ACTIV, 30, 0, 31, 1), (NWELL, 29, -1, 32, 2))
    assert rules.latchup(in_well, layers)["distance"] == pytest.approx(2.0, abs=2e-3)
    # P+ outside the well is a tie, so active at 30 um now has one beside it
    p_plus = cell_of(*base, *tie(30, 0, 31, 1))
    assert rules.latchup(p_plus, layers)["distance"] == pytest.approx(2.0, abs=2e-3)
    # a tie inside the n-well is no substrate tie
    well_tie = cell_of(*tie(0, 0, 1, 1), (NWELL, -1, -1, 2, 2), *tie(30, 0, 31, 1), (ACTIV, 2.5, 0, 3, 1))
    assert rules.latchup(well_tie, layers)["distance"] == pytest.approx(27.5, abs=2e-3)


def test_latchup_beyond_the_rule_gives_a_negative_margin(layers):
    found = rules.latchup(cell_of(*tie(0, 0, 1, 1), (ACTIV, 20, 0, 26, 1)), layers)
    assert found["distance"] == pytest.approx(25.0, abs=2e-3)
    assert found["margin"] == pytest.approx(-5.0, abs=2e-3)


def test_latchup_without_a_tie_or_without_n_plus(layers):
    assert "no substrate tie" in rules.latchup(cell_of((ACTIV, 0, 0, 1, 1)), layers)["note"]
    assert "no N+" in rules.latchup(cell_of(*tie(0, 0, 1, 1)), layers)["note"]


# SPACING BESIDE WIDE METAL

def test_space_beside_a_wide_line_in_both_orders(layers):
    rule = next(rule for rule in rules.SPACING_RULES if rule.name == "M2.e")
    cases = [
        cell_of((METAL2, 0, 0, 0.5, 3), (METAL2, 0.8, 0, 1.0, 3)),     # wide left, written first
        cell_of((METAL2, 0.8, 0, 1.0, 3), (METAL2, 0, 0, 0.5, 3)),     # wide left, written second
        cell_of((METAL2, 0, 0, 0.2, 3), (METAL2, 0.5, 0, 1.0, 3)),     # wide right
        cell_of((METAL2, 0, 0, 3, 0.5), (METAL2, 0, 0.8, 3, 1.0)),     # wide below, horizontal lines
        cell_of((METAL2, 0, 0, 3, 0.2), (METAL2, 0, 0.5, 3, 1.0)),     # wide above
    ]
    for cell in cases:
        found = rules.spacing(cell, layers, rule)
        assert found["space"] == pytest.approx(0.3, abs=1e-4)
        assert found["margin"] == pytest.approx(0.06, abs=1e-4)
        assert found["run"] == pytest.approx(3.0, abs=1e-4)


def test_metal1_space_and_location(layers):
    rule = next(rule for rule in rules.SPACING_RULES if rule.name == "M1.e")
    found = rules.spacing(cell_of((METAL1, 0, 0, 4, 0.4), (METAL1, 1, 0.65, 3, 0.81)), layers, rule)
    assert found["space"] == pytest.approx(0.25, abs=1e-4)
    assert found["margin"] == pytest.approx(0.03, abs=1e-4)
    assert found["where"][0] == pytest.approx(2.0, abs=1e-3)
    assert found["where"][1] == pytest.approx(0.525, abs=1e-3)


def test_smallest_space_is_taken_whichever_side_it_is_on(layers):
    rule = next(rule for rule in rules.SPACING_RULES if rule.name == "M2.e")
    left_close = cell_of((METAL2, -0.5, 0, -0.3, 3), (METAL2, 0, 0, 0.5, 3), (METAL2, 1.0, 0, 1.2, 3))
    right_close = cell_of((METAL2, -0.7, 0, -0.5, 3), (METAL2, 0, 0, 0.5, 3), (METAL2, 0.8, 0, 1.0, 3))
    assert rules.spacing(left_close, layers, rule)["space"] == pytest.approx(0.3, abs=1e-4)
    assert rules.spacing(right_close, layers, rule)["space"] == pytest.approx(0.3, abs=1e-4)


def test_a_line_exactly_at_the_width_is_not_wide(layers):
    rule = next(rule for rule in rules.SPACING_RULES if rule.name == "M2.e")
    found = rules.spacing(cell_of((METAL2, 0, 0, 0.39, 3), (METAL2, 0.6, 0, 0.8, 3)), layers, rule)
    assert found["note"] == "no shape wider than 0.39 um on Metal2"
    found = rules.spacing(cell_of((METAL2, 0, 0, 0.4, 3), (METAL2, 0.6, 0, 0.8, 3)), layers, rule)
    assert found["space"] == pytest.approx(0.2, abs=1e-4)


def test_a_short_parallel_run_does_not_count(layers):
    rule = next(rule for rule in rules.SPACING_RULES if rule.name == "M2.e")
    found = rules.spacing(cell_of((METAL2, 0, 0, 0.5, 3), (METAL2, 0.8, 2.1, 1.0, 4)), layers, rule)
    assert "no space with a parallel run above 1 um" in found["note"]
    found = rules.spacing(cell_of((METAL2, 0, 0, 0.5, 3), (METAL2, 0.8, 1.9, 1.0, 4)), layers, rule)
    assert found["run"] == pytest.approx(1.1, abs=1e-4)


def test_metal_in_the_gap_shields_part_of_the_run(layers):
    rule = next(rule for rule in rules.SPACING_RULES if rule.name == "M2.e")
    # a short piece in the gap: its own run is short, the far line is seen over the rest
    short = cell_of((METAL2, 0, 0, 0.5, 3), (METAL2, 0.8, 0, 1.0, 0.5), (METAL2, 1.5, 0, 1.7, 3))
    found = rules.spacing(short, layers, rule)
    assert found["space"] == pytest.approx(1.0, abs=1e-4)
    assert found["run"] == pytest.approx(2.5, abs=1e-4)
    # a long piece in the gap hides the far line and is itself the nearest
    long = cell_of((METAL2, 0, 0, 0.5, 3), (METAL2, 0.8, 0, 1.0, 2.5), (METAL2, 1.5, 0, 1.7, 3))
    found = rules.spacing(long, layers, rule)
    assert found["space"] == pytest.approx(0.3, abs=1e-4)


def test_wide_rule_cases_and_empty_layers(layers):
    cell = cell_of((METAL2, 0, 0, 12, 12), (METAL2, 12.7, 0, 13, 12))
    found = rules.measure_cell(cell, layers)
    assert found["M2.f"]["space"] == pytest.approx(0.7, abs=1e-4)
    assert found["M2.f"]["margin"] == pytest.approx(0.1, abs=1e-4)
    assert found["M3.e"]["note"] == "no shape wider than 0.39 um on Metal3"
    assert found["TM2.bR"]["note"] == "no shape wider than 5 um on TopMetal2"


def test_non_manhattan_metal_is_refused(layers):
    cell = gdstk.Cell("slant")
    cell.add(gdstk.Polygon([(0, 0), (3, 0), (4, 1), (0, 1)], layer=10, datatype=0))
    with pytest.raises(rules.RuleError):
        rules.measure_cell(cell, layers)


# COMMAND

def test_command_prints_margins(tmp_path):
    path = write(cell_of(*tie(0, 0, 1, 1), (ACTIV, 4, 0, 5, 1), (METAL2, 0, 0, 0.5, 3),
                         (METAL2, 0.8, 0, 1.0, 3), name="sample"), tmp_path)
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "sample.lu_b_distance_um = 4.0000" in lines
    assert "sample.lu_b_margin_um = 16.0000" in lines
    assert "sample.m2_e_margin_um = 0.0600" in lines
    # the bounding box takes in the tie's implant, 0.03 um beyond its Activ
    assert "sample.area_um2 = 15.24" in lines
    assert "sample.m1_e: no shape wider than 0.3 um on Metal1" in lines


def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = write(cell_of((METAL2, 0, 0, 1, 1), name="good"), tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(path.read_bytes()[:40])
    result = run_script(garbled)
    assert result.returncode != 0
    assert "cannot read the GDS" in result.stderr


def test_unreadable_layer_map_fails(tmp_path):
    path = write(cell_of((METAL2, 0, 0, 1, 1), name="good"), tmp_path)
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><name>Activ")
    assert run_script("--layers", garbled, path).returncode != 0
    assert run_script("--layers", tmp_path / "absent.lyp", path).returncode != 0
    partial = tmp_path / "partial.lyp"
    partial.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0@1</source>"
                       "</properties></layer-properties>")
    result = run_script("--layers", partial, path)
    assert result.returncode != 0
    assert "no layer named pSD.drawing" in result.stderr
