import pathlib

import numpy as np
import pytest

from traphos import curves, fit, model, noise, phases, spectrum

CASES = pathlib.Path(__file__).resolve().parent / "cases"
N = 1024


def tone(amplitude, harmonic):
    return amplitude * np.sin(2 * np.pi * harmonic * np.arange(N) / N)


# SNR

def test_snr_known_answer_leaves_harmonics_out():
    record = tone(8.0, 7) + tone(0.8, 14) + tone(0.008, 30)
    assert spectrum.snr_db(record, 7, 100) == pytest.approx(60.0, abs=1e-6)
    assert spectrum.sndr_db(record, 7, 100) == pytest.approx(20 * np.log10(8.0 / np.hypot(0.8, 0.008)), abs=1e-6)


def test_snr_factor_of_two_in_noise():
    base = spectrum.snr_db(tone(8.0, 7) + tone(0.008, 30), 7, 100)
    double = spectrum.snr_db(tone(8.0, 7) + tone(0.016, 30), 7, 100)
    assert base - double == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_snr_counts_a_tone_off_the_harmonics():
    # bin 15 is next to the second harmonic, so it is noise
    assert spectrum.snr_db(tone(8.0, 7) + tone(0.8, 15), 7, 100) == pytest.approx(20.0, abs=1e-6)


def test_harmonic_bins():
    assert spectrum.harmonic_bins(127, 511) == [254, 381, 508]
    assert spectrum.harmonic_bins(1, 4) == [2, 3, 4]


