import pathlib
import subprocess

import numpy as np

from traphos import phases

ROOT = pathlib.Path(__file__).resolve().parents[1]
# Time constant of the ring bias pole. A ring that a step speeds up from low current
# settles over about 10 ns (design notes, Design failures, Ring), about three time constants.
POLE_NS = 3.3
# traphos_decode.sv has no timescale, because the encoder bench builds it with the RTL.
# It takes the model's by following traphos_model.sv.
SOURCES = [ROOT / "model" / "traphos_model.sv", ROOT / "model" / "traphos_decode.sv", ROOT / "model" / "model_bench.sv"]


class ModelError(ValueError):
    pass


def build(run, pole_ns):
    """Compile the model and its bench with Verilator into the run folder."""
    run = pathlib.Path(run)
    objects = run / "model_obj"
    command = [
        "verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal",
        f"-DPOLE_NS={pole_ns:.6g}", "--top-module", "model_bench", "-Mdir", str(objects),
    ] + [str(source) for source in SOURCES]
    with open(run / "verilator.log", "w") as log:
        job = subprocess.run(command, cwd=run, stdout=log, stderr=subprocess.STDOUT)
    binary = objects / "Vmodel_bench"
    if job.returncode != 0 or not binary.exists():
        raise ModelError(f"Verilator failed, see {run / 'verilator.log'}")
    return binary


def simulate(binary, run, name, curves, samples, tone=None, pwl=None, noise=None, start=None):
    """Run the model bench and return its record (sampling edge, QA, QB, CODE and the
    running count of multi-boundary words).

    start, if given, is (time in s, ring A phase, ring B phase in cycles): the bench
    sets both rings to those phases at that time.
    """
    run = pathlib.Path(run)
    out = run / f"{name}.txt"
    arguments = [str(binary), f"+curves={curves}", f"+samples={samples}", f"+out={out}"]
    if tone is not None:
        arguments.append("+tone=" + ",".join(f"{value:.12g}" for value in tone))
    elif pwl is not None:
        stimulus = run / f"{name}_pwl.txt"
        np.savetxt(stimulus, np.asarray(pwl, dtype=float), fmt="%.9e")
        arguments.append(f"+pwl={stimulus}")
    else:
        raise ModelError("the model needs a tone or a PWL input")
    if noise is not None:
        arguments.append(f"+noise={noise}")
    if start is not None:
        arguments.append("+start=" + ",".join(f"{value:.12g}" for value in start))
    with open(run / f"{name}.log", "w") as log:
        job = subprocess.run(arguments, cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if job.returncode != 0:
        raise ModelError(f"the model failed on {name}, see {run / (name + '.log')}")
    return read_record(out, samples)


def read_record(path, samples):
    """Rows of a model record, refused if any row is garbled or rows are missing."""
    times, words_a, words_b, codes, counts = [], [], [], [], []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        parts = line.split()
        try:
            if len(parts) != 5:
                raise ValueError
            times.append(float(parts[0]))
            words_a.append(int(parts[1], 16))
            words_b.append(int(parts[2], 16))
            codes.append(int(parts[3]))
            counts.append(int(parts[4]))
        except ValueError:
            raise ModelError(f"{path}: unreadable row {number}: {line!r}") from None
    if len(times) != samples:
        raise ModelError(f"{path}: {len(times)} rows where {samples} were written")
    if any(later < earlier for earlier, later in zip(counts, counts[1:])):
        raise ModelError(f"{path}: the count of multi-boundary words falls")
    return np.array(times), np.array(words_a), np.array(words_b), np.array(codes), np.array(counts)


def multi_boundary_words(record):
    """Ring words that the model's decode read with more than one boundary over the run."""
    return int(record[4][-1])


def bits(word):
    return [(word >> i) & 1 for i in range(phases.STAGES)]


def codes_from(record, first, count):
    """count output codes from the sampling edges at or after first, decoded by the
    Python decoder. Refused where the model's own CODE differs from it."""
    times, words_a, words_b, model_codes = record[:4]
    chosen = np.nonzero(times >= first)[0][:count + 1]
    if chosen.size < count + 1:
        raise ModelError(f"{chosen.size} sampling edges after {first:g} s, {count + 1} needed")
    phase_a = [phases.phase(bits(words_a[k])) for k in chosen]
    phase_b = [phases.phase(bits(words_b[k])) for k in chosen]
    codes = phases.output_codes(phase_a, phase_b)
    if np.any(codes != model_codes[chosen[1:]]):
        raise ModelError("the model's CODE differs from the Python decoder")
    return codes
