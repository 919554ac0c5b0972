#!/usr/bin/env python3
"""Time of each bench in a sign-off run, summed from the analysis times its ngspice logs report."""
import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
# Every log under a bench folder is an ngspice log, but for what a command printed and what a
# post script printed.
NOT_NGSPICE = ("command.log", "post.log")


class CpuTimeError(Exception):
    pass


def log_seconds(path):
    """Seconds of analysis that one ngspice log reports, from its last rusage line."""
    try:
        text = path.read_text(errors="replace")
    except OSError as err:
        raise CpuTimeError(f"{path}: {err.strerror}")
    found = LINE.findall(text)
    if not found:
        raise CpuTimeError(f"{path}: no 'Total analysis time' line")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise CpuTimeError(f"{path}: unreadable time '{found[-1]}'")
    if not seconds >= 0:
        raise CpuTimeError(f"{path}: negative or undefined time '{found[-1]}'")
    return seconds


def bench_seconds(spec_dir):
    """Total seconds and run count of each bench folder under a sign-off spec folder."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise CpuTimeError(f"{spec_dir}: no such folder")
    totals = {}
    for bench in sorted(p for p in spec_dir.iterdir() if p.is_dir()):
        logs = sorted(log for log in bench.rglob("*.log") if log.name not in NOT_NGSPICE)
        if not logs:
            raise CpuTimeError(f"{bench}: no ngspice log")
        totals[bench.name] = (sum(log_seconds(log) for log in logs), len(logs))
    if not totals:
        raise CpuTimeError(f"{spec_dir}: no bench folders")
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dir", help="spec folder of a sign-off run, e.g. build/signoff/allur/spec")
    args = parser.parse_args()
    try:
        totals = bench_seconds(args.spec_dir)
    except CpuTimeError as err:
        sys.exit(f"cputime: {err}")
    print("| Bench | ngspice runs | analysis time (min) |")
    print("|---|---|---|")
    for bench, (seconds, runs) in totals.items():
        print(f"| {bench} | {runs} | {seconds / 60:.1f} |")
    total = sum(s for s, _ in totals.values())
    print(f"| all | {sum(r for _, r in totals.values())} | {total / 60:.1f} |")


if __name__ == "__main__":
    main()
