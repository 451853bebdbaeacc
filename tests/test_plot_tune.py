import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_tune", ROOT / "scripts" / "plot_tune.py")
plot_tune = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_tune)


def test_levels_in_input_order():
    levels = plot_tune.curve(ROOT / "tests" / "cases" / "tune_levels.log")
    assert [level[0] for level in levels] == [-0.4, 0.0, 0.4]
    assert levels[0][1:] == (110.0, 270.0)
    assert levels[-1][1:] == (270.0, 110.0)


def test_rings_not_swapped():
    levels = plot_tune.curve(ROOT / "tests" / "cases" / "tune_levels.log")
    assert levels[-1][1] > levels[-1][2]


def test_garbled_log_fails(tmp_path):
    garbled = tmp_path / "post.log"
    garbled.write_text("note: vin +0.4 V ring A\nfmin_mhz = 1\n")
    with pytest.raises(SystemExit):
        plot_tune.curve(garbled)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_tune.curve(tmp_path / "absent.log")
