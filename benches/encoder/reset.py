#!/usr/bin/env python3
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
TEST = ROOT / "build/rtl/reset/encoder_reset.vvp"


def unknown_outputs(*plusargs):
    result = subprocess.run(["vvp", "-n", str(TEST), *plusargs], capture_output=True, text=True)
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    for line in result.stdout.splitlines():
        if not line.startswith("unknown_outputs"):
            print(line)
    if result.returncode or len(found) != 1:
        raise SystemExit(f"reset: vvp {' '.join(plusargs)} exited with {result.returncode} and printed no count\n{result.stderr}")
    return int(found[0])


def main():
    subprocess.run(["make", "-s", "-C", str(ROOT), str(TEST.relative_to(ROOT))], check=True)
    stopped = unknown_outputs()
    clocked = unknown_outputs("+clocked_reset")
    print(f"note: {stopped} unknown outputs with CLK stopped through reset, {clocked} with CLK running")
    print(f"unknown_outputs = {stopped + clocked}")


if __name__ == "__main__":
    main()
