import numpy as np
import pytest

from traphos import phases

FS = 500e6


def ideal_phases(frequency, count, start=0.3):
    """Phases of an ideal ring sampled at FS, with a fractional start phase."""
    n = np.arange(count)
    return np.floor(start + phases.CODES * frequency * n / FS).astype(int) % phases.CODES


def test_round_trip_every_position():
    for position in range(phases.CODES):
        assert phases.phase(phases.word_for_phase(position)) == position


def test_preset_pattern_reads_fifteen():
    preset = np.array([1 - (i % 2) for i in range(16)])
    assert phases.phase(preset) == 15


def test_edge_moving_forward_raises_phase():
    preset = np.array([1 - (i % 2) for i in range(16)])
    moved = preset.copy()
    moved[0] = 0  # stage 0 p output falls first
    assert phases.phase(moved) == 16
    # n0 rising makes the boundary advance one step in the direction of propagation
    loop = np.concatenate([moved, 1 - preset])
    loop[16] = 1
    assert phases.boundary_count(loop) == 2
    w = loop ^ (np.arange(32) % 2)
    assert int(np.nonzero((w == 1) & (np.roll(w, -1) == 0))[0][0]) == 16


def test_single_bubbles_are_removed():
    for position in range(32):
        word = phases.word_for_phase(position)
        for stage in range(16):
            distance = min((stage - position) % 16, (position - stage) % 16, (stage - position - 1) % 16, (position + 1 - stage) % 16)
            if distance < 2:
                continue
            bubbled = word.copy()
            bubbled[stage] ^= 1
            assert phases.phase(bubbled) == position


def test_two_boundaries_fail():
    word = phases.word_for_phase(3) ^ np.array([0] * 6 + [1, 1, 1] + [0] * 7)
    with pytest.raises(phases.DecodeError):
        phases.phase(word)


@pytest.mark.parametrize("bad", [[0] * 15, [0] * 15 + [2], "1010"])
def test_garbled_words_fail(bad):
    with pytest.raises((phases.DecodeError, ValueError)):
        phases.phase(bad)


@pytest.mark.parametrize("fast, slow", [(300e6, 200e6), (200e6, 300e6)])
def test_ideal_two_ring_mean_code(fast, slow):
    count = 4001
    phase_a = ideal_phases(fast, count)
    phase_b = ideal_phases(slow, count, start=0.7)
    words_a = [phases.word_for_phase(p) for p in phase_a]
    words_b = [phases.word_for_phase(p) for p in phase_b]
    decoded_a = [phases.phase(w) for w in words_a]
    decoded_b = [phases.phase(w) for w in words_b]
    codes = phases.output_codes(decoded_a, decoded_b)
    expected = phases.CODES * (fast - slow) / FS
    assert abs(codes.mean() - expected) < 0.01
    assert set(np.unique(codes)) <= {int(np.floor(expected)), int(np.ceil(expected)), int(np.floor(expected)) - 1, int(np.ceil(expected)) + 1}


def test_advance_wraps_modulo_32():
    assert list(phases.advances([30, 2, 2, 31])) == [4, 0, 29]


def test_codes_in_range_are_the_difference():
    # ring A advances 9 then 30 across the wrap, ring B 4 then 25
    assert phases.output_codes([28, 5, 3], [10, 14, 7]).tolist() == [5, 5]


@pytest.mark.parametrize("starved, sign", [("a", -1), ("b", +1)])
@pytest.mark.parametrize("advance", [0, 1, 2, 3])
def test_overload_clamps_towards_the_faster_ring(starved, sign, advance):
    slow = [5, (5 + advance) % 32, (5 + 2 * advance) % 32]
    fast = [9, 29, 17]  # 20 codes a sample, across the wrap
    phase_a, phase_b = (slow, fast) if starved == "a" else (fast, slow)
    assert phases.output_codes(phase_a, phase_b).tolist() == [sign * 31, sign * 31]


@pytest.mark.parametrize("order", [0, 1])
def test_four_codes_is_not_overload(order):
    rings = ([5, 9, 13], [9, 29, 17])
    codes = phases.output_codes(*(rings if order == 0 else rings[::-1]))
    assert codes.tolist() == ([-16, -16] if order == 0 else [16, 16])


