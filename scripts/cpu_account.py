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


def median(values):
    """Middle value, or the mean of the two middle values."""
    if not values:
        raise SystemExit("cpu account: no loaded time20 copy")
    ordered = sorted(values)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return (ordered[middle - 1] + ordered[middle]) / 2


def parse(argv):
    """TIME20_ALONE --loaded FILE ... -- CONFIG_FILE:RUN_FOLDER ..."""
    try:
        loaded_at = argv.index("--loaded")
        runs_at = argv.index("--")
    except ValueError:
        raise SystemExit("usage: cpu_account.py TIME20_ALONE --loaded TIME20_COPY ... -- "
                         "CONFIG_FILE:RUN_FOLDER ...")
    alone = argv[1:loaded_at]
    loaded = argv[loaded_at + 1:runs_at]
    runs = argv[runs_at + 1:]
    if len(alone) != 1 or not loaded or not runs:
        raise SystemExit("usage: cpu_account.py TIME20_ALONE --loaded TIME20_COPY ... -- "
                         "CONFIG_FILE:RUN_FOLDER ...")
    return alone[0], loaded, runs


def main(argv):
    alone_file, loaded_files, runs = parse(argv)
    alone = read_seconds(pathlib.Path(alone_file))
    copies = [read_seconds(pathlib.Path(name)) for name in loaded_files]
    time20 = median(copies)
    if alone <= 0 or time20 <= 0:
        raise SystemExit("cpu account: time20 took no CPU time")

    # The benches run with every core busy, so the unit is time20 under the same load.
    print(f"time20 alone on this machine: {alone:.0f} CPU s")
    print(f"time20 with {len(copies)} copies at once: median {time20:.0f} CPU s "
          f"(lowest {min(copies):.0f}, highest {max(copies):.0f})")
    print(f"{'configuration':<12} {'bench':<10} {'runs':>5} {'CPU s':>9} {'time20 runs':>12}")
    grand = 0.0
    for entry in runs:
        cpu_file, _, folder = entry.partition(":")
        total = read_seconds(pathlib.Path(cpu_file))
        name = pathlib.Path(folder).name
        benches = bench_seconds(pathlib.Path(folder))
        if not benches:
            raise SystemExit(f"cpu account: no ngspice analysis time under {folder}")
        for bench, (count, seconds) in sorted(benches.items()):
            print(f"{name:<12} {bench:<10} {count:>5} {seconds:>9.0f} {seconds / time20:>12.1f}")
        print(f"{name:<12} {'(all)':<10} {'':>5} {total:>9.0f} {total / time20:>12.1f}")
        grand += total
    print(f"total {grand:.0f} CPU s, {grand / time20:.1f} time20 runs under load "
          f"({grand / alone:.1f} against time20 alone)")


if __name__ == "__main__":
    main(sys.argv)
