#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from traphos import curves, model, noise, phases, rawfile, spectrum  # noqa: E402

SAMPLE_RATE = 500e6
FULL_SCALE = 0.4
IN_RANGE = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
BEYOND = [0.8, 2.0, -0.8, -2.0]
CURVE_SEGMENT = [curves.MODEL_SEGMENT] * len(IN_RANGE) + [curves.SEGMENT] * len(BEYOND)
CURVE_SETTLE = [curves.MODEL_SETTLE] * len(IN_RANGE) + [curves.SETTLE] * len(BEYOND)

# TONES
# 16384 samples with the tone in bin 127 (3.88 MHz), after 512 samples that let the
# bias pole and the start-up from the preset settle.
RECORD = 16384
WARM_UP = 512
TONE_BIN = 127
BAND_BINS = int(15.6e6 / SAMPLE_RATE * RECORD)

# CONVERT STIMULUS, AS IN benches/convert.sp
CONVERT_FIRST = 24.5e-9
CONVERT_SAMPLES = 128
CONVERT_FREQUENCY = 3.90625e6
CONVERT_DELAY = 25e-9


# START STATE
# The transistor rings leave their preset and settle into the fundamental mode some
# 15 ns after EN rises, so the model takes their phases from a short run of convert's
# own deck and is set to them 0.99 ns before the first sampling edge.
START_SET = 24.01e-9
START_STOP = 26.6e-9

NOISE_DECK = """* Traphos model noise, transconductor, ring bias and one ring stage
.include {header}
.include {netlist}
.include {root}/build/xschem/vco_bias.spice
.include {root}/build/xschem/vco_stage.spice
.include {root}/benches/sampler_input.spice

* SUPPLIES AND BIAS CURRENT
vdd vdd 0 {{vdd}}
vddh vddh 0 {{vddh}}
vbias vbias 0 {{vddh}}
ibias vbias ibias dc 10u
rbias vbias ibias 10meg
ven en 0 {{vdd}}

* DIFFERENTIAL INPUT FROM ONE SOURCE, 200 OHM PER SIDE
vcm cm 0 1.0
vdiff d 0 dc 0 ac 1
einp sourcep cm d 0 0.5
einn sourcen cm d 0 -0.5
rinp sourcep inp 200
rinn sourcen inn 200

* TRANSCONDUCTOR INTO BOTH RING BIASES
* Each bias input current is sensed by a 0 V source and copied to a node at 1 V per A.
xgm vddh 0 inp inn ibias ia ib ka kb gm
vsensea ia cta 0
vsenseb ib ctb 0
hcopya copya 0 vsensea 1
hcopyb copyb 0 vsenseb 1
xbiasa vdd 0 cta ka en vbpa vbna prea preba vco_bias
xbiasb vdd 0 ctb kb en vbpb vbnb preb prebb vco_bias

* ONE STAGE AT ITS SWITCHING POINT
* Each output feeds its own input through 1 Gohm with 1 F to ground, so the stage sits
* where input equals output and its input is still at noise frequencies. Its bias comes
* from ring A's bias through the same filter, so that the bias noise, which the bias
* rows already carry, is not counted again in the jitter.
rfiltp vbpa vbps 1g
cfiltp vbps 0 1
rfiltn vbna vbns 1g
cfiltn vbns 0 1
xstage vdd 0 vbps vbns sinp sinn soutp soutn prea preba vco_stage
rfbp soutp sinp 1g
rfbn soutn sinn 1g
cholp sinp 0 1
choln sinn 0 1

* A RING NODE'S LOAD ON EACH OUTPUT
* The next stage's inputs, a sampler input and the mean wiring of the ring's loop nodes.
* The next stage's outputs carry a sampler input and the wiring too, so that its gain,
* and with it the Miller part of its input load, is that of a loaded stage. The sampler
* clocks are held low, the lighter of their two states, which reads 2% more stage noise
* than clocks held high.
xnext vdd 0 vbps vbns soutn soutp nextp nextn prea preba vco_stage
xsamplep soutp 0 vdd 0 sampler_input
xsamplen soutn 0 vdd 0 sampler_input
xsamplenextp nextp 0 vdd 0 sampler_input
xsamplenextn nextn 0 vdd 0 sampler_input
{wiring}

* ngspice has no noise analysis with KLU, which the header selects.
.options sparse
.control
set num_threads=1
noise v(copya, copyb) vdiff dec 10 1k 10g
setplot noise1
wrdata noise_gm.txt inoise_spectrum
noise v(vbpa) vdiff dec 10 1k 10g
setplot noise3
wrdata noise_vbp.txt inoise_spectrum
noise v(vbna) vdiff dec 10 1k 10g
setplot noise5
wrdata noise_vbn.txt inoise_spectrum
noise v(soutp) vdiff dec 10 1k 10g
setplot noise7
wrdata noise_stage.txt onoise_spectrum
rusage time
.endc
.end
"""
NOISE_ROWS = WARM_UP + RECORD + 2
BAND = 15.6e6