def test_both_rings_starved_equally_read_zero():
    assert phases.output_codes([7, 9, 9], [20, 22, 22]).tolist() == [0, 0]
    assert phases.output_codes([7, 7], [7, 7]).tolist() == [0]


def test_overload_on_one_sample_leaves_its_neighbours():
    # ring B stalls for one sample only
    assert phases.output_codes([0, 20, 8, 28], [0, 10, 11, 21]).tolist() == [10, 31, 10]


def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-6, 20001)
    wave = np.sin(2 * np.pi * 3e6 * time)
    rising = phases.crossings(time, wave, 0.0, +1)
    falling = phases.crossings(time, wave, 0.0, -1)
    assert np.allclose(rising, np.arange(1, 3) / 3e6, atol=1e-12)
    assert np.allclose(falling, (np.arange(3) + 0.5) / 3e6, atol=1e-12)


def synthetic_ring(frequency, time, vdd=1.2):
    """Node waveforms of a 16-stage ring running in its fundamental mode."""
    waves = []
    for k in range(32):
        # node k switches k stage delays after node 0, alternating in sense
        shifted = np.sin(2 * np.pi * frequency * time - np.pi * k / 16 + np.pi * k)
        waves.append(vdd / 2 * (1 + np.tanh(8 * shifted)))
    return waves


@pytest.mark.parametrize("frequency", [37e6, 237e6, 412e6])
def test_ring_frequency(frequency):
    time = np.arange(0, 40e-9, 2e-12)
    waves = synthetic_ring(frequency, time)
    measured = phases.ring_frequency(time, waves, 0.6, 5e-9, 40e-9)
    assert measured == pytest.approx(frequency, rel=2e-3)


def test_ring_frequency_needs_crossings():
    time = np.arange(0, 10e-9, 2e-12)
    flat = [np.zeros_like(time)] * 32
    with pytest.raises(phases.DecodeError):
        phases.ring_frequency(time, flat, 0.6, 0, 10e-9)


