#!/usr/bin/env python3
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from traphos import fit, phases, rawfile  # noqa: E402

LEVELS = [-0.4, -0.2, 0.0, 0.2, 0.4]
FIRST_READ = 28e-9
SAMPLES = 32


def simulate(run, levels):
    """Write one deck per level beside the corner's header and cells, and run them at once."""
    deck = (ROOT / "benches" / "codes.sp").read_text().splitlines()
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk.parent))
    jobs = []
    for level in levels:
        folder = run / f"level_{level:+.1f}"
        folder.mkdir(exist_ok=True)
        lines = [deck[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", f".param level={level}"]
        for line in deck[1:]:
            if line.startswith(".include "):
                line = ".include " + str((ROOT / "benches" / line.split()[1]).resolve())
            lines.append(line)
        (folder / "codes.sp").write_text("\n".join(lines) + "\n")
        shutil.copy(pdk / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        log = open(folder / "ngspice.log", "w")
        jobs.append((folder, log, subprocess.Popen(["ngspice", "-b", "codes.sp"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)))
    for _, log, job in jobs:
        job.wait()
        log.close()
    for folder, _, job in jobs:
        text = (folder / "ngspice.log").read_text(errors="replace")
        if job.returncode != 0 or "Error" in text or not (folder / "codes.raw").exists():
            raise SystemExit(f"codes: ngspice failed, see {folder / 'ngspice.log'}")


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    simulate(run, LEVELS)

    means = []
    for level in LEVELS:
        data = rawfile.read_raw(run / f"level_{level:+.1f}" / "codes.raw")
        time = data["time"]
        vdd = float(np.median(rawfile.voltage(data, "vdd")))
        try:
            _, reads = phases.sample_instants(time, rawfile.voltage(data, "clk"), vdd, FIRST_READ, SAMPLES + 1)
        except phases.DecodeError as error:
            raise SystemExit(f"codes: at {level} V, {error}")
        vin = rawfile.voltage(data, "inp") - rawfile.voltage(data, "inn")
        applied = float(np.mean(np.interp(reads, time, vin)))
        if abs(applied - level) > 0.01:
            raise SystemExit(f"codes: input reads {applied:.4f} V where {level} V was applied")
        qa = [rawfile.voltage(data, f"qa{i}") for i in range(phases.STAGES)]
        qb = [rawfile.voltage(data, f"qb{i}") for i in range(phases.STAGES)]
        bits_a, unsettled_a = phases.sample_bits(time, qa, reads, vdd)
        bits_b, unsettled_b = phases.sample_bits(time, qb, reads, vdd)
        codes = phases.output_codes([phases.phase(w) for w in bits_a], [phases.phase(w) for w in bits_b])
        means.append(float(codes.mean()))
        print(f"note: {level:+.1f} V  mean code {means[-1]:+.4f}  codes {codes.min()} to {codes.max()}  unsettled bits {unsettled_a + unsettled_b}")

    slope, _ = fit.line(LEVELS, means)
    print(f"min_rise_codes = {fit.min_rise(means):.5f}")
    print(f"offset_codes = {means[LEVELS.index(0.0)]:.5f}")
    print(f"gain_codes_per_v = {slope:.4f}")


if __name__ == "__main__":
    main()