def noise_terms(run, slew, frequency):
    """Noise rows for the model from the .noise runs, and the estimates they carry.

    The transconductor's differential noise enters both rings as input. Each ring's
    bias adds its own input-referred noise, the larger of its VBP and VBN paths with
    the transconductor's share taken out. One stage's output noise at its switching
    point, above the transition band and under a ring node's load, over the slew of the
    running ring's nodes gives the jitter of each transition, and the transitions of a
    sample add up as a random walk of the phase. The stage's bias is filtered, so its
    noise is the stage's own.
    """
    loop = [name.upper() for name in phases.loop_names("p", "n")]
    wiring = np.array(list(noise.node_wiring(os.environ["SIGNOFF_NETLIST"], "ring", loop).values()))
    load = float(np.mean(wiring))
    print(f"note: wiring on the ring's loop nodes {wiring.min() * 1e15:.1f} to {wiring.max() * 1e15:.1f} fF, {load * 1e15:.2f} fF on the noise deck's nodes")
    if load > 0:
        wires = "\n".join(f"cwire{node} {node} 0 {load:.4e}" for node in ("soutp", "soutn", "nextp", "nextn"))
    else:
        wires = "* The ring in this run carries no wiring."
    deck = NOISE_DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, wiring=wires)
    curves.simulate(run, "noise", deck)
    gm_f, gm_density = noise.read_density(run / "noise_gm.txt")
    vbp_f, vbp_density = noise.read_density(run / "noise_vbp.txt")
    vbn_f, vbn_density = noise.read_density(run / "noise_vbn.txt")
    stage_f, stage_density = noise.read_density(run / "noise_stage.txt")
    if not (np.array_equal(gm_f, vbp_f) and np.array_equal(gm_f, vbn_f)):
        raise noise.NoiseError("the .noise runs have different frequency points")
    bias_density = noise.own_density(vbp_density, vbn_density, gm_density)
    # Only the stage noise above the transition band is jitter. Below it the stage's own
    # current drifts, and the ring averages that over its 32 edges (design notes,
    # Stage jitter).
    stage_rms = noise.band_rms(stage_f, stage_density, noise.transition_band(frequency), stage_f[-1])
    print(f"note: stage noise over the whole band {noise.band_rms(stage_f, stage_density, stage_f[0], stage_f[-1]) * 1e3:.4f} mV")
    transition_jitter, sample_jitter = noise.ring_jitter(stage_rms, slew, frequency, SAMPLE_RATE)

    rows = np.column_stack([
        noise.shaped(gm_f, gm_density, NOISE_ROWS, SAMPLE_RATE, np.random.default_rng(11)),
        noise.shaped(gm_f, bias_density, NOISE_ROWS, SAMPLE_RATE, np.random.default_rng(12)),
        noise.shaped(gm_f, bias_density, NOISE_ROWS, SAMPLE_RATE, np.random.default_rng(13)),
        sample_jitter * np.random.default_rng(14).standard_normal(NOISE_ROWS),
        sample_jitter * np.random.default_rng(15).standard_normal(NOISE_ROWS),
    ])
    path = run / "noise_rows.txt"
    with open(path, "w") as handle:
        handle.write(f"{NOISE_ROWS}\n")
        np.savetxt(handle, rows, fmt="%.6e")

    low = SAMPLE_RATE / RECORD
    print("note: the noise figures below are estimates from .noise with flicker, and snr_db and sndr_db carry them")
    print(f"noise_estimate_gm_uv = {noise.band_rms(gm_f, gm_density, low, BAND) * 1e6:.3f}")
    print(f"noise_estimate_bias_uv = {noise.band_rms(gm_f, bias_density, low, BAND) * 1e6:.3f}")
    print(f"noise_estimate_stage_mv = {stage_rms * 1e3:.4f}")
    print(f"noise_estimate_slew_v_per_ns = {slew * 1e-9:.4f}")
    print(f"noise_estimate_jitter_fs = {transition_jitter * 1e15:.3f}")
    return path


