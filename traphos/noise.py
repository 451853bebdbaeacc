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


def ring_jitter(stage_rms, vdd, frequency, rate):
    """Jitter of one transition (s) and the ring's phase noise over one sample (cycles).

    A stage's output slews at about 16 VDD f, and 32 f / rate transitions of
    independent jitter fall in one sample.
    """
    if not (stage_rms >= 0 and vdd > 0 and frequency > 0 and rate > 0):
        raise NoiseError("need a non-negative noise voltage and positive supply, frequency and rate")
    transition = stage_rms / (16 * vdd * frequency)
    return transition, float(np.sqrt(32 * frequency / rate) * transition * frequency)
