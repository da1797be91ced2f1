"""Table of each run's wall time from a signoff output folder, for doc/bench-times.md.

    python3 tools/bench_times.py build/signoff/korund

A run's time is from its deck's creation to the last file it wrote. Runs that share the machine slow each other,
so the times are upper bounds of each run's CPU time.
"""

import argparse
import collections
import os
import sys


def runs(folder):
    found = []
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"{spec} is not a signoff output folder")
    for bench in sorted(name for name in os.listdir(spec) if os.path.isdir(os.path.join(spec, name))):
        for point in sorted(os.listdir(os.path.join(spec, bench))):
            where = os.path.join(spec, bench, point)
            if not os.path.isdir(where):
                continue
            names = os.listdir(where)
            start = [os.path.getmtime(os.path.join(where, n)) for n in ("run.sp", "header.spice", "cells.spice") if n in names]
            if not start or not names:
                continue
            end = max(os.path.getmtime(os.path.join(where, n)) for n in names)
            found.append((bench, point, end - min(start)))
    return found


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    table = collections.defaultdict(list)
    for bench, point, seconds in runs(args.folder):
        table[bench].append((point, seconds))
    print("| bench | runs | minutes a run (least .. most) | minutes in all |")
    print("|---|---|---|---|")
    total = 0.0
    for bench, items in table.items():
        times = [seconds / 60 for _, seconds in items]
        total += sum(times)
        print(f"| {bench} | {len(times)} | {min(times):.1f} .. {max(times):.1f} | {sum(times):.1f} |")
    print(f"| all | {sum(len(v) for v in table.values())} | | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
