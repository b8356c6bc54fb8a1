#!/usr/bin/env python3
"""Prints the wall time of each bench run of a signoff run: for every run folder under
build/signoff/NAME/ (one per bench, corner and sample), the time from the command line signoff wrote
at its start to the last write of its log. Usage: wall_times.py build/signoff/NAME"""
import pathlib
import sys


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: wall_times.py build/signoff/NAME")
    top = pathlib.Path(sys.argv[1])
    runs = []
    # signoff's run folders: NAME/spec/BENCH/CORNER (a corner and sample: CORNER_sample_N)
    for d in sorted(p for p in top.glob("spec/*/*") if p.is_dir()):
        logs = [d / n for n in ("run.log", "command.log") if (d / n).is_file()]
        if not logs:
            continue
        log = logs[0]
        starts = [d / n for n in ("run.log.cmd", "command.log.cmd", "run.sp") if (d / n).is_file()]
        if not starts:
            continue
        t0 = min(f.stat().st_mtime for f in starts)
        runs.append((str(d.relative_to(top)), log.stat().st_mtime - t0))
    if not runs:
        sys.exit("wall_times: no bench run under %s" % top)
    total = 0.0
    for name, secs in runs:
        print("wall time %-45s %7.0f s" % (name, secs))
        total += secs
    print("wall time, sum over %d bench runs: %.0f s (runs overlap: the run's own wall time is shorter)"
          % (len(runs), total))


if __name__ == "__main__":
    main()
