"""Wall time of each bench in a signoff run, from its run folders (for the README's CI table)."""
import argparse
import collections
import json
import os
import sys


def bench_seconds(spec_dir):
    """{bench: (runs, seconds)}: each run from its deck's write to its post's log."""
    out = collections.OrderedDict()
    for bench in sorted(os.listdir(spec_dir)):
        if not os.path.isdir(os.path.join(spec_dir, bench)):
            continue
        runs, total = 0, 0.0
        for corner in sorted(os.listdir(os.path.join(spec_dir, bench))):
            run = os.path.join(spec_dir, bench, corner)
            start = os.path.join(run, "run.sp")
            ends = [os.path.join(run, f) for f in ("post.log", "run.log") if os.path.exists(os.path.join(run, f))]
            if not os.path.exists(start) or not ends:
                raise ValueError(f"{run}: no deck or no log")
            total += max(os.path.getmtime(e) for e in ends) - os.path.getmtime(start)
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
        print(f"bench {bench}: {runs} runs, {sec:.0f} s of ngspice wall time, {100 * sec / total:.1f}%")
    print(f"benches: {total:.0f} s of ngspice wall time in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