def loop_slew(raw_path, levels):
    """Slew (V/s) of both rings' loop nodes at zero input, read from the curve run at
    mid-supply, as noise.effective_slew takes it."""
    data = rawfile.read_raw(raw_path)
    time = data["time"]
    vdd = float(np.median(rawfile.voltage(data, "vdd")))
    start, stop = curves.windows(levels, segment=CURVE_SEGMENT, settle=CURVE_SETTLE)[levels.index(0.0)]
    waves = [rawfile.voltage(data, name) for name in phases.loop_names("pa", "na") + phases.loop_names("pb", "nb")]
    slopes = noise.crossing_slews(time, waves, vdd / 2, start, stop)
    rising, falling = slopes[slopes > 0], -slopes[slopes < 0]
    print(f"note: loop node slew at 0 V, median {np.median(rising) * 1e-9:.3f} V/ns rising ({rising.size} edges), "
          f"{np.median(falling) * 1e-9:.3f} V/ns falling ({falling.size} edges)")
    return noise.effective_slew(slopes)


def start_state(run):
    """Both rings' phases (cycles) for the model at START_SET, from convert's deck run
    up to its first sample.

    The samplers take the rings when their CKM leaf falls, some time after CLK falls at
    the pin, so each ring's phase is read that much after START_SET. The whole code
    read at the first sampling edge must agree with the word its samplers hold.
    """
    deck = curves.bench_deck("convert.sp")
    lines = deck[:next(k for k, line in enumerate(deck) if line.startswith(".control"))]
    loops = {ring: [f"xdut.{name}" for name in phases.loop_names(f"p{ring}", f"n{ring}")] for ring in "ab"}
    outputs = [f"q{ring}{i}" for ring in "ab" for i in range(phases.STAGES)]
    saved = ["clk", "vdd", "xdut.ckm0", "xdut.ckm2"] + loops["a"] + loops["b"] + outputs
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(f"v({name})" for name in saved),
        f"tran 10p {START_STOP * 1e9:.4g}n 0 $&step",
        "rusage time",
        "write start.raw",
        ".endc",
        ".end",
    ]
    curves.simulate(run, "start", "\n".join(lines) + "\n")

    data = rawfile.read_raw(run / "start.raw")
    time = data["time"]
    vdd = float(np.median(rawfile.voltage(data, "vdd")))
    falls, reads = phases.sample_instants(time, rawfile.voltage(data, "clk"), vdd, CONVERT_FIRST, 1)
    state = []
    for ring, leaf in (("a", "xdut.ckm0"), ("b", "xdut.ckm2")):
        edges = phases.crossings(time, rawfile.voltage(data, leaf), vdd / 2, -1)
        edges = edges[edges >= falls[0]]
        if not edges.size:
            raise phases.DecodeError(f"{leaf} does not fall after the sampling edge at {falls[0]:g} s")
        delay = edges[0] - falls[0]
        waves = [rawfile.voltage(data, name) for name in loops[ring]]
        held, _ = phases.sample_bits(time, [rawfile.voltage(data, f"q{ring}{i}") for i in range(phases.STAGES)], reads, vdd)
        sampled = phases.phase_at(time, waves, vdd / 2, edges[0])
        # within one code, as the master's aperture lies near the leaf's edge
        if (int(sampled) - phases.phase(held[0]) + 1) % phases.CODES > 2:
            raise phases.DecodeError(f"ring {ring} reads {sampled:.2f} codes at its sampling edge, its samplers hold {phases.phase(held[0])}")
        code = phases.phase_at(time, waves, vdd / 2, START_SET + delay)
        print(f"note: start state of ring {ring}: {code:.3f} codes at {START_SET * 1e9:.2f} ns, sampler clock {delay * 1e12:.0f} ps after CLK")
        state.append(code / phases.CODES)
    return state


