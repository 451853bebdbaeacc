import os
import pathlib
import shutil
import subprocess

import numpy as np

from traphos import phases, rawfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIRST = 20e-9
SEGMENT = 17e-9
SETTLE = 9e-9
COMMON_MODE = 1.0

# The model's curves hold each in-range level longer than tune does. The ring bias
# settles slowest at the slow end of a ring, and read 9 ns after its step ring A at
# -0.3 V came out 2.7 MHz low at tt (design notes, Model curves).
MODEL_SEGMENT = 32e-9
MODEL_SETTLE = 16e-9


class CurveError(ValueError):
    pass


def per_level(levels, value, name):
    """One value for all levels, or one a level."""
    if np.ndim(value) == 0:
        return np.full(len(levels), float(value))
    if len(value) != len(levels):
        raise CurveError(f"{len(value)} {name} values for {len(levels)} levels")
    return np.array(value, dtype=float)


def windows(levels, first=FIRST, segment=SEGMENT, settle=SETTLE):
    """(start, stop) of each level's reading, its segment after the settling time.
    The first level also holds from time zero to first."""
    lengths = per_level(levels, segment, "segment")
    settling = per_level(levels, settle, "settle")
    if np.any(lengths <= settling):
        raise CurveError("a segment leaves nothing to read after its settling time")
    ends = first + np.cumsum(lengths)
    return [(float(end - length + wait), float(end)) for end, length, wait in zip(ends, lengths, settling)]


def staircase(levels, first=FIRST, segment=SEGMENT):
    """PWL points (time, differential input) of DC levels held one segment each, the
    first from time zero to first + its segment."""
    points = [(0.0, levels[0])]
    ends = first + np.cumsum(per_level(levels, segment, "segment"))
    for k, (level, stop) in enumerate(zip(levels, ends)):
        if k:
            points.append((float(ends[k - 1]) + 0.1e-9, level))
        points.append((float(stop), level))
    return points


def pwl(points, sign):
    text = " ".join(f"{t * 1e9:.4g}n {COMMON_MODE + sign * v / 2:.6g}" for t, v in points)
    return f"pwl({text})"


def deck(title, levels, segment=SEGMENT):
    """ngspice deck of the transconductor and two rings with the samplers' input loads,
    as in tune, at the given DC levels."""
    benches = ROOT / "benches"
    points = staircase(levels, segment=segment)
    stop = points[-1][0]
    loop = phases.loop_names("pa", "na") + phases.loop_names("pb", "nb")
    preset = []
    for ring in "ab":
        for i in range(phases.STAGES):
            high, low = (f"p{ring}{i}", f"n{ring}{i}") if i % 2 == 0 else (f"n{ring}{i}", f"p{ring}{i}")
            preset.append(f"v({high})={{vdd}} v({low})=0")
    lines = [
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {benches / 'sampler_input.spice'}",
        "vdd vdd 0 {vdd}",
        "vddh vddh 0 {vddh}",
        "vdrive vdrive 0 {vdd}",
        "vbias vbias 0 {vddh}",
        "ibias vbias ibias dc 10u",
        "rbias vbias ibias 10meg",
        f"vinp sourcep 0 {pwl(points, +1)}",
        f"vinn sourcen 0 {pwl(points, -1)}",
        "rinp sourcep inp 200",
        "rinn sourcen inn 200",
        "ven enideal 0 pulse(0 {vdd} 2n 70p 70p 1u 2u)",
        "xendrive en enideal vdrive 0 sg13g2_buf_1",
        ".param clock_start=0",
        f".include {benches / 'tuning_path.spice'}",
    ]
    for k in range(0, len(preset), 8):
        lines.append((".ic " if k == 0 else "+ ") + " ".join(preset[k:k + 8]))
    lines += [
        f".include {benches / 'step.spice'}",
        ".csparam step = {tmax}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(vdd) v(inp) v(inn) " + " ".join(f"v({name})" for name in loop),
        f"tran 1p {stop * 1e9:.4g}n 0 $&step",
        "rusage time",
        "write curves.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bench_deck(name):
    """Lines of a macro deck in benches/ with the corner's header and cells first and its
    own includes made absolute. Its include of the ring is left out, as the run's cells
    already hold the ring that the corner asks for."""
    deck = (ROOT / "benches" / name).read_text().splitlines()
    lines = [deck[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in deck[1:]:
        if line.startswith(".include "):
            target = (ROOT / "benches" / line.split()[1]).resolve()
            if target == ROOT / "spice" / "ring.spice":
                continue
            line = f".include {target}"
        lines.append(line)
    return lines


def simulate(run, name, text):
    """Run one ngspice deck in the run folder, failing on any error."""
    run = pathlib.Path(run)
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk.parent))
    (run / f"{name}.sp").write_text(text)
    shutil.copy(pdk / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    log_path = run / f"{name}.log"
    with open(log_path, "w") as log:
        job = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, env=environment, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    if job.returncode != 0 or "Error" in log_text:
        raise CurveError(f"ngspice failed on {name}.sp, see {log_path}")
    return log_text


def measure(raw_path, levels, segment=SEGMENT, settle=SETTLE):
    """Input read back and both ring frequencies (Hz) at each level of the staircase."""
    data = rawfile.read_raw(raw_path)
    time = data["time"]
    vdd = float(np.median(rawfile.voltage(data, "vdd")))
    loop_a = [rawfile.voltage(data, name) for name in phases.loop_names("pa", "na")]
    loop_b = [rawfile.voltage(data, name) for name in phases.loop_names("pb", "nb")]
    vin = rawfile.voltage(data, "inp") - rawfile.voltage(data, "inn")
    measured, fa, fb = [], [], []
    for level, (start, stop) in zip(levels, windows(levels, segment=segment, settle=settle)):
        window = (time >= start) & (time <= stop)
        measured.append(float(np.mean(vin[window])))
        if abs(measured[-1] - level) > 0.01:
            raise CurveError(f"input reads {measured[-1]:.4f} V where {level} V was applied")
        fa.append(phases.ring_frequency(time, loop_a, vdd / 2, start, stop))
        fb.append(phases.ring_frequency(time, loop_b, vdd / 2, start, stop))
    return np.array(measured), np.array(fa), np.array(fb)


def write_table(path, vin, fa, fb):
    order = np.argsort(vin)
    table = np.column_stack([np.asarray(vin)[order], np.asarray(fa)[order], np.asarray(fb)[order]])
    np.savetxt(path, table, fmt="%.9e")


def read_table(path):
    """Curve table as three arrays, refused unless the levels rise and every value is finite."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"{path}: {error}") from error
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise CurveError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, two or more rows of 3 expected")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise CurveError(f"{path}: levels must rise and every value must be finite")
    return table[:, 0], table[:, 1], table[:, 2]
