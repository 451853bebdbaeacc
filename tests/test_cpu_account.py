import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import cpu_account  # noqa: E402


def write_run(folder, bench, run, seconds):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    text = "".join(f"Total analysis time (seconds) = {value}\n" for value in seconds)
    (path / "run.log").write_text("ngspice output\n" + text)


def test_sums_per_bench(tmp_path):
    write_run(tmp_path, "tune", "tt", [100.0])
    write_run(tmp_path, "tune", "ss_cold", [250.5])
    write_run(tmp_path, "startup", "tt", [40.0, 2.0])
    benches = cpu_account.bench_seconds(tmp_path)
    assert benches["tune"] == (2, pytest.approx(350.5))
    assert benches["startup"] == (1, pytest.approx(42.0))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "spec" / "tune" / "tt"
    path.mkdir(parents=True)
    (path / "run.log").write_text("Total analysis time (seconds) = fast\n")
    with pytest.raises(SystemExit):
        cpu_account.bench_seconds(tmp_path)


def test_time_file(tmp_path):
    (tmp_path / "cpu.txt").write_text("120.5 3.5\n")
    assert cpu_account.read_seconds(tmp_path / "cpu.txt") == pytest.approx(124.0)


@pytest.mark.parametrize("text", ["", "Command terminated by signal 9\n", "12 s\n"])
def test_bad_time_file_fails(tmp_path, text):
    (tmp_path / "cpu.txt").write_text(text)
    with pytest.raises(SystemExit):
        cpu_account.read_seconds(tmp_path / "cpu.txt")


def test_missing_time_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        cpu_account.read_seconds(tmp_path / "none.txt")


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "time20.txt").write_text("100 0\n")
    (tmp_path / "config.txt").write_text("1000 0\n")
    with pytest.raises(SystemExit):
        cpu_account.main(["cpu_account.py", str(tmp_path / "time20.txt"), f"{tmp_path / 'config.txt'}:{tmp_path / 'empty'}"])


def test_ratio_in_time20_runs(tmp_path, capsys):
    write_run(tmp_path / "traphos", "tune", "tt", [300.0])
    (tmp_path / "time20.txt").write_text("99 1\n")
    (tmp_path / "config.txt").write_text("400 0\n")
    cpu_account.main(["cpu_account.py", str(tmp_path / "time20.txt"), f"{tmp_path / 'config.txt'}:{tmp_path / 'traphos'}"])
    out = capsys.readouterr().out
    assert "total 400 CPU s, 4.0 time20 runs" in out
    assert "traphos      tune           1       300          3.0" in out