def tone_codes(binary, run, name, dbfs, table, noise):
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    frequency = TONE_BIN * SAMPLE_RATE / RECORD
    record = model.simulate(binary, run, name, table, WARM_UP + RECORD + 1, tone=(amplitude, frequency, 0.0), noise=noise)
    first = record[0][WARM_UP]
    return model.codes_from(record, first, RECORD), model.multi_boundary_words(record)


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # CURVES FROM TRANSISTORS
    levels = IN_RANGE + BEYOND
    curves.simulate(run, "curves", curves.deck("Traphos model curves, transconductor and extracted rings at DC levels", levels, CURVE_SEGMENT))
    vin, fa, fb = curves.measure(run / "curves.raw", levels, CURVE_SEGMENT, CURVE_SETTLE)
    table = run / "curves.txt"
    curves.write_table(table, vin, fa, fb)
    for level, a, b in zip(levels, fa, fb):
        print(f"note: curve {level:+.1f} V  ring A {a / 1e6:.2f} MHz  ring B {b / 1e6:.2f} MHz")

    # MODEL
    binary = model.build(run, model.POLE_NS)
    levels_sorted, fa_sorted, fb_sorted = curves.read_table(table)
    middle = float(np.interp(0.0, levels_sorted, (fa_sorted + fb_sorted) / 2))
    rows = noise_terms(run, loop_slew(run / "curves.raw", levels), middle)
    start = start_state(run)

    # FIGURES WITH AND WITHOUT NOISE
    multi_boundary = 0
    for noisy in (False, True):
        rows_used = rows if noisy else None
        suffix = "" if noisy else "_noiseless"
        codes, count = tone_codes(binary, run, "tone_1dbfs" + suffix, -1.0, table, rows_used)
        multi_boundary += count
        snr = spectrum.snr_db(codes, TONE_BIN, BAND_BINS)
        codes, count = tone_codes(binary, run, "tone_6dbfs" + suffix, -6.0, table, rows_used)
        multi_boundary += count
        sndr = spectrum.sndr_db(codes, TONE_BIN, BAND_BINS)
        record = model.simulate(binary, run, "convert" + suffix, table, 200, tone=(0.2, CONVERT_FREQUENCY, CONVERT_DELAY), noise=rows_used, start=(START_SET, *start))
        multi_boundary += model.multi_boundary_words(record)
        codes = model.codes_from(record, CONVERT_FIRST, CONVERT_SAMPLES)
        convert_sndr = spectrum.sndr_db(codes, 1, 4)
        # The transistors' transient carries no device noise, so the model's convert
        # record is compared without it.
        if noisy:
            print(f"snr_db = {snr:.3f}")
            print(f"sndr_db = {sndr:.3f}")
            print(f"note: with noise, convert sndr {convert_sndr:.3f} dB")
        else:
            print(f"note: without noise, snr {snr:.3f} dB, sndr {sndr:.3f} dB")
            print(f"convert_sndr_db = {convert_sndr:.3f}")
    print(f"multi_boundary_words = {multi_boundary}")


if __name__ == "__main__":
    try:
        main()
    except (curves.CurveError, model.ModelError, phases.DecodeError, rawfile.RawFileError, spectrum.SpectrumError, noise.NoiseError) as error:
        raise SystemExit(f"model: {error}")
