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


def test_macro_waves_in_port_order(tmp_path):
    path = tmp_path / "a.raw"
    time = np.arange(4.0)
    vectors = {"time": time, "v(vdd)": np.full(4, 1.2), "v(clk)": time, "v(inp)": np.full(4, 1.1), "v(inn)": np.full(4, 0.9)}
    for i in range(16):
        vectors[f"v(qa{i})"] = np.full(4, float(i))
        vectors[f"v(qb{i})"] = np.full(4, 100.0 + i)
    rawfile.write_raw(path, vectors)
    _, vdd, clock, vin, qa, qb = rawfile.macro_waves(rawfile.read_raw(path))
    assert vdd == pytest.approx(1.2)
    assert clock.tolist() == time.tolist()
    assert vin == pytest.approx(np.full(4, 0.2))
    assert [wave[0] for wave in qa] == list(range(16))
    assert [wave[0] for wave in qb] == [100.0 + i for i in range(16)]


def test_macro_waves_need_every_output(tmp_path):
    path = tmp_path / "a.raw"
    vectors = {"time": np.arange(3.0), "v(vdd)": np.ones(3), "v(clk)": np.ones(3), "v(inp)": np.ones(3), "v(inn)": np.ones(3)}
    vectors.update({f"v(qa{i})": np.ones(3) for i in range(16)})
    rawfile.write_raw(path, vectors)
    with pytest.raises(rawfile.RawFileError):
        rawfile.macro_waves(rawfile.read_raw(path))
