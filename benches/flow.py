import argparse
import importlib.util
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from traphos import model, phases  # noqa: E402

STA_TCL = ROOT / "benches" / "flow_sta.tcl"
RECORD = ROOT / "tests" / "cases" / "convert_tt_words.txt"

PERIOD_NS = 2.0
DERATE = 0.05
DUTIES = (0.45, 0.55)
OUTPUT_DELAY_NS = 0.4
OUTPUT_LOAD_PF = 0.02
CLOCK_SLEW_NS = 0.1
SAMPLER_SLEW_NS = 0.15
QA_ACTIVITY = 0.75
OVERLOAD_CODES = 3
FULL_CODE = 31

# RECORD REPLAY
# The routed netlist converts the tt convert record, and the power at typical is read
# from its activity over words WINDOW_FROM to the end, once VALID is high.
WINDOW_FROM = 16
RECORD_SCOPE = "replay/dut"

# SAMPLER TIMING
# Latest settling and earliest change of QA and QB after the falling edge of CLK. The
# slow corner takes the port table's 1.0 ns of settling rather than the 0.83 ns that
# ss_cold reads, because the sampler bench at ss with bcs settles later still. The
# earliest changes are the transistor runs' at ff_hot.
SAMPLER = {
    "slow": {"settle_ns": 1.0, "hold_ns": 0.2},
    "fast": {"settle_ns": 0.41, "hold_ns": 0.2},
}

LIBRARY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}


class FlowError(Exception):
    pass


# CONSTRAINTS
def constraints(duty, settle_ns, hold_ns):
    fall = duty * PERIOD_NS
    lines = [
        "current_design encoder",
        f"create_clock -name clk -period {PERIOD_NS} -waveform {{0 {fall:.3f}}} [get_ports clk]",
        f"set_input_transition {CLOCK_SLEW_NS} [get_ports clk]",
        "",
        "# QA and QB are launched by the samplers on the falling edge of CLK at the pin.",
        "set samplers [get_ports {qa[*] qb[*]}]",
        f"set_input_delay -clock clk -clock_fall -max {settle_ns:.3f} $samplers",
        f"set_input_delay -clock clk -clock_fall -min {hold_ns:.3f} $samplers",
        f"set_input_transition {SAMPLER_SLEW_NS} $samplers",
        "",
        "# EN is asynchronous and enters through the synchroniser. RST_N is released",
        "# synchronously by its driver, which is given the same budget as the outputs.",
        "set_false_path -from [get_ports en]",
        f"set_input_delay -clock clk -max {OUTPUT_DELAY_NS} [get_ports rst_n]",
        "set_input_delay -clock clk -min 0 [get_ports rst_n]",
        f"set_input_transition {CLOCK_SLEW_NS} [get_ports {{en rst_n}}]",
        "",
        f"set_output_delay -clock clk -max {OUTPUT_DELAY_NS} [all_outputs]",
        "set_output_delay -clock clk -min 0 [all_outputs]",
        f"set_load {OUTPUT_LOAD_PF} [all_outputs]",
        "",
        f"set_timing_derate -early {1 - DERATE:.2f}",
        f"set_timing_derate -late {1 + DERATE:.2f}",
    ]
    return "\n".join(lines) + "\n"


def flow_constraints():
    # The flow takes one SDC, so both duty cases are folded into a 50% clock: setup
    # sees the 0.9 ns low phase of 55% and hold the 0.9 ns high phase of 45%.
    shift = (max(DUTIES) - 0.5) * PERIOD_NS
    return constraints(
        0.5,
        max(corner["settle_ns"] for corner in SAMPLER.values()) + shift,
        min(corner["hold_ns"] for corner in SAMPLER.values()) - shift,
    )


