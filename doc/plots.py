"""Datasheet plots from the run folders of a sign-off run of signoff/twigdac.toml.

    python3 doc/plots.py [RUNS] [--ramp RAMP_RUNS]

RUNS defaults to build/signoff/twigdac/spec. Writes doc/transfer.png, doc/noise.png, doc/settling.png and doc/carry.png.
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import ramp  # noqa: E402
from measure.readings import MeasureError, columns  # noqa: E402

CORNERS = ["typical", "slow", "fast", "slow_cold"]
DOC = Path(__file__).resolve().parent
SIZE = (6.4, 4.0)


def model_record(runs):
    path = runs / "model" / "typical" / "model.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None


def transfer(runs, ramp_runs):
    record = model_record(runs)
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 5.0))
    codes = numpy.arange(1024)

    # Model draws
    for key, label, style in (("worst_draw", "model, worst of 1000 draws", "C3"), ("median_draw", "model, median draw", "C0")):
        draw = record[key]
        inl_axes.plot(codes, draw["inl_lsb"], style, linewidth=0.8, label=label)
        dnl_axes.plot(codes[1:], draw["dnl_lsb"], style, linewidth=0.6, label=label)

    # Transistor ramp, when it was run
    if ramp_runs:
        folders = sorted(path.parent for path in ramp_runs.rglob("run.log"))
        inl, dnl = ramp.linearity(ramp.ramp_outputs(folders))
        inl_axes.plot(codes, inl, "k", linewidth=1.0, label="transistors, extracted core")
        dnl_axes.plot(codes[1:], dnl, "k", linewidth=0.6, label="transistors, extracted core")

    inl_axes.set_ylabel("INL (LSB)")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("code")
    dnl_axes.set_xlim(0, 1023)
    for axes in (inl_axes, dnl_axes):
        axes.grid(True, linewidth=0.3)
        axes.axhline(0, color="grey", linewidth=0.5)
    inl_axes.legend(fontsize=7, loc="best")
    inl_axes.set_title("Endpoint INL and DNL at typical", fontsize=10)
    figure.tight_layout()
    figure.savefig(DOC / "transfer.png", dpi=100)
    plt.close(figure)


def noise(runs):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        spectrum = columns(runs / "dac_noise" / corner / "noise_spectrum.txt", 2)
        axes.loglog(spectrum[:, 0], spectrum[:, 1] * 1e9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Output noise density at code 512", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "noise.png", dpi=100)
    plt.close(figure)


def edge_pair(runs, bench, name, titles, ylabel, traces):
    """Two panels side by side, each a code edge at the four corners; traces(corner) gives both panels' (time, value) for one corner."""
    figure, panels = plt.subplots(1, 2, sharey=True, figsize=SIZE)
    for corner in CORNERS:
        for axes, (time_us, value) in zip(panels, traces(columns(runs / bench / corner / f"{name}.txt", 2), corner)):
            axes.plot(time_us, value, label=corner)
    for axes, title in zip(panels, titles):
        axes.set_title(title, fontsize=10)
        axes.set_xlabel("time after the code edge (us)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel(ylabel)
    panels[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / f"{name}.png", dpi=100)
    plt.close(figure)


def settling(runs):
    def traces(wave, corner):
        time_us, volts = wave[:, 0] * 1e6, wave[:, 1]
        rise = (time_us >= 0.8) & (time_us <= 3.0)
        fall = (time_us >= 5.8) & (time_us <= 8.0)
        return (time_us[rise] - 1.0, volts[rise]), (time_us[fall] - 6.0, volts[fall])

    edge_pair(runs, "dac_settling", "settling", ("code 0 to 1023", "code 1023 to 0"), "OUT (V)", traces)


def carry(runs):
    def traces(wave, corner):
        time_us, volts = wave[:, 0] * 1e6, wave[:, 1]
        down = (time_us >= 0.15) & (time_us <= 0.7)
        up = (time_us >= 0.65) & (time_us <= 1.2)
        level_511, level_512 = volts[down][-1], volts[up][-1]
        lsb = level_512 - level_511
        if not lsb > 0:
            raise MeasureError(f"dac_carry at {corner}: code 511 is not below code 512")
        return (time_us[down] - 0.2, (volts[down] - level_511) / lsb), (time_us[up] - 0.7, (volts[up] - level_511) / lsb)

    edge_pair(runs, "dac_carry", "carry", ("code 512 to 511", "code 511 to 512"), "OUT above code 511 (LSB)", traces)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path, nargs="?", default=Path("build/signoff/twigdac/spec"))
    parser.add_argument("--ramp", type=Path)
    options = parser.parse_args(argv)
    try:
        transfer(options.runs, options.ramp)
        noise(options.runs)
        settling(options.runs)
        carry(options.runs)
    except (MeasureError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
