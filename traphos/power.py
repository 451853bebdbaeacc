import numpy as np

from traphos import phases, rawfile

# Sources counted, each with the node it drives. The vdrive source feeds the kit
# buffers and the encoder's input loads, which are not the macro's, so it is left out.
SOURCES = (("vdd", "vdd"), ("vddh", "vddh"), ("vbias", "vbias"))


class PowerError(ValueError):
    pass


def supply_power(data, sources=SOURCES):
    """Power in W delivered by the sources at every time point.

    ngspice reads a source's current as flowing into its positive terminal, so a
    source that delivers power shows a negative current.
    """
    total = np.zeros_like(data["time"], dtype=float)
    for source, node in sources:
        current = data.get(f"i({source})")
        if current is None:
            raise PowerError(f"no vector i({source}) in the record")
        try:
            volts = rawfile.voltage(data, node)
        except rawfile.RawFileError as error:
            raise PowerError(str(error)) from error
        total -= volts * current
    return total


def average(time, wave, start, stop):
    """Time average of wave over [start, stop], interpolated at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise PowerError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record "
                         f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inside = (time > start) & (time < stop)
    stamps = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]])
    return float(np.trapezoid(values, stamps) / (stop - start))


def clock_window(rises, start, end, periods):
    """Span of the given number of clock periods from the first rising edge at or
    after start. PowerError unless it ends by end."""
    later = rises[rises >= start]
    if later.size < periods + 1:
        raise PowerError(f"{later.size} rising clock edges after {start * 1e9:.1f} ns, {periods + 1} needed")
    window = (float(later[0]), float(later[periods]))
    if window[1] > end:
        raise PowerError(f"{periods} clock periods from {start * 1e9:.1f} ns end at {window[1] * 1e9:.3f} ns, "
                         f"after the hold ends at {end * 1e9:.1f} ns")
    return window


def hold_powers(data, holds, periods, tolerance=0.01):
    """Average power in W over a window of whole clock periods in each hold.

    holds lists (input level in V, window start in s, hold end in s). The window is
    counted from rising clock edges at VDD/2, and the differential input averaged
    over it must read the level within tolerance (V). Returns (level, power,
    window) for each hold.
    """
    try:
        time = data["time"]
        vdd = float(np.median(rawfile.voltage(data, "vdd")))
        clock = rawfile.voltage(data, "clk")
        vin = rawfile.voltage(data, "inp") - rawfile.voltage(data, "inn")
        rises = phases.crossings(time, clock, vdd / 2, +1)
    except KeyError as error:
        raise PowerError(f"no vector {error} in the record") from error
    except (rawfile.RawFileError, phases.DecodeError) as error:
        raise PowerError(str(error)) from error
    power = supply_power(data)

    found = []
    for level, start, end in holds:
        window = clock_window(rises, start, end, periods)
        applied = average(time, vin, *window)
        if abs(applied - level) > tolerance:
            raise PowerError(f"input reads {applied:.4f} V where {level} V was applied")
        found.append((level, average(time, power, *window), window))
    return found