# FLOW CONFIGURATION
def flow_config(rtl, sdc, work):
    tracks = work / "make_tracks.tcl"
    tracks.write_text(
        "".join(f"make_tracks Metal{layer} -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42\n"
                for layer in range(1, 6))
        + "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
        + "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n")
    fastroute = work / "fastroute.tcl"
    fastroute.write_text(
        "set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3\n"
        "set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)\n")
    settings = {
        "DESIGN_NAME": "encoder",
        "DESIGN_NICKNAME": "encoder",
        "PLATFORM": "ihp-sg13g2",
        "VERILOG_FILES": str(rtl),
        "SDC_FILE": str(sdc),
        "SYNTH_HDL_FRONTEND": "slang",
        "ABC_AREA": "1",
        "CORE_UTILIZATION": "40",
        "PLACE_DENSITY": "0.60",
        "CORNERS": "slow fast",
        "HOLD_SLACK_MARGIN": "0.05",
        "SETUP_SLACK_MARGIN": "0.05",
        "CTS_ARGS": "-sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 "
                    "-distance_between_buffers 50 -buf_list sg13g2_buf_2 -dont_use_dummy_load",
        "MAKE_TRACKS": str(tracks),
        "FASTROUTE_TCL": str(fastroute),
        "FILL_CELLS": "sg13g2_fill_1 sg13g2_fill_2",
        "NUM_CORES": "1",
    }
    return "".join(f"export {name} = {value}\n" for name, value in settings.items())


# REPORTS
def route_violations(metrics_path):
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"unreadable route metrics {metrics_path}: {error}")
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics.get(key), int):
        raise FlowError(f"no {key} in {metrics_path}")
    return metrics[key]


STA_LINE = re.compile(r"^flow_sta (\w+) ([-+0-9.eE]+)$")


def sta_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = STA_LINE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise FlowError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"STA printed no {', '.join(missing)}")
    return figures


def worst(cases, name):
    if not cases:
        raise FlowError("no timing cases")
    return min(cases, key=lambda case: case[name])


# RECORD REPLAY ON THE ROUTED NETLIST
def record_words(path):
    """Sampler words of a record as (QA, QB) integers, bit i of each word in bit i."""
    spec = importlib.util.spec_from_file_location("encoder_run", ROOT / "benches" / "encoder" / "run.py")
    encoder_run = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(encoder_run)
    try:
        words_a, words_b = encoder_run.read_words(path)
    except (OSError, phases.DecodeError) as error:
        raise FlowError(f"replay record: {error}")
    weights = 1 << np.arange(phases.STAGES)
    return [(int(a @ weights), int(b @ weights)) for a, b in zip(words_a, words_b)]


def expected_outputs(words):
    """CODE and OVR for each pair of successive words, as the README defines them."""
    try:
        advance_a = phases.advances([phases.phase(model.bits(a)) for a, _ in words])
        advance_b = phases.advances([phases.phase(model.bits(b)) for _, b in words])
    except phases.DecodeError as error:
        raise FlowError(f"replay record: {error}")
    expected = []
    for a, b in zip(advance_a, advance_b):
        overload = a <= OVERLOAD_CODES or b <= OVERLOAD_CODES
        code = int(a) - int(b)
        if overload:
            code = FULL_CODE * int(np.sign(code))
        expected.append((code, overload))
    return expected


