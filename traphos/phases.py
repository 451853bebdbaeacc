import numpy as np

# Stage 15 drives stage 0 with p and n crossed. Along the loop P0..P15, N0..N15 the
# word y_k xor (k mod 2) holds one 1-to-0 boundary, and its position (the last 1) is
# the ring phase, which advances by one every stage delay.
STAGES = 16
CODES = 2 * STAGES


class DecodeError(ValueError):
    pass


def loop_names(prefix_p, prefix_n):
    """Node names in single-ended loop order."""
    return [f"{prefix_p}{i}" for i in range(STAGES)] + [f"{prefix_n}{i}" for i in range(STAGES)]


def crossings(time, wave, level, direction=+1):
    """Interpolated times where wave crosses level upward (+1) or downward (-1)."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    if time.shape != wave.shape or time.size < 2:
        raise DecodeError("time and wave must be equal arrays of two points or more")
    before, after = wave[:-1], wave[1:]
    if direction > 0:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


# A node cannot rise twice within one period of the fastest ring (2.2 ns at 450 MHz).
# The clocked sampler inputs kick a slow edge of a starved ring back across mid-supply
# for a few tens of ps, so a second rise that soon is the same edge.
SAME_EDGE = 0.5e-9


def single_edges(found):
    """Rising crossings with every re-crossing of the same edge dropped."""
    kept = []
    for crossing in found:
        if not kept or crossing - kept[-1] >= SAME_EDGE:
            kept.append(crossing)
    return np.array(kept, dtype=float)


def rising_events(time, loop_waves, level, start, stop, nodes=False):
    """Sorted rising crossings of all loop nodes inside [start, stop].

    With nodes=True the loop index of the node behind each crossing is returned too.
    """
    if len(loop_waves) != CODES:
        raise DecodeError(f"{len(loop_waves)} loop nodes, {CODES} expected")
    times, owners = [], []
    for index, wave in enumerate(loop_waves):
        found = single_edges(crossings(time, wave, level, +1))
        found = found[(found >= start) & (found <= stop)]
        times.append(found)
        owners.append(np.full(found.size, index))
    times = np.concatenate(times)
    owners = np.concatenate(owners)
    order = np.argsort(times, kind="stable")
    if nodes:
        return times[order], owners[order]
    return times[order]


def ring_frequency(time, loop_waves, level, start, stop):
    """Ring frequency in Hz from the rising crossings of all 32 loop nodes.

    Exactly one loop node rises every stage delay, and in the fundamental mode it is
    the next stage each time, so the rising events come at 32 times the ring
    frequency. The rate is the least-squares slope of the event count against
    time. A window with events out of stage order (a harmonic mode, or a stopped
    ring wobbling across the threshold) raises DecodeError.
    """
    events, owners = rising_events(time, loop_waves, level, start, stop, nodes=True)
    if events.size < 3:
        raise DecodeError(f"only {events.size} crossings between {start:g} and {stop:g} s")
    steps = np.mod(np.diff(owners), STAGES)
    if np.any(steps != 1):
        raise DecodeError(f"{np.count_nonzero(steps != 1)} crossings out of stage order between {start:g} and {stop:g} s")
    index = np.arange(events.size)
    slope = np.polyfit(events, index, 1)[0]
    return slope / CODES


def loop_levels(loop_values, level):
    """Logic levels of the loop nodes at one instant."""
    return (np.asarray(loop_values, dtype=float) > level).astype(int)


def boundary_count(loop_bits):
    """Number of boundaries in w around the 32-node loop: 2 in the fundamental mode."""
    bits = np.asarray(loop_bits, dtype=int)
    if bits.size != CODES:
        raise DecodeError(f"{bits.size} loop bits, {CODES} expected")
    w = bits ^ (np.arange(CODES) % 2)
    return int(np.count_nonzero(w != np.roll(w, -1)))


def thermometer(q_bits):
    """32-bit circular word z from one ring's 16 sampler bits."""
    q = np.asarray(q_bits, dtype=int)
    if q.size != STAGES or not np.all((q == 0) | (q == 1)):
        raise DecodeError(f"sampler word must be {STAGES} bits of 0 or 1")
    half = q ^ (np.arange(STAGES) % 2)
    return np.concatenate([half, 1 - half])


def majority(z):
    """Circular three-input majority, which removes single bubbles."""
    z = np.asarray(z, dtype=int)
    return ((np.roll(z, 1) + z + np.roll(z, -1)) >= 2).astype(int)


def boundary(z):
    """Position of the last 1 before the single 1-to-0 boundary of a circular word."""
    falls = np.nonzero((z == 1) & (np.roll(z, -1) == 0))[0]
    if falls.size != 1:
        raise DecodeError(f"{falls.size} boundaries in {''.join(map(str, z))}")
    return int(falls[0])


def phase(q_bits):
    """Ring phase 0..31 from 16 sampler bits, after bubble correction."""
    return boundary(majority(thermometer(q_bits)))


