#!/usr/bin/env python3
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from traphos import curves, fit, model, phases, rawfile  # noqa: E402

LEVELS = [-0.4, -0.2, 0.0, 0.2, 0.4]
FIRST_READ = [28e-9, 100e-9, 174e-9, 248e-9, 322e-9]
SAMPLES = 32
STEPS = [94e-9, 168e-9, 242e-9, 316e-9]
MODEL_SAMPLES = 200


def simulate(run):
    """Write the deck beside the corner's header and cells, and run it.

    The log keeps the name ngspice.log, which the CPU account reads."""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk.parent))
    (run / "codes.sp").write_text("\n".join(curves.bench_deck("codes.sp")) + "\n")
    shutil.copy(pdk / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    with open(run / "ngspice.log", "w") as log:
        job = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=run, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "ngspice.log").read_text(errors="replace")
    if job.returncode != 0 or "Error" in text or not (run / "codes.raw").exists():
        raise SystemExit(f"codes: ngspice failed, see {run / 'ngspice.log'}")


def staircase():
    """The input of codes.sp as PWL points."""
    points = [(0.0, LEVELS[0])]
    for step, before, after in zip(STEPS, LEVELS, LEVELS[1:]):
        points += [(step, before), (step + 0.1e-9, after)]
    points.append((FIRST_READ[-1] + 100e-9, LEVELS[-1]))
    return points


def model_gain(run):
    """The model's slope through its mean codes at the five levels, with ring curves
    measured at the same levels on the transconductor and extracted rings."""
    deck = curves.deck("Traphos codes, ring curves of the model at five DC inputs", LEVELS, curves.MODEL_SEGMENT)
    curves.simulate(run, "curves", deck)
    vin, fa, fb = curves.measure(run / "curves.raw", LEVELS, curves.MODEL_SEGMENT, curves.MODEL_SETTLE)
    table = run / "curves.txt"
    curves.write_table(table, vin, fa, fb)
    binary = model.build(run, model.POLE_NS)
    record = model.simulate(binary, run, "model_codes", table, MODEL_SAMPLES, pwl=staircase())
    means = []
    for level, first in zip(LEVELS, FIRST_READ):
        codes = model.codes_from(record, first, SAMPLES)
        means.append(float(codes.mean()))
        print(f"note: model {level:+.1f} V  mean code {means[-1]:+.4f}")
    slope, _ = fit.line(LEVELS, means)
    return slope


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    simulate(run)
    time, vdd, clock, vin, qa, qb = rawfile.macro_waves(rawfile.read_raw(run / "codes.raw"))

    means = []
    for level, first in zip(LEVELS, FIRST_READ):
        try:
            phase_a, phase_b, unsettled = phases.level_phases(time, clock, vin, qa, qb, vdd, level, first, SAMPLES + 1, 0.01)
        except phases.DecodeError as error:
            raise SystemExit(f"codes: at {level} V, {error}")
        codes = phases.output_codes(phase_a, phase_b)
        means.append(float(codes.mean()))
        print(f"note: {level:+.1f} V  mean code {means[-1]:+.4f}  codes {codes.min()} to {codes.max()}  unsettled bits {unsettled}")

    slope, _ = fit.line(LEVELS, means)
    print(f"min_rise_codes = {fit.min_rise(means):.5f}")
    print(f"offset_codes = {means[LEVELS.index(0.0)]:.5f}")
    print(f"gain_codes_per_v = {slope:.4f}")

    try:
        model_slope = model_gain(run)
    except (curves.CurveError, model.ModelError, phases.DecodeError, rawfile.RawFileError) as error:
        raise SystemExit(f"codes: {error}")
    print(f"model_gain_codes_per_v = {model_slope:.4f}")
    print(f"gain_error_pct = {fit.error_pct(model_slope, slope):.3f}")


if __name__ == "__main__":
    main()
