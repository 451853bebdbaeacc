import pathlib

import numpy as np
import scipy.fft


class NoiseError(ValueError):
    pass


def read_density(path):
    """Frequency (Hz) and noise density (per root Hz) from ngspice wrdata columns."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from error
    if table.shape[1] < 2 or table.shape[0] < 2:
        raise NoiseError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    frequency, density = table[:, 0], np.abs(table[:, 1])
    if not (np.all(np.isfinite(table[:, :2])) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise NoiseError(f"{path}: frequencies must be positive and rising, and every value finite")
    return frequency, density


def band_rms(frequency, density, low, high):
    """RMS over [low, high] of a density given at log-spaced points, interpolated in log-log."""
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))


def shaped(frequency, density, count, rate, rng):
    """count samples at rate whose one-sided density follows the given points.

    Below the first point and above the last the end values hold, and DC is left out.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size != density.size or frequency.size < 2 or np.any(density < 0):
        raise NoiseError("need two or more points of non-negative density")
    bins = scipy.fft.rfftfreq(count, 1 / rate)
    power = np.zeros(bins.size)
    inside = bins > 0
    power[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    white = scipy.fft.rfft(rng.standard_normal(count))
    return scipy.fft.irfft(white * np.sqrt(power * rate / 2), count)


def own_density(first, second, shared):
    """The larger of two paths' densities with a shared part taken out in power."""
    first, second, shared = (np.asarray(values, dtype=float) for values in (first, second, shared))
    if not (first.shape == second.shape == shared.shape):
        raise NoiseError("densities of different lengths")
    return np.sqrt(np.maximum(np.maximum(first, second) ** 2 - shared ** 2, 0))


def transition_band(frequency):
    """Lowest frequency (Hz) of a stage's noise at its switching point that counts as
    jitter, for a 16-stage ring at frequency.

    Above the output pole the noise current i_n on the node capacitance C gives
    S_i / (2 pi f C)^2, which integrated from f_low up is S_i / (4 pi^2 C^2 f_low). The
    charge that i_n leaves on C over one stage delay t_d = 1 / (32 f) has the variance
    S_i t_d / 2, so the two agree at f_low = 1 / (2 pi^2 t_d). Below it the noise stands
    for the stage's current drifting over many transitions, which the ring feels as
    frequency noise, not jitter.
    """
    if not frequency > 0:
        raise NoiseError("need a positive ring frequency")
    return 32 * frequency / (2 * np.pi ** 2)


def crossing_slews(time, waves, level, start, stop):
    """Slope (V/s, signed) of every crossing of level inside [start, stop], over all waves.

    Each slope is that of the time step that holds the crossing. Every wave must cross
    both ways inside the window, so a stopped node fails.
    """
    time = np.asarray(time, dtype=float)
    slopes = []
    for index, wave in enumerate(waves):
        wave = np.asarray(wave, dtype=float) - level
        if wave.shape != time.shape or time.size < 2 or not np.all(np.isfinite(wave)):
            raise NoiseError(f"wave {index} must be finite and as long as the time")
        below = wave < 0
        steps = np.nonzero(below[:-1] != below[1:])[0]
        steps = steps[(time[steps] >= start) & (time[steps + 1] <= stop)]
        found = (wave[steps + 1] - wave[steps]) / (time[steps + 1] - time[steps])
        if not (np.any(found > 0) and np.any(found < 0)):
            raise NoiseError(f"wave {index} does not cross {level:g} V both ways between {start:g} and {stop:g} s")
        slopes.append(found)
    if not slopes:
        raise NoiseError("no waves")
    return np.concatenate(slopes)


def effective_slew(slopes):
    """The slew (V/s) that gives the mean jitter power of transitions at these slopes.

    A noise voltage v on an edge of slope s moves it by v / s, so the powers average
    as 1 / s^2.
    """
    slopes = np.abs(np.asarray(slopes, dtype=float))
    if slopes.size == 0 or not np.all(np.isfinite(slopes)) or np.any(slopes == 0):
        raise NoiseError("need finite, non-zero slopes")
    return float(1 / np.sqrt(np.mean(1 / slopes ** 2)))


def ring_jitter(stage_rms, slew, frequency, rate):
    """Jitter of one transition (s) and the ring's phase noise over one sample (cycles).

    A transition's jitter is the stage's noise over the slew of the ring's nodes, and
    32 f / rate transitions of independent jitter fall in one sample.
    """
    if not (stage_rms >= 0 and slew > 0 and frequency > 0 and rate > 0):
        raise NoiseError("need a non-negative noise voltage and positive slew, frequency and rate")
    transition = stage_rms / slew
    return transition, float(np.sqrt(32 * frequency / rate) * transition * frequency)


SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


def spice_number(text):
    """Value of a SPICE number such as 1.2e-15, 10f or 3.3meg (units after the suffix ignored)."""
    text = text.lower()
    head = text.rstrip("abcdefghijklmnopqrstuvwxyz")
    letters = text[len(head):]
    scale = next((value for suffix, value in SCALES if letters.startswith(suffix)), 1.0)
    try:
        value = float(head) * scale
    except ValueError as error:
        raise NoiseError(f"not a number: {text}") from error
    if not np.isfinite(value):
        raise NoiseError(f"not a finite number: {text}")
    return value


def node_wiring(path, cell, nodes):
    """Wiring capacitance (F) on each of the given ports of one subcircuit in a netlist.

    Plain capacitors and the kit's cparasitic count, each on both of its nets, so a
    coupling capacitor loads both of its nodes. A port with no capacitor reads zero,
    as in a schematic.
    """
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: {error}") from error
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    totals = {node.lower(): 0.0 for node in nodes}
    inside = False
    for line in joined:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            continue
        if key.startswith(".ends"):
            if inside:
                return totals
            continue
        if not inside:
            continue
        if key.startswith("c") and len(words) >= 4:
            value = spice_number(words[3].split("=")[-1])
        elif key.startswith("x") and any(word.lower() == "cparasitic" for word in words[3:]):
            given = [word.split("=", 1)[1] for word in words if word.lower().startswith("c=")]
            if len(given) != 1:
                raise NoiseError(f"{path}: {line.strip()} gives no single c=")
            value = spice_number(given[0])
        else:
            continue
        for net in {words[1].lower(), words[2].lower()}:
            if net in totals:
                totals[net] += value
    raise NoiseError(f"{path}: no subcircuit {cell}" if not inside else f"{path}: {cell} has no .ends")
