import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STA_TCL = ROOT / "benches" / "flow_sta.tcl"

PERIOD_NS = 2.0
DERATE = 0.05
DUTIES = (0.45, 0.55)
OUTPUT_DELAY_NS = 0.4
OUTPUT_LOAD_PF = 0.02
CLOCK_SLEW_NS = 0.1
SAMPLER_SLEW_NS = 0.15
QA_ACTIVITY = 0.75

# SAMPLER TIMING
# Latest settling and earliest change of QA and QB after the falling edge of CLK, from
# the transistor runs: ss_cold stands for the slow Liberty and ff_hot for the fast one.
SAMPLER = {
    "slow": {"settle_ns": 0.83, "hold_ns": 0.2},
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
        "CORE_UTILIZATION": "40",
        "PLACE_DENSITY": "0.60",
        "CORNERS": "slow fast",
        "HOLD_SLACK_MARGIN": "0.05",
        "SETUP_SLACK_MARGIN": "0.05",
        "CTS_CLUSTER_SIZE": "8",
        "CTS_BUF_DISTANCE": "50",
        "CTS_BUF_LIST": "sg13g2_buf_2 sg13g2_buf_4",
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


# RUNS
def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        sys.stdout.write(Path(log).read_text()[-4000:])
        raise FlowError(f"{command[0]} failed (rc={result.returncode}), see {log}")


def sta(work, env, mode, corner, sdc, name):
    results = work / "results" / "ihp-sg13g2" / "encoder" / "base"
    platform = Path(env["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    case_env = dict(env,
                    FLOW_MODE=mode,
                    FLOW_LIBERTY=str(platform / "lib" / LIBRARY[corner]),
                    FLOW_ODB=str(results / "6_final.odb"),
                    FLOW_SPEF=str(results / "6_final.spef"),
                    FLOW_SDC=str(sdc),
                    FLOW_ACTIVITY=str(QA_ACTIVITY))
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
    for tool in ("openroad", "yosys", "make"):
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
    typical_sdc = work / "typ.sdc"
    typical_sdc.write_text(constraints(0.5, SAMPLER["slow"]["settle_ns"], SAMPLER["fast"]["hold_ns"]))
    power = sta_figures(sta(work, env, "power", "typ", typical_sdc, "typ"), ("power_w",))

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
    print(f"encoder_power_mw = {power['power_w'] * 1e3:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
