#!/usr/bin/env python3
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from traphos import phases  # noqa: E402

BENCH = ROOT / "build/rtl/encoder/Vencoder"
WORDS = ROOT / "tests/cases/convert_tt_words.txt"


def read_words(path):
    """Sampler words of a record: one line per sample, QA[15:0] then QB[15:0], bit 15 first.

    Returns two arrays (samples x 16) indexed by bit. Lines starting with # are comments.
    """
    words_a, words_b = [], []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or any(len(field) != phases.STAGES or set(field) - {"0", "1"} for field in fields):
            raise phases.DecodeError(f"{path}:{number}: expected two words of {phases.STAGES} bits")
        words_a.append([int(bit) for bit in reversed(fields[0])])
        words_b.append([int(bit) for bit in reversed(fields[1])])
    if len(words_a) < 2:
        raise phases.DecodeError(f"{path}: fewer than two words")
    return np.array(words_a), np.array(words_b)


def replay_codes(path):
    """Python decoder's output codes for a record of sampler words."""
    words_a, words_b = read_words(path)
    return phases.output_codes([phases.phase(word) for word in words_a], [phases.phase(word) for word in words_b])


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/rtl/encoder_run"))
    run.mkdir(parents=True, exist_ok=True)
    subprocess.run(["make", "-s", "-C", str(ROOT), str(BENCH.relative_to(ROOT))], check=True)

    try:
        codes = replay_codes(WORDS)
    except (OSError, phases.DecodeError) as error:
        raise SystemExit(f"encoder: replay record: {error}")
    expected = run / "replay_codes.txt"
    np.savetxt(expected, codes, fmt="%d")

    result = subprocess.run([str(BENCH), str(WORDS), str(expected)], cwd=run)
    if result.returncode:
        raise SystemExit(f"encoder: bench exited with {result.returncode}")


if __name__ == "__main__":
    main()
