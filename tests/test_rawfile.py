import numpy as np
import pytest

from traphos import rawfile


def test_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    time = np.linspace(0, 1e-9, 11)
    rawfile.write_raw(path, {"time": time, "v(qa0)": 2 * time, "i(vdd)": -time})
    data = rawfile.read_raw(path)
    assert sorted(data) == ["i(vdd)", "time", "v(qa0)"]
    assert np.array_equal(data["v(qa0)"], 2 * time)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    rawfile.write_raw(path, {"time": np.arange(5.0), "v(x)": np.arange(5.0)})
    path.write_bytes(path.read_bytes()[:-3])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_raw(path)


def test_text_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: x\nValues:\n 0 0\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        rawfile.read_raw(tmp_path / "none.raw")


def test_voltage_by_node_name(tmp_path):
    path = tmp_path / "a.raw"
    rawfile.write_raw(path, {"time": np.arange(3.0), "v(clk)": np.ones(3), "xdut.pa0": np.zeros(3)})
    data = rawfile.read_raw(path)
    assert rawfile.voltage(data, "CLK").tolist() == [1, 1, 1]
    assert rawfile.voltage(data, "xdut.pa0").tolist() == [0, 0, 0]
    with pytest.raises(rawfile.RawFileError):
        rawfile.voltage(data, "qa0")
