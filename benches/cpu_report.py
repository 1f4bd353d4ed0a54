"""Elapsed seconds of every bench run under a signoff output folder, and their sum.

Each run is one single-threaded ngspice (or a script around one), so its
elapsed time is close to its CPU time while no more runs than cores go at once."""

import sys
from pathlib import Path


def runs(top):
    for start in sorted(Path(top).rglob("*.log.cmd")):
        end = start.with_suffix("")
        if end.is_file():
            yield start.parent, end.name, end.stat().st_mtime - start.stat().st_mtime


def main(top):
    total = 0.0
    count = 0
    for folder, log, seconds in runs(top):
        total += seconds
        count += 1
        print(f"{seconds:8.1f} s  {folder.relative_to(top)} ({log})")
    if count == 0:
        print(f"no bench runs under {top}")
        return 1
    print(f"{total:8.1f} s  total of {count} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
