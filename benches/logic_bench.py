"""Decoder testbench in Icarus on the RTL and on the routed netlist, with the figures summed over both."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "logic_testbench.sv"
RTL = ROOT / "rtl" / "decoder.sv"
ROUTED = ROOT / "flow" / "decoder_routed.v"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

# 1024 codes with EN high, 1024 with EN low, three released states and the wake-up
CHECKS = 2052
FIGURES = ("checks", "failures", "unknown_outputs")
SUMMARY = re.compile(r"^(\w+) = (.*)$")


class BenchError(Exception):
    pass


def parse_summary(text):
    """Figures of one testbench run; each must be printed exactly once, as a whole number."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("the testbench ended without its summary (" + ", ".join(missing) + " missing)")
    return found


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models can't be found")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / name for name in CELL_MODELS]
    for model in models:
        if not model.is_file():
            raise BenchError(f"cell model {model} is missing")
    return models


def simulate(view, sources, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")

    image = Path(work) / f"logic_{view}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "logic_testbench", "-o", str(image)] + [str(s) for s in sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on the {view} view:\n{compile_run.stdout}{compile_run.stderr}")

    sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (Path(work) / f"logic_{view}.log").write_text(sim_run.stdout + sim_run.stderr)
    if sim_run.returncode != 0:
        raise BenchError(f"vvp stopped with code {sim_run.returncode} on the {view} view:\n{sim_run.stdout}{sim_run.stderr}")
    return sim_run.stdout


def combine(results):
    """Sums the figures over the views; a view that skipped checks is an error, not a pass."""
    for view, figures in results.items():
        if figures["checks"] != CHECKS:
            raise BenchError(f"the {view} run made {figures['checks']} checks instead of {CHECKS}")
    return {name: sum(figures[name] for figures in results.values()) for name in ("failures", "unknown_outputs")}


def main():
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_")
    try:
        views = {
            "rtl": [TESTBENCH, RTL],
            "routed": [TESTBENCH, ROUTED] + cell_models(),
        }
        results = {}
        for view, sources in views.items():
            output = simulate(view, sources, work)
            results[view] = parse_summary(output)
            for line in output.splitlines():
                if line.startswith("FAIL"):
                    print(f"{view}: {line}")
        totals = combine(results)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for view, figures in results.items():
        print(f"{view}: {figures['failures']} failures, {figures['unknown_outputs']} unknown outputs")
    print(f"failures = {totals['failures']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