@pytest.mark.parametrize("record", [np.zeros(5), np.full(N, np.nan)])
def test_snr_bad_records_fail(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.snr_db(record, 7, 100)


# GAIN ERROR

@pytest.mark.parametrize("value, reference, expected", [(103, 100, 3.0), (100, 103, -2.9126), (2, 1, 100.0), (-26, 26, -200.0)])
def test_error_pct_keeps_its_sign(value, reference, expected):
    assert fit.error_pct(value, reference) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("value, reference", [(1, 0), (np.nan, 1), (1, np.inf)])
def test_error_pct_refuses_bad_input(value, reference):
    with pytest.raises(fit.FitError):
        fit.error_pct(value, reference)


# NOISE

def test_white_noise_variance():
    samples = noise.shaped([1e3, 1e9], [2e-8, 2e-8], 1 << 16, 500e6, np.random.default_rng(1))
    assert samples.std() == pytest.approx(2e-8 * np.sqrt(250e6), rel=0.02)


def test_twice_the_density_is_twice_the_noise():
    one = noise.shaped([1e3, 1e9], [1e-8, 1e-8], 4096, 500e6, np.random.default_rng(3))
    two = noise.shaped([1e3, 1e9], [2e-8, 2e-8], 4096, 500e6, np.random.default_rng(3))
    assert np.allclose(two, 2 * one)


def test_band_rms_known_answer():
    assert noise.band_rms([1e3, 1e9], [1e-8, 1e-8], 1e6, 101e6) == pytest.approx(1e-4, rel=1e-3)
    # flicker with a 1/f power density holds equal power in every decade
    frequency = np.geomspace(1e3, 1e9, 61)
    density = 1e-6 / np.sqrt(frequency)
    assert noise.band_rms(frequency, density, 1e4, 1e6) == pytest.approx(1e-6 * np.sqrt(2 * np.log(10)), rel=1e-3)


@pytest.mark.parametrize("first, second", [([3.0, 1.0], [1.0, 5.0]), ([1.0, 5.0], [3.0, 1.0])])
def test_own_density_takes_the_larger_path_in_both_orders(first, second):
    assert noise.own_density(first, second, [0.0, 4.0]) == pytest.approx([3.0, 3.0])


def test_own_density_never_goes_negative():
    assert noise.own_density([1.0], [0.5], [2.0]) == pytest.approx([0.0])


def test_ring_jitter_known_answer():
    transition, sample = noise.ring_jitter(1.92e-3, 4.8e9, 250e6, 500e6)
    assert transition == pytest.approx(4e-13)
    assert sample == pytest.approx(4 * 4e-13 * 250e6)
    # twice the slew halves the jitter
    assert noise.ring_jitter(1.92e-3, 9.6e9, 250e6, 500e6)[0] == pytest.approx(2e-13)


@pytest.mark.parametrize("slew", [0.0, -4.8e9, np.nan])
def test_ring_jitter_needs_a_positive_slew(slew):
    with pytest.raises(noise.NoiseError):
        noise.ring_jitter(1.92e-3, slew, 250e6, 500e6)


# SLEW

def loop_of_sines(amplitude, frequency, count=4):
    time = np.arange(0, 20e-9, 1e-12)
    waves = [amplitude * (1 + np.sin(2 * np.pi * frequency * time + k + 0.5)) for k in range(count)]
    return time, waves


def test_crossing_slews_of_a_sine():
    time, waves = loop_of_sines(0.6, 200e6)
    slopes = noise.crossing_slews(time, waves, 0.6, 5e-9, 15e-9)
    peak = 2 * np.pi * 200e6 * 0.6
    assert slopes[slopes > 0] == pytest.approx(peak, rel=1e-4)
    assert slopes[slopes < 0] == pytest.approx(-peak, rel=1e-4)
    # two periods of four waves, each crossing twice a period
    assert slopes.size == 16


def test_crossing_slews_keep_to_the_window():
    time, waves = loop_of_sines(0.6, 200e6, count=1)
    assert noise.crossing_slews(time, waves, 0.6, 0.0, 20e-9).size == 8
    assert noise.crossing_slews(time, waves, 0.6, 0.0, 10e-9).size == 4


def test_effective_slew_averages_jitter_power():
    # a rising edge of 2 V/ns and a falling one of 1 V/ns
    time = np.array([0.0, 0.5e-9, 1.5e-9, 3e-9, 4e-9])
    wave = np.array([0.0, 1.0, 1.0, -0.5, -0.5])
    slopes = noise.crossing_slews(time, [wave], 0.5, 0.0, 4e-9)
    assert sorted(slopes) == pytest.approx([-1e9, 2e9])
    assert noise.effective_slew(slopes) == pytest.approx(1e9 / np.sqrt((1 + 0.25) / 2))


@pytest.mark.parametrize("wave", [np.full(20000, 1.2), np.full(20000, np.nan), np.zeros(5)])
def test_crossing_slews_of_a_stopped_or_bad_node_fail(wave):
    time, waves = loop_of_sines(0.6, 200e6, count=2)
    with pytest.raises(noise.NoiseError):
        noise.crossing_slews(time, waves + [wave], 0.6, 5e-9, 15e-9)


@pytest.mark.parametrize("slopes", [[], [1e9, 0.0], [1e9, np.inf]])
def test_effective_slew_refuses_bad_slopes(slopes):
    with pytest.raises(noise.NoiseError):
        noise.effective_slew(slopes)


# WIRING

NETLIST = """* wiring
.subckt other P0 N0
C0 P0 0 1p
.ends other
.subckt ring VDD VSS P0
+ N0
Cw0 P0 VSS 1.2e-14
Cw1 P0 N0 1.5e-15
Cw2 N0 inner 2f
xwire N0 VSS cparasitic c=10f
XM1 P0 N0 VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends ring
"""


def test_node_wiring_sums_every_capacitor_on_a_node(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    wiring = noise.node_wiring(tmp_path / "cells.spice", "ring", ["P0", "N0", "P1"])
    assert wiring["p0"] == pytest.approx(13.5e-15)
    assert wiring["n0"] == pytest.approx(13.5e-15)
    assert wiring["p1"] == 0.0


@pytest.mark.parametrize("text, cell", [
    (NETLIST, "absent"),
    (NETLIST.replace("1.2e-14", "1.2e-1x4"), "ring"),
    (NETLIST.replace("c=10f", "w=10f"), "ring"),
    (NETLIST.replace(".ends ring\n", ""), "ring"),
])
def test_node_wiring_of_a_bad_netlist_fails(tmp_path, text, cell):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.node_wiring(tmp_path / "cells.spice", cell, ["P0"])


def test_node_wiring_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.node_wiring(tmp_path / "absent.spice", "ring", ["P0"])


@pytest.mark.parametrize("text, value", [("10f", 1e-14), ("3.3meg", 3.3e6), ("1.5e-15", 1.5e-15), ("2m", 2e-3), ("4.7pF", 4.7e-12)])
def test_spice_number(text, value):
    assert noise.spice_number(text) == pytest.approx(value)


def test_transition_band_holds_the_charge_of_one_stage_delay():
    # white current noise into a node of 20 fF and 0.1 uS, whose pole lies near 0.8 MHz
    current, capacitance, conductance, ring = 1e-24, 20e-15, 1e-7, 200e6
    frequency = np.geomspace(1e3, 1e12, 400)
    density = np.sqrt(current / (conductance ** 2 + (2 * np.pi * frequency * capacitance) ** 2))
    low = noise.transition_band(ring)
    assert low == pytest.approx(16 * ring / np.pi ** 2)
    expected = np.sqrt(current / (32 * ring) / 2) / capacitance
    assert noise.band_rms(frequency, density, low, 1e12) == pytest.approx(expected, rel=0.02)
    # the whole band reads the node's static kT/C-like noise, far above one transition's
    assert noise.band_rms(frequency, density, 1e3, 1e12) > 5 * expected


@pytest.mark.parametrize("ring", [0.0, -1e6])
def test_transition_band_needs_a_running_ring(ring):
    with pytest.raises(noise.NoiseError):
        noise.transition_band(ring)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short_row.txt", "missing.txt"])
def test_bad_density_files_fail(name):
    with pytest.raises(noise.NoiseError):
        noise.read_density(CASES / name)


# CURVES

def test_staircase_points():
    points = curves.staircase([-0.4, 0.0, 0.4], first=20e-9, segment=10e-9)
    expected = [(0.0, -0.4), (30e-9, -0.4), (30.1e-9, 0.0), (40e-9, 0.0), (40.1e-9, 0.4), (50e-9, 0.4)]
    assert np.allclose(np.array(points), np.array(expected), rtol=0, atol=1e-15)


def test_table_is_sorted_and_read_back(tmp_path):
    curves.write_table(tmp_path / "curves.txt", [0.4, -0.4, 0.0], [3e8, 1e8, 2e8], [1e8, 3e8, 2e8])
    vin, fa, fb = curves.read_table(tmp_path / "curves.txt")
    assert list(vin) == [-0.4, 0.0, 0.4]
    assert list(fa) == [1e8, 2e8, 3e8]
    assert list(fb) == [3e8, 2e8, 1e8]


@pytest.mark.parametrize("name", ["curves_unsorted.txt", "missing.txt", "noise_short_row.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(curves.CurveError):
        curves.read_table(CASES / name)


# MODEL RECORD

def record_of(phases_a, phases_b, codes=None):
    def word(position):
        return int(sum(bit << i for i, bit in enumerate(phases.word_for_phase(position))))

    times = 1e-9 + 2e-9 * np.arange(len(phases_a))
    if codes is None:
        codes = np.concatenate([[0], phases.output_codes(phases_a, phases_b)])
    counts = np.zeros(len(phases_a), dtype=int)
    return times, np.array([word(p) for p in phases_a]), np.array([word(p) for p in phases_b]), np.array(codes), counts


def test_codes_from_decodes_with_wraps():
    record = record_of([15, 30, 13, 28], [15, 19, 23, 27])
    # ring A advances 15 each sample across the wrap, ring B 4
    assert list(model.codes_from(record, 2e-9, 2)) == [11, 11]
    assert list(model.codes_from(record, 0.0, 3)) == [11, 11, 11]


def test_codes_from_swapped_rings_reverse_the_sign():
    record = record_of([15, 19, 23, 27], [15, 30, 13, 28])
    assert list(model.codes_from(record, 0.0, 3)) == [-11, -11, -11]


def test_codes_from_takes_the_overload_clamp():
    # ring B advances 3 codes, so the model's CODE must read full scale towards ring A
    assert list(model.codes_from(record_of([15, 30, 13], [15, 18, 21], codes=[0, 31, 31]), 0.0, 2)) == [31, 31]
    with pytest.raises(model.ModelError):
        model.codes_from(record_of([15, 30, 13], [15, 18, 21], codes=[0, 12, 12]), 0.0, 2)


def test_codes_from_refuses_a_model_code_that_disagrees():
    with pytest.raises(model.ModelError):
        model.codes_from(record_of([15, 30, 13], [15, 18, 21], codes=[0, 12, 11]), 0.0, 2)


def test_codes_from_refuses_a_short_record():
    with pytest.raises(model.ModelError):
        model.codes_from(record_of([15, 30, 13], [15, 18, 21]), 0.0, 3)


def test_garbled_record_fails():
    with pytest.raises(model.ModelError):
        model.read_record(CASES / "model_garbled.txt", 2)


def test_record_with_rows_missing_fails(tmp_path):
    (tmp_path / "record.txt").write_text("1.000000e-09 5555 5555 0 0\n")
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "record.txt", 2)


def test_record_carries_the_multi_boundary_count(tmp_path):
    (tmp_path / "record.txt").write_text("1.000000e-09 5555 5555 0 0\n3.000000e-09 5555 5555 0 2\n")
    assert model.multi_boundary_words(model.read_record(tmp_path / "record.txt", 2)) == 2


@pytest.mark.parametrize("rows", [
    "1.000000e-09 5555 5555 0\n3.000000e-09 5555 5555 0\n",
    "1.000000e-09 5555 5555 0 3\n3.000000e-09 5555 5555 0 1\n",
    "1.000000e-09 5555 5555 0 0\n3.000000e-09 5555 5555 0 x\n",
    "1.000000e-09 5555 5555 0 0\n3.000000e-09 556a 55zz 0 0\n",
])
def test_record_with_a_bad_row_fails(tmp_path, rows):
    (tmp_path / "record.txt").write_text(rows)
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "record.txt", 2)


def test_bench_deck_takes_the_run_cells_and_drops_the_ring(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    lines = curves.bench_deck("convert.sp")
    root = pathlib.Path(curves.__file__).resolve().parents[1]
    assert lines[0].startswith("* Traphos convert")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    includes = [line.split()[1] for line in lines if line.startswith(".include ")]
    assert str(root / "spice" / "traphos.spice") in includes
    assert str(root / "benches" / "fixture.spice") in includes
    assert not any(include.endswith("ring.spice") for include in includes)


def test_bench_deck_of_a_missing_deck_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    with pytest.raises(OSError):
        curves.bench_deck("absent.sp")
