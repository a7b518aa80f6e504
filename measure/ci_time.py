"""Wall time of each bench in a signoff run, from its run folders (for the README's CI table)."""
import argparse
import collections
import json
import os
import sys


def run_seconds(run):
    """Simulator wall time of one run folder: a deck's run from its deck to its post's log; a command's
    from each deck it wrote to that deck's log (side by side runs add up), or else the whole command."""
    start = os.path.join(run, "run.sp")
    if os.path.exists(start):
        ends = [os.path.join(run, f) for f in ("post.log", "run.log") if os.path.exists(os.path.join(run, f))]
        if not ends:
            raise ValueError(f"{run}: no log")
        return max(os.path.getmtime(e) for e in ends) - os.path.getmtime(start)
    if not os.path.exists(os.path.join(run, "command.log")):
        raise ValueError(f"{run}: no deck and no command log")
    decks = [f[:-3] for f in os.listdir(run) if f.endswith(".sp") and os.path.exists(os.path.join(run, f[:-3] + ".log"))]
    if decks:
        return sum(os.path.getmtime(os.path.join(run, d + ".log")) - os.path.getmtime(os.path.join(run, d + ".sp"))
                   for d in decks)
    return os.path.getmtime(os.path.join(run, "command.log")) - os.path.getmtime(os.path.join(run, "command.log.cmd"))


def bench_seconds(spec_dir):
    """{bench: (runs, seconds)} over the run folders of each bench."""
    out = collections.OrderedDict()
    for bench in sorted(os.listdir(spec_dir)):
        if not os.path.isdir(os.path.join(spec_dir, bench)):
            continue
        runs, total = 0, 0.0
        for corner in sorted(os.listdir(os.path.join(spec_dir, bench))):
            total += run_seconds(os.path.join(spec_dir, bench, corner))
            runs += 1
        out[bench] = (runs, total)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("build", help="a signoff run's folder, e.g. build/signoff/sampler")
    a = ap.parse_args(argv)
    report = json.load(open(os.path.join(a.build, "report.json")))
    for name, check in report["checks"].items():
        print(f"check {name}: {check['seconds']:.0f} s")
    benches = bench_seconds(os.path.join(a.build, "spec"))
    total = sum(s for _, s in benches.values())
    for bench, (runs, sec) in benches.items():
        print(f"bench {bench}: {runs} runs, {sec:.0f} s of simulator wall time, {100 * sec / total:.1f}%")
    print(f"benches: {total:.0f} s of simulator wall time in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