def test_boundary_count_by_mode():
    fundamental = np.concatenate([phases.word_for_phase(9), 1 - phases.word_for_phase(9)])
    assert phases.boundary_count(fundamental) == 2
    stuck = np.array([i % 2 for i in range(16)] * 2)
    assert phases.boundary_count(stuck) == 0
    third = np.array([((k // 16 * 16 + (k % 16)) * 3 // 16) % 2 for k in range(32)]) ^ (np.arange(32) % 2)
    assert phases.boundary_count(third) == 6


def test_sample_bits_counts_unsettled():
    time = np.array([0.0, 1.0, 2.0])
    waves = [np.array([0.0, 1.2, 1.2]), np.array([1.2, 0.0, 0.0]), np.array([0.0, 0.0, 1.2])]
    bits, unsettled = phases.sample_bits(time, waves, [0.5, 2.0], 1.2)
    assert bits.tolist() == [[0, 0, 0], [1, 0, 1]]
    assert unsettled == 2


def test_fundamental_time_of_a_ring_that_starts_late():
    time = np.arange(0, 60e-9, 5e-12)
    running = synthetic_ring(250e6, time)
    # stuck until 10 ns after enable at 5 ns, then running
    waves = []
    for k, wave in enumerate(running):
        stuck = np.full_like(time, 1.2 * ((k % 16) % 2))
        waves.append(np.where(time < 15e-9, stuck, wave))
    settled = phases.fundamental_time(time, waves, 0.6, 5e-9, 60e-9)
    # ten ns stuck, then one whole period of good events after the start
    assert 14e-9 < settled < 15e-9 + 2 * 4e-9


def test_fundamental_time_rejects_a_wrong_frequency():
    time = np.arange(0, 60e-9, 5e-12)
    slow = synthetic_ring(200e6, time)
    fast = synthetic_ring(250e6, time)
    waves = [np.where(time < 30e-9, s, f) for s, f in zip(slow, fast)]
    assert phases.fundamental_time(time, waves, 0.6, 0.0, 60e-9) > 30e-9
    early = phases.fundamental_time(time, fast, 0.6, 0.0, 60e-9)
    assert early < 5e-9


def test_fundamental_time_of_a_dead_ring_is_none():
    time = np.arange(0, 60e-9, 5e-12)
    flat = [np.full_like(time, 1.2 * (k % 2)) for k in range(32)]
    with pytest.raises(phases.DecodeError):
        phases.fundamental_time(time, flat, 0.6, 0.0, 60e-9)


def test_ring_frequency_rejects_a_harmonic_mode():
    time = np.arange(0, 40e-9, 2e-12)
    # three times the phase advance per node is the third harmonic mode
    waves = []
    for k in range(32):
        shifted = np.sin(2 * np.pi * 600e6 * time - 3 * np.pi * k / 16 + np.pi * k)
        waves.append(0.6 * (1 + np.tanh(8 * shifted)))
    with pytest.raises(phases.DecodeError):
        phases.ring_frequency(time, waves, 0.6, 5e-9, 40e-9)


def test_ring_frequency_rejects_swapped_stages():
    time = np.arange(0, 40e-9, 2e-12)
    waves = synthetic_ring(237e6, time)
    waves[3], waves[4] = waves[4], waves[3]
    with pytest.raises(phases.DecodeError):
        phases.ring_frequency(time, waves, 0.6, 5e-9, 40e-9)


def test_sample_instants_pair_each_fall_with_the_next_rise():
    time = np.linspace(0, 10e-9, 10001)
    # 500 MHz clock rising at 0, 2, 4 ns and falling at 1, 3, 5 ns
    clock = np.where((time % 2e-9) < 1e-9, 1.2, 0.0)
    falls, reads = phases.sample_instants(time, clock, 1.2, 2e-9, 3)
    assert np.allclose(falls, [3e-9, 5e-9, 7e-9], atol=2e-12)
    assert np.allclose(reads, [4e-9, 6e-9, 8e-9], atol=2e-12)
    with pytest.raises(phases.DecodeError):
        phases.sample_instants(time, clock, 1.2, 2e-9, 5)


def kicked(wave, time, at, vdd=1.2):
    """The wave pulled back below mid-supply for 40 ps from its rising crossing at."""
    dip = (time > at + 10e-12) & (time < at + 50e-12)
    return np.where(dip, 0.4 * vdd, wave)


def test_ring_frequency_counts_a_kicked_edge_once():
    time = np.arange(0, 40e-9, 2e-12)
    waves = synthetic_ring(37e6, time)
    first = phases.crossings(time, waves[5], 0.6, +1)
    edge = first[(first > 10e-9)][0]
    waves[5] = kicked(waves[5], time, edge)
    assert phases.crossings(time, waves[5], 0.6, +1).size == first.size + 1
    measured = phases.ring_frequency(time, waves, 0.6, 5e-9, 40e-9)
    assert measured == pytest.approx(37e6, rel=2e-3)


def test_single_edges_keeps_rises_a_period_apart():
    rises = np.array([1.0e-9, 1.04e-9, 3.3e-9, 3.31e-9, 5.6e-9])
    assert phases.single_edges(rises).tolist() == [1.0e-9, 3.3e-9, 5.6e-9]
    assert phases.single_edges(np.array([])).size == 0


def test_ring_frequency_still_rejects_a_wobbling_stopped_ring():
    time = np.arange(0, 20e-9, 2e-12)
    waves = [np.full_like(time, 1.2 * (k % 2)) for k in range(32)]
    # one node wobbles across mid-supply every 0.3 ns, the others stand still
    waves[7] = 0.6 + 0.2 * np.sin(2 * np.pi * time / 0.3e-9)
    with pytest.raises(phases.DecodeError):
        phases.ring_frequency(time, waves, 0.6, 2e-9, 20e-9)


@pytest.mark.parametrize("frequency", [90e6, 310e6])
def test_phase_at_advances_with_time(frequency):
    time = np.arange(0, 30e-9, 1e-12)
    waves = synthetic_ring(frequency, time)
    start = phases.phase_at(time, waves, 0.6, 12e-9)
    for codes in (0.25, 0.5, 3.7, 20.2):
        later = phases.phase_at(time, waves, 0.6, 12e-9 + codes / (32 * frequency))
        assert (later - start) % 32 == pytest.approx(codes, abs=0.03)


def test_phase_at_reads_the_sampled_word():
    time = np.arange(0, 30e-9, 1e-12)
    waves = synthetic_ring(200e6, time)
    for instant in np.arange(10.01e-9, 15e-9, 0.137e-9):
        read = phases.phase_at(time, waves, 0.6, instant)
        word = [int(np.interp(instant, time, waves[k]) > 0.6) for k in range(16)]
        assert int(read) == phases.phase(word)


def test_phase_at_refuses_a_reversed_ring():
    time = np.arange(0, 30e-9, 1e-12)
    reversed_waves = [wave[::-1] for wave in synthetic_ring(200e6, time)]
    with pytest.raises(phases.DecodeError):
        phases.phase_at(time, reversed_waves, 0.6, 12.01e-9)


def test_phase_at_needs_events_on_both_sides():
    time = np.arange(0, 30e-9, 1e-12)
    waves = synthetic_ring(200e6, time)
    with pytest.raises(phases.DecodeError):
        phases.phase_at(time, waves, 0.6, 29.99e-9, window=1e-9)
    with pytest.raises(phases.DecodeError):
        phases.phase_at(time, [np.zeros_like(time)] * 32, 0.6, 12e-9)


def level_record(level, phases_a, phases_b):
    """Clock, input and sampler waves that hold the given phases from 1 ns on, 2 ns apart."""
    time = np.arange(0, 2e-9 * (len(phases_a) + 2), 10e-12)
    clock = np.where((time % 2e-9) < 1e-9, 1.2, 0.0)
    vin = np.full_like(time, level)
    slot = np.clip(((time - 1e-9) // 2e-9).astype(int), 0, len(phases_a) - 1)
    qa = [np.array([1.2 * phases.word_for_phase(phases_a[k])[i] for k in slot]) for i in range(16)]
    qb = [np.array([1.2 * phases.word_for_phase(phases_b[k])[i] for k in slot]) for i in range(16)]
    return time, clock, vin, qa, qb


def test_level_phases_reads_each_ring():
    ring_a, ring_b = [3, 10, 17, 24, 31], [5, 9, 13, 17, 21]
    time, clock, vin, qa, qb = level_record(0.2, ring_a, ring_b)
    phase_a, phase_b, unsettled = phases.level_phases(time, clock, vin, qa, qb, 1.2, 0.2, 0.5e-9, 4, 0.01)
    assert phase_a == ring_a[:4]
    assert phase_b == ring_b[:4]
    assert unsettled == 0
    assert phases.output_codes(phase_a, phase_b).tolist() == [3, 3, 3]


def test_level_phases_refuses_another_input():
    time, clock, vin, qa, qb = level_record(-0.2, [3, 10, 17, 24], [5, 9, 13, 17])
    with pytest.raises(phases.DecodeError):
        phases.level_phases(time, clock, vin, qa, qb, 1.2, 0.2, 0.5e-9, 3, 0.01)
    with pytest.raises(phases.DecodeError):
        phases.level_phases(time, clock, vin, qa, qb, 1.2, -0.2, 0.5e-9, 40, 0.01)


# OVERLOAD RULE
def test_output_codes_clamp_towards_the_faster_ring():
    # ring A advances 20, 2 then 10; ring B 10, 12 then 3
    codes = phases.output_codes([0, 20, 22, 0], [0, 10, 22, 25])
    assert list(codes) == [10, -31, 31]


def test_output_codes_clamp_in_both_orders_and_equal():
    assert list(phases.output_codes([0, 3], [0, 20])) == [-31]
    assert list(phases.output_codes([0, 20], [0, 3])) == [31]
    assert list(phases.output_codes([0, 2], [0, 2])) == [0]
    assert list(phases.output_codes([0, 4], [0, 30])) == [-26]
