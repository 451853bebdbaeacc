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


def account(tmp_path, alone, copies, runs):
    (tmp_path / "alone.txt").write_text(alone)
    loaded = []
    for index, text in enumerate(copies):
        (tmp_path / f"copy{index}.txt").write_text(text)
        loaded.append(str(tmp_path / f"copy{index}.txt"))
    return ["cpu_account.py", str(tmp_path / "alone.txt"), "--loaded", *loaded, "--", *runs]


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "config.txt").write_text("1000 0\n")
    argv = account(tmp_path, "100 0\n", ["150 0\n"], [f"{tmp_path / 'config.txt'}:{tmp_path / 'empty'}"])
    with pytest.raises(SystemExit):
        cpu_account.main(argv)


def test_ratio_in_loaded_time20_runs(tmp_path, capsys):
    write_run(tmp_path / "traphos", "tune", "tt", [300.0])
    (tmp_path / "config.txt").write_text("400 0\n")
    copies = ["99 1\n", "300 0\n", "90 0\n"]
    argv = account(tmp_path, "50 0\n", copies, [f"{tmp_path / 'config.txt'}:{tmp_path / 'traphos'}"])
    cpu_account.main(argv)
    out = capsys.readouterr().out
    assert "median 100 CPU s (lowest 90, highest 300)" in out
    assert "total 400 CPU s, 4.0 time20 runs under load (8.0 against time20 alone)" in out
    assert "traphos      tune           1       300          3.0" in out


@pytest.mark.parametrize("values, middle", [([1.0, 5.0, 2.0], 2.0), ([5.0, 2.0, 1.0], 2.0),
                                            ([4.0, 1.0, 3.0, 10.0], 3.5), ([10.0, 3.0, 1.0, 4.0], 3.5)])
def test_median(values, middle):
    assert cpu_account.median(values) == pytest.approx(middle)


def test_no_loaded_copy_fails(tmp_path):
    (tmp_path / "config.txt").write_text("400 0\n")
    argv = account(tmp_path, "100 0\n", [], [f"{tmp_path / 'config.txt'}:{tmp_path}"])
    with pytest.raises(SystemExit):
        cpu_account.main(argv)


def test_garbled_loaded_copy_fails(tmp_path):
    write_run(tmp_path / "traphos", "tune", "tt", [300.0])
    (tmp_path / "config.txt").write_text("400 0\n")
    argv = account(tmp_path, "100 0\n", ["120 0\n", "Command terminated by signal 9\n"],
                   [f"{tmp_path / 'config.txt'}:{tmp_path / 'traphos'}"])
    with pytest.raises(SystemExit):
        cpu_account.main(argv)


def test_missing_separator_fails(tmp_path):
    (tmp_path / "alone.txt").write_text("100 0\n")
    with pytest.raises(SystemExit):
        cpu_account.main(["cpu_account.py", str(tmp_path / "alone.txt"), "x.txt:folder"])