def functional_cells(text):
    """The kit's cell models without their timing.

    Icarus cannot compile the kit's specify blocks (ifnone on edge paths), and without
    them the delayed_ copies of the pins that the models read are never driven, so the
    specify blocks are dropped and each delayed_ net is replaced by its pin.
    """
    text, count = re.subn(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    if count == 0 or "module sg13g2_dfrbpq_1" not in text:
        raise FlowError("the kit's cell models hold no specify blocks or no sg13g2_dfrbpq_1")
    return re.sub(r"\bdelayed_(\w+)", r"\1", text)


def replay_bench(words, window_from):
    """Icarus bench: word n is registered on rising edge n, at 2n + 1 ns."""
    count = len(words)
    start = 2 * window_from + 0.25
    stop = 2 * count + 0.25
    memory = "\n".join(f"    words[{n}] = 32'h{a << 16 | b:08x};" for n, (a, b) in enumerate(words))
    return f"""`timescale 1ns/1ps
module replay;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic [15:0] qa = '0, qb = '0;
  logic [5:0] code;
  logic valid, ovr;
  logic [31:0] words [0:{count - 1}];
  integer n, log, edge_count = -1;

  encoder dut (.clk(clk), .rst_n(rst_n), .en(en), .qa(qa), .qb(qb), .code(code), .valid(valid), .ovr(ovr));

  always #1 clk = ~clk;

  initial begin
{memory}
    log = $fopen("replay_outputs.txt");
    #0.25 {{qa, qb}} = words[0];
    #0.25 rst_n = 1'b1;
    en = 1'b1;
    for (n = 1; n < {count}; n = n + 1) begin
      #2 {{qa, qb}} = words[n];
    end
  end

  always @(posedge clk)
    edge_count = edge_count + 1;

  always @(negedge clk)
    $fdisplay(log, "%0d %b %b %0d", edge_count, valid, ovr, $signed(code));

  initial begin
    #{start} $dumpfile("replay.vcd");
    $dumpvars(0, dut);
    #{stop - start} $dumpall;
    $fclose(log);
    $finish;
  end
endmodule
"""


def check_replay(text, expected, window_from, count):
    """Mismatches of the netlist's CODE and OVR against the expected outputs.

    After edge n the outputs hold the pair that ends with word n - 3. Every line of the
    power window must have VALID high.
    """
    seen = set()
    mismatches = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 or not all(re.fullmatch(r"-?\d+", field) for field in (fields[0], fields[3])) \
                or fields[1] not in ("0", "1") or fields[2] not in ("0", "1"):
            raise FlowError(f"replay outputs line {number}: {line!r}")
        edge, valid, ovr, code = int(fields[0]), fields[1] == "1", fields[2] == "1", int(fields[3])
        seen.add(edge)
        if edge >= window_from and not valid:
            raise FlowError(f"VALID low after edge {edge}, inside the power window")
        if valid and 4 <= edge < count + 3:
            if (code, ovr) != expected[edge - 4]:
                mismatches += 1
    missing = set(range(window_from, count)) - seen
    if missing:
        raise FlowError(f"replay printed no outputs after edge {min(missing)}")
    return mismatches


def replay(work, env, netlist, words):
    """Simulates the routed netlist on the record and returns its VCD."""
    kit = Path(env.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    try:
        cells = functional_cells((kit / "sg13g2_stdcell.v").read_text())
    except OSError as error:
        raise FlowError(f"no cell models: {error}")
    folder = (work / "replay").resolve()
    folder.mkdir()
    (folder / "cells.v").write_text(cells)
    (folder / "replay.sv").write_text(replay_bench(words, WINDOW_FROM))
    run(["iverilog", "-g2012", "-o", str(folder / "replay.vvp"), str(folder / "replay.sv"), str(netlist),
         str(folder / "cells.v"), str(kit / "sg13g2_udp.v")], folder / "iverilog.log", env)
    run(["vvp", "-n", str(folder / "replay.vvp")], folder / "vvp.log", env, cwd=folder)
    try:
        outputs = (folder / "replay_outputs.txt").read_text()
    except OSError as error:
        raise FlowError(f"replay wrote no outputs: {error}")
    mismatches = check_replay(outputs, expected_outputs(words), WINDOW_FROM, len(words))
    if mismatches:
        raise FlowError(f"the routed netlist disagrees with the decoder on {mismatches} codes of the record")
    return folder / "replay.vcd"


ANNOTATION = re.compile(r"^unannotated\s+(\d+)$", re.M)


def unannotated_pins(text):
    found = ANNOTATION.findall(text)
    if len(found) != 1:
        raise FlowError("STA printed no activity annotation")
    return int(found[0])


# RUNS
def run(command, log, env, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        sys.stdout.write(Path(log).read_text()[-4000:])
        raise FlowError(f"{command[0]} failed (rc={result.returncode}), see {log}")


def sta(work, env, mode, corner, sdc, name, vcd=None):
    results = work / "results" / "ihp-sg13g2" / "encoder" / "base"
    platform = Path(env["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    case_env = dict(env,
                    FLOW_MODE=mode,
                    FLOW_LIBERTY=str(platform / "lib" / LIBRARY[corner]),
                    FLOW_ODB=str(results / "6_final.odb"),
                    FLOW_SPEF=str(results / "6_final.spef"),
                    FLOW_SDC=str(sdc),
                    FLOW_ACTIVITY=str(QA_ACTIVITY),
                    FLOW_VCD=str(vcd or ""),
                    FLOW_VCD_SCOPE=RECORD_SCOPE)
    log = work / f"sta_{name}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_TCL)], log, case_env)
    return log.read_text()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "encoder.sv"))
    args = parser.parse_args()

    rtl = Path(args.rtl).resolve()
    if not rtl.is_file():
        raise FlowError(f"no RTL at {rtl}")
    if not os.environ.get("FLOW_HOME") or not Path(os.environ["FLOW_HOME"], "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("openroad", "yosys", "make", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_work")).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ)

    # STOCK FLOW
    sdc = work / "encoder.sdc"
    sdc.write_text(flow_constraints())
    config = work / "config.mk"
    config.write_text(flow_config(rtl, sdc, work))
    run(["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), "-C", env["FLOW_HOME"],
         f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", "finish"], work / "flow.log", env)
    violations = route_violations(work / "logs" / "ihp-sg13g2" / "encoder" / "base" / "5_2_route.json")

    # SIGN-OFF TIMING
    # Each corner and duty case is timed alone, on the routed netlist and its extraction.
    cases = []
    for corner, sampler in SAMPLER.items():
        for duty in DUTIES:
            name = f"{corner}_{round(duty * 100)}"
            case_sdc = work / f"{name}.sdc"
            case_sdc.write_text(constraints(duty, sampler["settle_ns"], sampler["hold_ns"]))
            figures = sta_figures(sta(work, env, "timing", corner, case_sdc, name),
                                  ("setup", "hold", "sampler_setup", "sampler_hold",
                                   "insertion_min", "insertion_max", "rule_violations"))
            figures["case"] = name
            cases.append(figures)
            print(f"{name}: setup {figures['setup']:.3f} ns, hold {figures['hold']:.3f} ns, "
                  f"from QA/QB {figures['sampler_setup']:.3f} and {figures['sampler_hold']:.3f} ns, "
                  f"clock insertion {figures['insertion_min']:.3f} to {figures['insertion_max']:.3f} ns")

    # POWER AT TYPICAL
    # The figure takes its activity from the record replayed on the routed netlist. The
    # vectorless reading is printed beside it.
    words = record_words(RECORD)
    vcd = replay(work, env, work / "results" / "ihp-sg13g2" / "encoder" / "base" / "6_final.v", words)
    typical_sdc = work / "typ.sdc"
    typical_sdc.write_text(constraints(0.5, SAMPLER["slow"]["settle_ns"], SAMPLER["fast"]["hold_ns"]))
    record_log = sta(work, env, "power", "typ", typical_sdc, "typ_record", vcd)
    if unannotated_pins(record_log):
        raise FlowError(f"{unannotated_pins(record_log)} pins without activity from {vcd}")
    if "differs from SDC clock period" in record_log:
        raise FlowError(f"the replay's clock period differs from the SDC's, see {work / 'sta_typ_record.log'}")
    power = sta_figures(record_log, ("power_mw",))
    vectorless = sta_figures(sta(work, env, "power", "typ", typical_sdc, "typ"), ("power_mw",))

    setup = worst(cases, "setup")
    hold = worst(cases, "hold")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup['setup']:.4f}")
    print(f"hold_slack_ns = {hold['hold']:.4f}")
    print(f"worst setup in {setup['case']}, worst hold in {hold['case']}")
    print(f"sampler_setup_slack_ns = {worst(cases, 'sampler_setup')['sampler_setup']:.4f}")
    print(f"sampler_hold_slack_ns = {worst(cases, 'sampler_hold')['sampler_hold']:.4f}")
    print(f"slew_cap_fanout_violations = {max(round(case['rule_violations']) for case in cases)}")
    print(f"clock_insertion_min_ns = {min(case['insertion_min'] for case in cases):.4f}")
    print(f"clock_insertion_max_ns = {max(case['insertion_max'] for case in cases):.4f}")
    print(f"encoder_power_mw = {power['power_mw']:.4f}")
    print(f"note: encoder_power_mw from the activity of words {WINDOW_FROM} to {len(words) - 1} of "
          f"{RECORD.relative_to(ROOT)}; vectorless with QA/QB toggling on {QA_ACTIVITY} of the cycles, "
          f"{vectorless['power_mw']:.2f} mW")
    print(f"encoder_power_vectorless_mw = {vectorless['power_mw']:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
