"""Device stress: flattening a small two-level netlist and finding the worst |VGS| / |VGD|."""
import pathlib

import numpy as np
import pytest

from measure import stress

CASES = pathlib.Path(__file__).parent / "cases"


def devices():
    subs, top = stress.parse(stress.read_lines(str(CASES / "stress_top.sp")))
    return list(stress.flatten(subs, top))


def test_flatten_names_nodes_as_ngspice():
    devs = devices()
    assert ("xa.xi.xmn", "xa.y", "a", "0") in devs
    assert ("xb.xi.xmp", "xb.y", "b", "vdd") in devs
    assert len(devs) == 4  # two inverters of two hv devices; the lv device is not counted


def test_worst_device_either_order():
    raw = {"a": np.array([0.0, 3.3]), "b": np.array([0.0, 0.0]), "vdd": np.array([3.3, 3.3]),
           "xa.y": np.array([3.3, 0.0]), "xb.y": np.array([3.3, 3.6])}
    v, where = stress.vgs_max(raw, devices())
    assert v == pytest.approx(3.6)  # |VGD| of xb's devices: gate b = 0, drain xb.y = 3.6
    assert where.startswith("xb")
    raw["a"], raw["b"] = raw["b"], np.array([0.0, 3.3])
    raw["xb.y"], raw["xa.y"] = np.array([3.3, 0.0]), np.array([3.3, 3.6])
    v, where = stress.vgs_max(raw, devices())
    assert v == pytest.approx(3.6) and where.startswith("xa")


def test_missing_node_fails():
    with pytest.raises(ValueError):
        stress.vgs_max({"a": np.zeros(2)}, devices())


def test_wrong_port_count_fails():
    subs, top = stress.parse([".subckt inv a y vdd", "xm y a 0 0 sg13_hv_nmos w=1u l=1u", ".ends", "x1 a inv"])
    with pytest.raises(ValueError):
        list(stress.flatten(subs, top))


def test_garbled_raw_fails(tmp_path):
    p = tmp_path / "r.raw"
    p.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        stress.read_raw(str(p))


def raw_with(over):
    """A raw dict for the two buffers of stress_top.sp with vdd at 3.3 V, nodes overridden by over."""
    raw = {"a": np.array([0.0, 3.3]), "b": np.array([0.0, 3.3]), "vdd": np.array([3.3, 3.3]),
           "xa.y": np.array([3.3, 0.0]), "xb.y": np.array([3.3, 0.0])}
    raw.update(over)
    return raw


def test_excess_over_rail_known_case():
    # xb's output swings 0.4 V above vdd while its gate is low: |VGD| = 3.7 V, 0.4 V over the rail.
    # A factor of 2 (0.8) or a swapped sign (-0.4) would not pass.
    raw = raw_with({"b": np.array([0.0, 0.0]), "xb.y": np.array([3.3, 3.7])})
    excess, where = stress.over_rail(raw, devices(), rail="vdd")
    assert excess == pytest.approx(0.4)
    assert where.startswith("xb")


def test_node_below_ground_counts_too():
    # a gate at vdd over a drain kicked 0.3 V below ground: |VGD| = 3.6 V
    raw = raw_with({"a": np.array([3.3, 3.3]), "xa.y": np.array([0.0, -0.3])})
    excess, where = stress.over_rail(raw, devices(), rail="vdd")
    assert excess == pytest.approx(0.3) and where.startswith("xa")


def test_unequal_devices_either_order():
    first = raw_with({"b": np.array([0.0, 0.0]), "xb.y": np.array([3.3, 3.5]),
                      "xa.y": np.array([3.3, -0.05])})
    second = raw_with({"a": np.array([0.0, 0.0]), "xa.y": np.array([3.3, 3.5]),
                       "xb.y": np.array([3.3, -0.05])})
    e1, w1 = stress.over_rail(first, devices(), rail="vdd")
    e2, w2 = stress.over_rail(second, devices(), rail="vdd")
    assert e1 == pytest.approx(0.2) and w1.startswith("xb")
    assert e2 == pytest.approx(0.2) and w2.startswith("xa")


def test_rail_is_vdd_maximum_not_its_ramp():
    # at t = 0 vdd is still 0 while the gates already sit at 1 V (1 V over vdd at that instant), later the
    # devices swing rail to rail: no overstress, an excess of exactly 0 against vdd's maximum
    raw = raw_with({"vdd": np.array([0.0, 3.3]), "a": np.array([1.0, 3.3]), "b": np.array([1.0, 0.0]),
                    "xa.y": np.array([0.0, 0.0]), "xb.y": np.array([0.0, 3.3])})
    excess, _ = stress.over_rail(raw, devices(), rail="vdd")
    assert excess == pytest.approx(0.0)


def write_raw(path, names, rows):
    """A binary ngspice raw file (one real plot) with the given vectors, the first being time."""
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}" for k, n in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)


def run_main(tmp_path, rows, capsys):
    names = ["time", "v(a)", "v(b)", "v(vdd)", "v(xa.y)", "v(xb.y)"]
    raw = tmp_path / "stress.raw"
    write_raw(raw, names, rows)
    assert stress.main(["--raw", str(raw), "--netlist", str(CASES / "stress_top.sp"), "--rail", "vdd"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return out


def test_main_prints_excess_over_the_rail(tmp_path, capsys):
    rows = [[0.0, 0.0, 0.0, 3.3, 3.3, 3.3], [1e-9, 0.0, 3.3, 3.3, 3.55, 0.0]]
    out = run_main(tmp_path, rows, capsys)
    assert float(out["vgs_max_v"]) == pytest.approx(3.55)
    assert float(out["vgs_over_rail_v"]) == pytest.approx(0.25)


def test_main_prints_zero_within_rail(tmp_path, capsys):
    # every node swings 0.3 to 3.0 V on a 3.3 V rail: 3.0 V at most across a gate (a PMOS gate at 0.3 V),
    # 0.3 V below the rail, printed as 0 (not -0.3, not 0.3)
    rows = [[0.0, 0.3, 3.0, 3.3, 3.0, 0.3], [1e-9, 3.0, 0.3, 3.3, 0.3, 3.0]]
    out = run_main(tmp_path, rows, capsys)
    assert float(out["vgs_max_v"]) == pytest.approx(3.0)
    assert out["vgs_over_rail_v"] == "0.000"


def test_missing_raw_fails(tmp_path):
    with pytest.raises(OSError):
        stress.read_raw(str(tmp_path / "absent.raw"))


def test_truncated_or_nan_raw_fails(tmp_path):
    names = ["time", "v(a)"]
    p = tmp_path / "t.raw"
    write_raw(p, names, [[0.0, 1.0], [1e-9, 2.0]])
    p.write_bytes(p.read_bytes()[:-8])
    with pytest.raises(ValueError):
        stress.read_raw(str(p))
    write_raw(p, names, [[0.0, 1.0], [1e-9, float("nan")]])
    with pytest.raises(ValueError):
        stress.read_raw(str(p))
