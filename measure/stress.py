"""Device stress for the datasheet (design review DR6): the largest |VGS| and |VGD| of every hv MOS
over a transient, and its excess over the vdda rail (review R1: no hv gate may see more than vdda).

Reads the run's netlist (run.sp and cells.spice in SIGNOFF_DIR), flattens its X instances down to the
kit's sg13_hv_nmos and sg13_hv_pmos, and takes the node voltages from the binary raw file that the deck
wrote. Node voltages are as ngspice names them: a net n inside instance path x1.x2 is x1.x2.n.
"""
import argparse
import os
import sys

import numpy as np

from measure import wrdata

HV = ("sg13_hv_nmos", "sg13_hv_pmos")


def read_lines(path, seen=None):
    """Logical lines of a SPICE file: continuations joined, comments and control blocks dropped, and
    .include files followed (relative to the project's root, where signoff runs the post)."""
    seen = set() if seen is None else seen
    out = []
    control = False
    with open(path) as f:
        for raw in f:
            line = raw.strip()
            low = line.lower()
            if low.startswith(".include"):
                inc = os.path.expandvars(line.split(None, 1)[1].strip().strip("'\""))
                beside = os.path.join(os.path.dirname(path), inc)
                inc = beside if os.path.exists(beside) else inc
                if inc not in seen:
                    seen.add(inc)
                    out += read_lines(inc, seen)
                continue
            if low.startswith(".control"):
                control = True
                continue
            if low.startswith(".endc"):
                control = False
                continue
            if control or not line or line.startswith("*"):
                continue
            line = line.split(";")[0].strip()
            if line.startswith("+") and out:
                out[-1] += " " + line[1:].strip()
            else:
                out.append(line)
    return out


def parse(lines):
    """Return (subckts {name: (ports, [instance lines])}, top [instance lines]); names lower-cased."""
    subs, top, cur = {}, [], None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            cur = (words[1], ports, [])
            continue
        if words[0] == ".ends":
            if cur is None:
                raise ValueError(".ends without .subckt")
            subs.setdefault(cur[0], (cur[1], cur[2]))  # ngspice keeps a subcircuit's first definition
            cur = None
            continue
        if words[0].startswith("x"):
            (cur[2] if cur else top).append(words)
    if cur is not None:
        raise ValueError(f"subckt {cur[0]} has no .ends")
    return subs, top


def flatten(subs, instances, prefix="", netmap=None):
    """Yield (path, d, g, s) of every hv MOS, with flat node names."""
    netmap = netmap or {}

    def net(n):
        if n in ("0", "gnd"):
            return "0"
        return netmap.get(n, prefix + n)

    for words in instances:
        args = [w for w in words[1:] if "=" not in w]
        name, nodes = args[-1], args[:-1]
        path = prefix + words[0]
        if name in HV:
            if len(nodes) != 4:
                raise ValueError(f"{path}: a MOS needs four nodes")
            d, g, s, _ = (net(n) for n in nodes)
            yield path, d, g, s
        elif name in subs:
            ports, body = subs[name]
            if len(ports) != len(nodes):
                raise ValueError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {name}")
            inner = {p: net(n) for p, n in zip(ports, nodes)}
            yield from flatten(subs, body, path + ".", inner)


def read_raw(path):
    """Binary ngspice raw file (one real plot): {vector name: array}."""
    with open(path, "rb") as f:
        blob = f.read()
    head, sep, data = blob.partition(b"Binary:\n")
    if not sep:
        raise ValueError(f"{path}: not a binary raw file")
    text = head.decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    for i, line in enumerate(text):
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [text[i + 1 + k].split()[1].lower() for k in range(nvar)]
    if not nvar or not npts or len(names) != nvar:
        raise ValueError(f"{path}: header unreadable")
    arr = np.frombuffer(data[: 8 * nvar * npts], dtype="<f8")
    if arr.size != nvar * npts:
        raise ValueError(f"{path}: truncated data")
    arr = arr.reshape(npts, nvar)
    if not np.all(np.isfinite(arr)):
        raise ValueError(f"{path}: nan or inf in data")
    return {n: arr[:, k] for k, n in enumerate(names)}


def voltage(raw, node):
    if node == "0":
        return 0.0
    for key in (node, f"v({node})"):
        if key in raw:
            return raw[key]
    raise ValueError(f"node {node} is not in the raw file")


def vgs_max(raw, devices):
    """Largest |VGS| or |VGD| over all devices and time, with the device that reaches it."""
    best, where = -1.0, None
    for path, d, g, s in devices:
        vg = voltage(raw, g)
        m = max(np.max(np.abs(vg - voltage(raw, s))), np.max(np.abs(vg - voltage(raw, d))))
        if m > best:
            best, where = float(m), path
    if where is None:
        raise ValueError("no hv MOS found in the netlist")
    return best, where


def over_rail(raw, devices, rail="vdda"):
    """(excess, device): the largest |VGS| or |VGD| of any device over the run, minus the rail.

    The rail is vdda's own maximum over the run, not its value at the same instant: the transient benches
    ramp vdda up from 0 in their first 20 ns while the inputs already sit near 1 V, and a gate at 1 V
    with vdda still at 0.5 V is no overstress. With vdda steady after the ramp the two agree. The excess
    is negative when every device stays within the rail; main() prints it clipped at zero.
    """
    v, where = vgs_max(raw, devices)
    return v - float(np.max(voltage(raw, rail))), where


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--raw", default=wrdata.run_file("stress.raw"))
    ap.add_argument("--netlist", default=wrdata.run_file("run.sp"))
    ap.add_argument("--rail", default="vdda", help="the supply node the excess is taken against")
    a = ap.parse_args(argv)
    subs, top = parse(read_lines(a.netlist))
    devices = list(flatten(subs, top))
    raw = read_raw(a.raw)
    v, where = vgs_max(raw, devices)
    excess, _ = over_rail(raw, devices, a.rail)
    print(f"vgs_max_v = {v:.3f}")
    # Clipped at zero from below: an excess of -0.2 V and one of 0 V both mean "within the rail", and
    # signoff fails a figure that meets its lone max only by being negative. The signed value is in the note.
    print(f"vgs_over_rail_v = {max(0.0, excess):.3f}")
    print(f"note: largest at {where}, over {len(devices)} hv MOS; {excess:+.3f} V against {a.rail}'s maximum")
    return 0


if __name__ == "__main__":
    sys.exit(main())
