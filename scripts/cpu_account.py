#!/usr/bin/env python3
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


def analysis_seconds(log):
    """Sum of every 'Total analysis time' line in one ngspice log."""
    total, found = 0.0, 0
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("Total analysis time"):
            match = ANALYSIS.match(line)
            if not match:
                raise SystemExit(f"cpu account: unreadable line in {log}: {line!r}")
            total += float(match.group(1))
            found += 1
    return total, found


def bench_seconds(folder):
    """CPU seconds of ngspice analyses per bench under one configuration's run folder."""
    benches = {}
    for log in sorted(folder.rglob("*.log")):
        if log.name not in ("run.log", "ngspice.log"):
            continue
        seconds, found = analysis_seconds(log)
        if not found:
            continue
        parts = log.relative_to(folder).parts
        bench = parts[parts.index("spec") + 1] if "spec" in parts else parts[0]
        runs, total = benches.get(bench, (0, 0.0))
        benches[bench] = (runs + 1, total + seconds)
    return benches


def read_seconds(path):
    """User plus system seconds from a file of GNU time's '%U %S' output."""
    try:
        fields = path.read_text().split()
        return float(fields[-2]) + float(fields[-1])
    except (OSError, IndexError, ValueError):
        raise SystemExit(f"cpu account: no CPU time in {path}")


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: cpu_account.py TIME20_FILE CONFIG_FILE:RUN_FOLDER ...")
    time20 = read_seconds(pathlib.Path(argv[1]))
    if time20 <= 0:
        raise SystemExit("cpu account: time20 took no CPU time")
    print(f"time20 on this machine: {time20:.0f} CPU s")
    print(f"{'configuration':<12} {'bench':<10} {'runs':>5} {'CPU s':>9} {'time20 runs':>12}")
    grand = 0.0
    for entry in argv[2:]:
        cpu_file, _, folder = entry.partition(":")
        total = read_seconds(pathlib.Path(cpu_file))
        name = pathlib.Path(folder).name
        benches = bench_seconds(pathlib.Path(folder))
        if not benches:
            raise SystemExit(f"cpu account: no ngspice analysis time under {folder}")
        for bench, (runs, seconds) in sorted(benches.items()):
            print(f"{name:<12} {bench:<10} {runs:>5} {seconds:>9.0f} {seconds / time20:>12.1f}")
        print(f"{name:<12} {'(all)':<10} {'':>5} {total:>9.0f} {total / time20:>12.1f}")
        grand += total
    print(f"total {grand:.0f} CPU s, {grand / time20:.1f} time20 runs")


if __name__ == "__main__":
    main(sys.argv)
