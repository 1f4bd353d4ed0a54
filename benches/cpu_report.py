"""Elapsed seconds of every bench run under a signoff output folder.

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
    found = False
    for folder, log, seconds in runs(top):
        found = True
        print(f"{seconds:8.1f} s  {folder.relative_to(top)} ({log})")
    if not found:
        print(f"no bench runs under {top}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