def phase_at(time, loop_waves, level, instant, window=3e-9):
    """Ring phase in codes at instant, 0 up to 32, with the share of the present code
    already run.

    The code is read from the loop's levels halfway between the rising events on
    either side of instant, and the share is the time since the earlier event over
    the time between the two. The code one event earlier must be one less, or the
    ring is not running forward in its fundamental mode and DecodeError is raised.
    """
    events = rising_events(time, loop_waves, level, instant - window, instant + window)
    before, after = events[events <= instant], events[events > instant]
    if before.size < 2 or not after.size:
        raise DecodeError(f"too few rising events within {window:g} s of {instant:g} s")

    def code(moment):
        values = [np.interp(moment, time, wave) for wave in loop_waves]
        return boundary(majority(loop_levels(values, level) ^ (np.arange(CODES) % 2)))

    present = code(0.5 * (before[-1] + after[0]))
    if code(0.5 * (before[-2] + before[-1])) != (present - 1) % CODES:
        raise DecodeError(f"the ring does not advance one code at the event before {instant:g} s")
    return float(present + (instant - before[-1]) / (after[0] - before[-1]))


def word_for_phase(position):
    """Sampler bits of a ring whose phase is position (the inverse of phase)."""
    k = np.arange(CODES)
    w = ((position - k) % CODES < STAGES).astype(int)
    return w[:STAGES] ^ (np.arange(STAGES) % 2)


def advances(phases):
    """First difference of the phases, modulo 32."""
    phases = np.asarray(phases, dtype=int)
    return np.mod(np.diff(phases), CODES)


# A ring that advances this many codes or fewer in a sample is overloaded, as in the encoder.
OVERLOAD_CODES = 3
FULL_CODE = 31


def output_codes(phases_a, phases_b):
    """Output code per sample: ring A's advance less ring B's.

    Where either ring advances OVERLOAD_CODES or fewer, the code goes to FULL_CODE
    towards the faster ring, or to 0 when both advance equally.
    """
    if len(phases_a) != len(phases_b):
        raise DecodeError("the two rings have different sample counts")
    advance_a, advance_b = advances(phases_a), advances(phases_b)
    difference = advance_a - advance_b
    overload = (advance_a <= OVERLOAD_CODES) | (advance_b <= OVERLOAD_CODES)
    return np.where(overload, FULL_CODE * np.sign(difference), difference)


def sample_instants(time, clock, vdd, first, count):
    """Falling clock edges from first on, and the rising edge after each.

    The samplers take the ring on a falling edge and the encoder reads them on the
    next rising edge. Returns count pairs, or raises DecodeError if the record holds
    fewer.
    """
    falls = crossings(time, clock, vdd / 2, -1)
    rises = crossings(time, clock, vdd / 2, +1)
    falls = falls[falls >= first]
    falls = falls[falls < rises[-1]][:count] if rises.size else falls[:0]
    if falls.size < count:
        raise DecodeError(f"{falls.size} sampling edges with a read edge after {first:g} s, {count} needed")
    reads = rises[np.searchsorted(rises, falls, side="right")]
    return falls, reads


def sample_bits(time, waves, instants, vdd):
    """Sampler outputs at the given instants, as bits.

    Returns the bits (instants x outputs) and the count of values that sat between
    10% and 90% of vdd, which are taken as unsettled.
    """
    table = np.array([np.interp(instants, time, wave) for wave in waves]).T
    unsettled = int(np.count_nonzero((table > 0.1 * vdd) & (table < 0.9 * vdd)))
    return (table > 0.5 * vdd).astype(int), unsettled


def level_phases(time, clock, vin, qa, qb, vdd, level, first, count, tolerance):
    """Both rings' phases at count falling edges from first on, and the number of
    unsettled sampler bits. DecodeError unless the input there reads level within
    tolerance (V)."""
    _, reads = sample_instants(time, clock, vdd, first, count)
    applied = float(np.mean(np.interp(reads, time, vin)))
    if abs(applied - level) > tolerance:
        raise DecodeError(f"input reads {applied:.4f} V where {level} V was applied")
    bits_a, unsettled_a = sample_bits(time, qa, reads, vdd)
    bits_b, unsettled_b = sample_bits(time, qb, reads, vdd)
    return [phase(word) for word in bits_a], [phase(word) for word in bits_b], unsettled_a + unsettled_b


def fundamental_time(time, loop_waves, level, enable, stop, tolerance=0.02, tail=8e-9):
    """Time after enable from which the ring stays in its fundamental mode within
    tolerance of its settled frequency, up to stop. None if it never does.

    The settled frequency is taken over the last tail of the window. Each period
    is the span of 32 rising events, and it counts as good when its frequency is
    within tolerance and the loop shows exactly two boundaries throughout it. The
    figure is the end of the first good period after which every period is good.
    """
    settled = ring_frequency(time, loop_waves, level, stop - tail, stop)
    events = rising_events(time, loop_waves, level, enable, stop)
    if events.size <= CODES:
        return None
    inside = (time >= enable) & (time <= stop)
    levels = (np.array([wave[inside] for wave in loop_waves]) > level).astype(int)
    w = levels ^ (np.arange(CODES) % 2)[:, None]
    counts = np.count_nonzero(w != np.roll(w, -1, axis=0), axis=0)
    stamps = time[inside]

    good = []
    for first, last in zip(events[:-CODES], events[CODES:]):
        frequency = 1.0 / (last - first)
        span = (stamps >= first) & (stamps <= last)
        good.append(abs(frequency / settled - 1) <= tolerance and np.all(counts[span] == 2))
    good = np.array(good)
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    first_good = 0 if bad.size == 0 else bad[-1] + 1
    return float(events[first_good + CODES] - enable)
