import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import rulecheck  # noqa: E402

ACTIV = {"layer": 1, "datatype": 0}
PSD = {"layer": 14, "datatype": 0}
NWELL = {"layer": 31, "datatype": 0}
IND = {"layer": 27, "datatype": 0}
METAL1 = {"layer": 8, "datatype": 0}
METAL2 = {"layer": 10, "datatype": 0}
METAL3 = {"layer": 30, "datatype": 0}
TOPMETAL2 = {"layer": 134, "datatype": 0}


def box(x, y, width, height, layer):
    return gdstk.rectangle((x, y), (x + width, y + height), **layer)


def tie(x, y):
    return [box(x, y, 1, 1, ACTIV), box(x - 0.2, y - 0.2, 1.4, 1.4, PSD)]


def base():
    """An NMOS diffusion beside its substrate tie, and a lone Metal1 strap."""
    return [box(0, 0, 2, 2, ACTIV), *tie(5, 0), box(0, -10, 2, 0.5, METAL1)]


def write(tmp_path, shapes, cell_name="loopcore", name="case.gds"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(cell_name)
    cell.add(*shapes)
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def rules_found(tmp_path, shapes):
    return sorted(violation.rule for violation in rulecheck.check(write(tmp_path, shapes), "loopcore"))


# CLEAN LAYOUT


def test_clean_layout_passes(tmp_path, capsys):
    shapes = base() + [
        # N+ tie inside an NWell, far from any substrate tie
        box(60, 0, 2, 2, ACTIV),
        box(55, -5, 12, 12, NWELL),
        # Metal1: wide at the wide space, and narrow at the minimum space
        box(0, 10, 5, 0.5, METAL1),
        box(0, 10.72, 5, 0.2, METAL1),
        box(0, 12, 5, 0.2, METAL1),
        box(0, 12.38, 5, 0.2, METAL1),
        # Metal1: wide at the minimum space over a run of 1 um only
        box(10, 10, 1, 0.5, METAL1),
        box(10, 10.68, 1, 0.2, METAL1),
        # Metal2 at the wide space, and wider than 10 um at 0.6 um over 12 um
        box(0, 20, 5, 0.5, METAL2),
        box(0, 20.74, 5, 0.2, METAL2),
        box(0, 30, 12, 12, METAL2),
        box(12.6, 30, 0.3, 12, METAL2),
        # Metal2 wider than 10 um at 0.3 um over a run of 8 um only
        box(20, 30, 12, 12, METAL2),
        box(32.3, 30, 0.3, 8, METAL2),
        # TopMetal2 wide and long at 5 um
        box(0, 50, 60, 6, TOPMETAL2),
        box(0, 61, 60, 2, TOPMETAL2),
    ]
    path = write(tmp_path, shapes)
    assert rulecheck.main([str(path)]) == 0
    assert capsys.readouterr().out.strip().endswith(": clean")


# LU.B


def test_far_n_plus_is_found(tmp_path, capsys):
    shapes = base() + [box(40, 0, 2, 2, ACTIV)]
    assert rules_found(tmp_path, shapes) == ["LU.b"]
    assert rulecheck.main([str(write(tmp_path, shapes, name="far.gds"))]) == 1
    out = capsys.readouterr().out
    assert "LU.b" in out and "(40.000, 0.000)" in out
    assert out.strip().endswith("1 violations")


def test_n_plus_reaching_past_the_tie_range_is_found(tmp_path):
    # the strip touches the 20 um range of the tie, so only its far end is in breach
    violations = rulecheck.check(write(tmp_path, base() + [box(0, 5, 40, 1, ACTIV)]), "loopcore")
    assert [violation.rule for violation in violations] == ["LU.b"]
    (x1, _), (x2, _) = violations[0].box
    assert 25 < x1 < 27 and x2 == pytest.approx(40)


def test_n_plus_without_any_tie_is_found(tmp_path):
    shapes = [box(0, 0, 2, 2, ACTIV), box(0, -10, 2, 0.5, METAL1)]
    assert rules_found(tmp_path, shapes) == ["LU.b"]


# WIDE METAL


def test_metal1_wide_too_close_is_found(tmp_path):
    shapes = base() + [box(0, 10, 5, 0.5, METAL1), box(0, 10.7, 5, 0.2, METAL1)]
    assert rules_found(tmp_path, shapes) == ["M1.e"]


def test_metal1_exactly_at_the_width_is_not_wide(tmp_path):
    shapes = base() + [box(0, 10, 5, 0.3, METAL1), box(0, 10.5, 5, 0.2, METAL1)]
    assert rules_found(tmp_path, shapes) == []


def test_metal1_notch_of_one_wide_shape_is_found(tmp_path):
    # two 0.5 um arms of one shape, 0.2 um apart over 4.5 um
    points = [(0, 10), (1.2, 10), (1.2, 15), (0.7, 15), (0.7, 10.5), (0.5, 10.5), (0.5, 15), (0, 15)]
    u_shape = gdstk.Polygon(points, **METAL1)
    assert rules_found(tmp_path, base() + [u_shape]) == ["M1.e"]


def test_metal1_ring_around_a_close_island_is_found(tmp_path):
    ring = gdstk.boolean(box(0, 10, 6, 6, METAL1), box(0.5, 10.5, 5, 5, METAL1), "not", **METAL1)
    island = box(0.7, 10.7, 4.6, 4.6, METAL1)
    assert rules_found(tmp_path, base() + ring + [island]) == ["M1.e"] * 4


def test_metal2_wide_run_too_close_is_found(tmp_path):
    shapes = base() + [box(0, 20, 5, 0.5, METAL2), box(0, 20.72, 5, 0.2, METAL2)]
    assert rules_found(tmp_path, shapes) == ["M2.e"]


def test_metal2_run_of_one_um_passes(tmp_path):
    shapes = base() + [box(0, 20, 1, 0.5, METAL2), box(0, 20.72, 1, 0.2, METAL2)]
    assert rules_found(tmp_path, shapes) == []


def test_ten_um_case_is_found(tmp_path):
    shapes = base() + [box(0, 30, 12, 12, METAL3), box(12.5, 30, 0.3, 12, METAL3)]
    assert rules_found(tmp_path, shapes) == ["M3.f"]


def test_topmetal2_wide_and_long_too_close_is_found(tmp_path):
    shapes = base() + [box(0, 50, 60, 6, TOPMETAL2), box(0, 60, 60, 2, TOPMETAL2)]
    assert rules_found(tmp_path, shapes) == ["TM2.bR"]


def test_topmetal2_inside_an_inductor_passes(tmp_path):
    shapes = base() + [box(0, 50, 60, 6, TOPMETAL2), box(0, 60, 60, 2, TOPMETAL2), box(-5, 45, 70, 20, IND)]
    assert rules_found(tmp_path, shapes) == []


def test_violation_is_found_through_a_reference(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    strap = library.new_cell("strap")
    strap.add(box(0, 0, 5, 0.5, METAL1))
    top = library.new_cell("loopcore")
    top.add(*base(), gdstk.Reference(strap, (0, 10)), box(0, 10.7, 5, 0.2, METAL1))
    path = tmp_path / "hierarchy.gds"
    library.write_gds(str(path))
    assert [violation.rule for violation in rulecheck.check(path, "loopcore")] == ["M1.e"]


# CHECKS THAT CAN'T RUN


def test_missing_file_fails(tmp_path, capsys):
    assert rulecheck.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such GDS file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    assert rulecheck.main([str(path)]) == 2
    assert "not a readable GDS file" in capsys.readouterr().err


def test_missing_cell_fails(tmp_path, capsys):
    path = write(tmp_path, base(), cell_name="other")
    assert rulecheck.main([str(path)]) == 2
    assert "no cell named loopcore" in capsys.readouterr().err


def test_missing_activ_fails(tmp_path, capsys):
    path = write(tmp_path, [box(0, 0, 5, 0.5, METAL1)])
    assert rulecheck.main([str(path)]) == 2
    assert "no Activ" in capsys.readouterr().err


def test_missing_metal1_fails(tmp_path, capsys):
    path = write(tmp_path, [box(0, 0, 2, 2, ACTIV), *tie(5, 0)])
    assert rulecheck.main([str(path)]) == 2
    assert "no Metal1" in capsys.readouterr().err


def test_slanted_metal_fails(tmp_path, capsys):
    path = write(tmp_path, base() + [gdstk.Polygon([(0, 10), (5, 10), (6, 11), (0, 11)], **METAL2)])
    assert rulecheck.main([str(path)]) == 2
    assert "not parallel to an axis" in capsys.readouterr().err
