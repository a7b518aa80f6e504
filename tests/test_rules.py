import pytest

import klayout.db as db

from layout import rules


def write(tmp_path, shapes, name="case.gds"):
    """shapes: list of ((layer, datatype), (x1, y1, x2, y2)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def figures(capsys, path):
    assert rules.main([path]) == 0
    out = {}
    for line in capsys.readouterr().out.splitlines():
        if "=" in line and not line.startswith("#"):
            key, value = line.split("=")
            out[key.strip()] = float(value)
    return out


def nplus(x, y):
    return [(rules.ACTIV, (x, y, x + 0.5, y + 0.5))]


def tie(x, y):
    return [(rules.ACTIV, (x, y, x + 1.0, y + 0.5)), (rules.PSD, (x - 0.1, y - 0.1, x + 1.1, y + 0.6))]


@pytest.mark.parametrize("gap", [19.0, 21.0])
def test_tie_distance_known(tmp_path, capsys, gap):
    path = write(tmp_path, nplus(0, 0) + tie(gap, 0))
    assert figures(capsys, path)["lub_max_um"] == pytest.approx(gap, abs=0.02)


def test_tie_distance_worst_in_both_orders(tmp_path, capsys):
    near_first = nplus(0, 0) + tie(19.0, 0) + nplus(0, 100) + tie(21.0, 100)
    far_first = nplus(0, 0) + tie(21.0, 0) + nplus(0, 100) + tie(19.0, 100)
    assert figures(capsys, write(tmp_path, near_first, "a.gds"))["lub_max_um"] == pytest.approx(21.0, abs=0.02)
    assert figures(capsys, write(tmp_path, far_first, "b.gds"))["lub_max_um"] == pytest.approx(21.0, abs=0.02)


def test_tie_distance_ignores_wells_and_pplus(tmp_path, capsys):
    shapes = nplus(0, 0) + tie(5.0, 0)
    shapes += nplus(60, 0) + [(rules.NWELL, (59, -1, 62, 2))]
    shapes += [(rules.ACTIV, (0, 60, 0.5, 60.5)), (rules.PSD, (-0.1, 59.9, 0.6, 60.6))]
    assert figures(capsys, write(tmp_path, shapes))["lub_max_um"] == pytest.approx(5.0, abs=0.02)


def test_nplus_without_tie_fails(tmp_path):
    assert rules.main([write(tmp_path, nplus(0, 0))]) != 0


def metal_pair(layer, width, space, run=5.0, y=0.0):
    return [(layer, (0, y, run, y + width)), (layer, (0, y + width + space, run, y + width + space + 0.2))]


M1, M2 = (8, 0), (10, 0)


@pytest.mark.parametrize("space,short", [(0.21, 0.01), (0.23, 0.0)])
def test_wide_metal1_space(tmp_path, capsys, space, short):
    path = write(tmp_path, metal_pair(M1, 0.5, space))
    assert figures(capsys, path)["wide_space_short_um"] == pytest.approx(short, abs=1e-3)


def test_wide_metal2_needs_more(tmp_path, capsys):
    path = write(tmp_path, metal_pair(M2, 0.5, 0.23))
    assert figures(capsys, path)["wide_space_short_um"] == pytest.approx(0.01, abs=1e-3)


def test_wide_space_worst_in_both_orders(tmp_path, capsys):
    first = metal_pair(M1, 0.5, 0.21) + metal_pair(M1, 0.5, 0.23, y=20)
    second = metal_pair(M1, 0.5, 0.23) + metal_pair(M1, 0.5, 0.21, y=20)
    assert figures(capsys, write(tmp_path, first, "a.gds"))["wide_space_short_um"] == pytest.approx(0.01, abs=1e-3)
    assert figures(capsys, write(tmp_path, second, "b.gds"))["wide_space_short_um"] == pytest.approx(0.01, abs=1e-3)


def test_narrow_or_short_lines_are_not_wide(tmp_path, capsys):
    narrow = metal_pair(M1, 0.28, 0.19)
    short_run = metal_pair(M1, 0.5, 0.19, run=0.8, y=20)
    assert figures(capsys, write(tmp_path, narrow + short_run))["wide_space_short_um"] == 0.0


def test_ten_micron_class_on_metal2(tmp_path, capsys):
    path = write(tmp_path, metal_pair(M2, 12.0, 0.5, run=15.0))
    assert figures(capsys, path)["wide_space_short_um"] == pytest.approx(0.1, abs=1e-3)


def test_missing_gds_fails(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) != 0


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 20)
    assert rules.main([str(path)]) != 0


def test_netlist_must_hold_the_top_cell(tmp_path, capsys):
    path = write(tmp_path, nplus(0, 0) + tie(5.0, 0))
    good = tmp_path / "good.spice"
    good.write_text(".subckt top a b\n.ends\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt sh_core a b\n.ends\n")
    assert rules.main([path, "--netlist", str(good)]) == 0
    assert rules.main([path, "--netlist", str(other)]) != 0
    assert rules.main([path, "--netlist", str(tmp_path / "absent.spice")]) != 0
