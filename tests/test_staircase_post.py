import pathlib

import numpy as np
import pytest

from traphos import phases, rawfile

import post_runner

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "outside" / "staircase_post.py"
LEVELS = [0.4, 0.6, 1.0, 2.0, -0.4, -0.6, -1.0, -2.0]
END = 340e-9
STEP = 20e-12


def write_record(folder, advance_a, advance_b, levels=LEVELS):
    """Sampler outputs of two ideal rings that advance by the given codes per sample at each level."""
    time = np.arange(0, END, STEP)
    clock = np.where((time % 2e-9) < 1e-9, 1.2, 0.0)
    vin = np.zeros_like(time)
    for k, level in enumerate(levels):
        vin[time >= (0 if k == 0 else 60e-9 + 40e-9 * (k - 1))] = level
    falls = np.arange(1e-9, END, 2e-9)
    qa = np.zeros((phases.STAGES, time.size))
    qb = np.zeros((phases.STAGES, time.size))
    phase_a = phase_b = 0
    for fall in falls:
        k = min(int(max(fall - 60e-9, -1e-12) // 40e-9) + 1, len(levels) - 1) if fall >= 60e-9 else 0
        phase_a = (phase_a + advance_a[k]) % phases.CODES
        phase_b = (phase_b + advance_b[k]) % phases.CODES
        after = time >= fall + 0.3e-9
        qa[:, after] = phases.word_for_phase(phase_a)[:, None]
        qb[:, after] = phases.word_for_phase(phase_b)[:, None]
    vectors = {"time": time, "v(clk)": clock, "v(vdd)": np.full_like(time, 1.2), "v(inp)": 1.0 + vin / 2, "v(inn)": 1.0 - vin / 2}
    for i in range(phases.STAGES):
        vectors[f"v(qa{i})"] = 1.2 * qa[i]
        vectors[f"v(qb{i})"] = 1.2 * qb[i]
    rawfile.write_raw(folder / "staircase.raw", vectors)


def run_post(folder):
    result, figures = post_runner.run(POST, folder)
    return result.returncode, figures


def test_no_fold_back(tmp_path):
    # codes +13, +16, +20, +24 and their negatives
    write_record(tmp_path, [22, 24, 26, 27, 9, 8, 6, 3], [9, 8, 6, 3, 22, 24, 26, 27])
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["fold_margin_codes"] == pytest.approx(3.0)


def test_fold_back_on_the_negative_side(tmp_path):
    # at -2 V ring B runs past the wrap (34 codes read as 2), so the code folds to +1
    write_record(tmp_path, [22, 24, 26, 27, 9, 8, 6, 3], [9, 8, 6, 3, 22, 24, 26, 34])
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["fold_margin_codes"] == pytest.approx(-14.0)


def test_fold_back_on_the_positive_side(tmp_path):
    write_record(tmp_path, [22, 24, 26, 8, 9, 8, 6, 3], [9, 8, 6, 3, 22, 24, 26, 27])
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["fold_margin_codes"] == pytest.approx(-8.0)


def test_wrong_input_level_fails(tmp_path):
    write_record(tmp_path, [22, 24, 26, 27, 9, 8, 6, 3], [9, 8, 6, 3, 22, 24, 26, 27], levels=[0.4, 0.6, 1.0, 2.0, -0.4, -0.6, -1.0, 2.0])
    code, _ = run_post(tmp_path)
    assert code != 0


def test_missing_record_fails(tmp_path):
    code, _ = run_post(tmp_path)
    assert code != 0
