#!/usr/bin/env python3
import pathlib
import re
import sys

LEVEL = re.compile(r"note: vin ([+-]\d+\.\d+) V\s+ring A ([\d.]+) MHz\s+ring B ([\d.]+) MHz")


def curve(log):
    """Input level and both rings' frequencies from a tune run's post log."""
    found = [tuple(map(float, match.groups())) for match in LEVEL.finditer(pathlib.Path(log).read_text())]
    if len(found) < 2:
        raise SystemExit(f"plot_tune: no tuning levels in {log}")
    return sorted(found)


def main():
    if len(sys.argv) < 4 or len(sys.argv) % 2:
        raise SystemExit("usage: plot_tune.py OUTPUT.png CORNER POST_LOG [CORNER POST_LOG ...]")
    output, pairs = pathlib.Path(sys.argv[1]), sys.argv[2:]

    # matplotlib is needed only to draw, so the parser runs without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=90)
    for corner, log in zip(pairs[::2], pairs[1::2]):
        levels = curve(log)
        vin = [level[0] for level in levels]
        line, = axis.plot(vin, [level[1] for level in levels], marker="o", ms=3, label=f"{corner} ring A")
        axis.plot(vin, [level[2] for level in levels], marker="s", ms=3, ls="--", color=line.get_color(), label=f"{corner} ring B")
    axis.set_xlabel("INP - INN (V)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
