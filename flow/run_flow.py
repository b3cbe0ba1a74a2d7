"""Stock OpenROAD flow of the decoder, its sign-off timing at the slow and fast corners, and its routing check.

    python3 -m flow.run_flow                 (in a signoff command bench, working in $SIGNOFF_DIR)
    python3 -m flow.run_flow --work DIR --update
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from flow.netlist import NetlistError, differences, parse

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "decoder.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
COMMITTED = ROOT / "flow" / "decoder_routed.v"
PLATFORM = "ihp-sg13g2"
DESIGN = "decoder"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 3
THERMOMETER = [f"{kind}_select[{index}]" for kind in ("dump", "sum") for index in range(7, 14)]
BINARY = [f"{kind}_select[{index}]" for kind in ("dump", "sum") for index in range(7)]
# Leg u4 is the one that changes sides with every binary leg at the 511 to 512 carry
CARRY_UNARY = [f"{kind}_select[10]" for kind in ("dump", "sum")]


class FlowError(Exception):
    pass


def route_violations(drc_report, route_metrics):
    """Violations left by the detailed router: its DRC report, checked against its own count, plus antenna nets."""
    text = Path(drc_report).read_text()
    listed = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and not listed:
        raise FlowError(f"{drc_report} is not empty but lists no violation type")
    metrics = json.loads(Path(route_metrics).read_text())
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise FlowError(f"{route_metrics} has no {key}")
    if metrics["detailedroute__route__drc_errors"] != listed:
        raise FlowError(f"the router counted {metrics['detailedroute__route__drc_errors']} violations, its report lists {listed}")
    return listed + metrics["detailedroute__antenna__violating__nets"]


def parse_timing(text):
    """Slack, latest arrivals and earliest arrivals printed by timing.tcl, for both corners and every select."""
    slack, arrival, earliest = {}, {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("slack", "arrival", "earliest"):
            continue
        try:
            if words[0] == "slack" and len(words) == 6 and words[2] == "setup" and words[4] == "hold":
                slack[words[1]] = (float(words[3]), float(words[5]))
                continue
            if len(words) == 4:
                table = arrival if words[0] == "arrival" else earliest
                table[(words[1], words[2])] = float(words[3])
                continue
        except ValueError:
            pass
        raise FlowError(f"can't read the timing line {line!r}")
    for corner in LIBERTY:
        if corner not in slack:
            raise FlowError(f"no slack at the {corner} corner")
        for label, table in (("arrival", arrival), ("earliest arrival", earliest)):
            missing = [port for port in THERMOMETER + BINARY if (corner, port) not in table]
            if missing:
                raise FlowError(f"no {label} at {corner} for " + ", ".join(missing))
    return slack, arrival, earliest


def skew(arrival, corner):
    """Widest gap between a thermometer select's latest arrival and a binary select's, either way round."""
    thermometer = [arrival[(corner, port)] for port in THERMOMETER]
    binary = [arrival[(corner, port)] for port in BINARY]
    return max(max(thermometer) - min(binary), max(binary) - min(thermometer))


def carry_skew(arrival, earliest, corner):
    """(late, early) at the 511 to 512 carry: u4's selects after the binary selects, and the binary selects after u4's.

    Each is the latest arrival at one side less the earliest at the other, so a thermometer path that
    is late shows in the first and a binary path that is late in the second.
    """
    late = max(arrival[(corner, port)] for port in CARRY_UNARY) - min(earliest[(corner, port)] for port in BINARY)
    early = max(arrival[(corner, port)] for port in BINARY) - min(earliest[(corner, port)] for port in CARRY_UNARY)
    return late, early


def figures(violations, slack, arrival, earliest):
    result = {
        "route_violations": violations,
        "setup_slack_ns": min(setup for setup, _ in slack.values()),
        "hold_slack_ns": min(hold for _, hold in slack.values()),
    }
    for corner in LIBERTY:
        result[f"skew_{corner}_ns"] = skew(arrival, corner)
    for corner in LIBERTY:
        late, early = carry_skew(arrival, earliest, corner)
        result[f"carry_late_{corner}_ns"] = late
        result[f"carry_early_{corner}_ns"] = early
    result["carry_skew_ns"] = max(result[f"carry_{side}_{corner}_ns"] for side in ("late", "early") for corner in LIBERTY)
    return result


def run(command, log, env=None, timeout=1200):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, timeout=timeout)
    if done.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} stopped with code {done.returncode} (log {log}):\n" + "\n".join(tail))
    return Path(log).read_text()


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to the OpenROAD flow")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    if work.exists() and any(work.iterdir()):
        raise FlowError(f"{work} is not empty; the flow must start from a clean folder so that every step runs")
    work.mkdir(parents=True, exist_ok=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"], work / "flow.log")

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    needed = [results / "6_final.odb", results / "6_final.spef", results / "6_final.v",
              reports / "5_route_drc.rpt", logs / "5_2_route.json"]
    for path in needed:
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")

    environment = dict(os.environ)
    environment.update(
        DECODER_ODB=str(results / "6_final.odb"),
        DECODER_SPEF=str(results / "6_final.spef"),
        DECODER_SDC=str(SDC),
        SLOW_LIB=str(Path(flow_home, "platforms", PLATFORM, "lib", LIBERTY["slow"])),
        FAST_LIB=str(Path(flow_home, "platforms", PLATFORM, "lib", LIBERTY["fast"])),
    )
    timing_text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(TIMING)], work / "timing.log", env=environment)
    slack, arrival, earliest = parse_timing(timing_text)
    return results / "6_final.v", figures(violations, slack, arrival, earliest), slack


def committed_text(routed):
    source = "results/ihp-sg13g2/decoder/base/6_final.v"
    return f"// Generated by the stock OpenROAD flow (python3 -m flow.run_flow --update), copied from its {source}\n" + routed.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, help="flow folder (default: $SIGNOFF_DIR/orfs)")
    parser.add_argument("--update", action="store_true", help="copy the routed netlist to flow/decoder_routed.v")
    args = parser.parse_args(argv)

    work = args.work
    if work is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("run_flow: give --work or run under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
            return 1
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"

    try:
        routed, result, slack = run_flow(work.resolve())
        if args.update:
            COMMITTED.write_text(committed_text(routed))
        if not COMMITTED.is_file():
            raise FlowError(f"{COMMITTED} is missing")
        changes = differences(parse(COMMITTED.read_text()), parse(routed.read_text()))
    except (FlowError, NetlistError, OSError, subprocess.TimeoutExpired) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    # A routed netlist that differs from the committed one voids every figure
    if changes:
        print(f"run_flow: the routed netlist differs from {COMMITTED.relative_to(ROOT)}:", file=sys.stderr)
        for change in changes:
            print(f"  {change}", file=sys.stderr)
        return 1

    for corner, (setup, hold) in slack.items():
        print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
