"""Curves of the datasheet, drawn from the run folders of one whole sign-off run.

    python3 doc/plots.py build/signoff/gull_radix [--out doc]

Every PNG that this writes is a generated file; the datasheet names the run that made it.
"""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gullradix import codedensity, modelbench, spectrum, waves  # noqa: E402

CORNER_TEMPERATURES = {"ss_cold": -40, "tt": 27, "ss_hot": 125, "ff_hot": 125}
SIZE = (6.0, 3.4)


def figure_values(run, bench):
    """{(figure, corner): value} of one bench, from the post.log and run.log of each corner's folder."""
    values = {}
    for folder in sorted((run / "spec" / bench).iterdir()):
        for log in ("run.log", "post.log", "command.log"):
            path = folder / log
            if not path.exists():
                continue
            for line in path.read_text().splitlines():
                words = line.split("=")
                if len(words) != 2:
                    continue
                try:
                    values[(words[0].strip(), folder.name)] = float(words[1])
                except ValueError:
                    continue
    if not values:
        raise FileNotFoundError(f"no figures of {bench} under {run}")
    return values


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


def radix_over_temperature(run, out):
    values = figure_values(run, "loop")
    figure, axis = plt.subplots(figsize=SIZE)
    for stage, marker in (("a", "o"), ("b", "s")):
        for corner, temperature in CORNER_TEMPERATURES.items():
            fit = values.get((f"fit_radix_{stage}", corner))
            estimate = values.get((f"radix_{stage}", corner))
            if fit is None:
                raise KeyError(f"loop at {corner} printed no fit_radix_{stage}")
            axis.plot(temperature, fit, marker, color="C0" if stage == "a" else "C1", fillstyle="none")
            if estimate is not None:
                axis.plot(temperature, estimate, "+", color="C0" if stage == "a" else "C1", markersize=10)
            axis.annotate(corner, (temperature, fit), textcoords="offset points", xytext=(6, -3), fontsize=7)
    axis.plot([], [], "o", color="C0", fillstyle="none", label="stage A, fitted")
    axis.plot([], [], "s", color="C1", fillstyle="none", label="stage B, fitted")
    axis.plot([], [], "+", color="gray", label="logic's estimate")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("effective radix")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "radix_temperature.png")


def wakeup(run, out, corner="ss_cold"):
    table = waves.read_table(run / "spec" / "wakeup" / corner / "waves.txt")
    time = table["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    upper.plot(time, table["powerdown"], label="pd", color="gray")
    for name in ("vbp", "vbn", "vcmi", "vcmfb"):
        upper.plot(time, table[name], label=name)
    upper.set_ylabel("V")
    upper.legend(fontsize=7, ncol=5, loc="upper right")
    upper.grid(alpha=0.3)
    for name, label in (("a_common", "mdac A output cm"), ("b_common", "mdac B output cm")):
        lower.plot(time, table[name], label=label)
    lower.set_ylabel("V")
    lower.set_xlabel(f"time (us), {corner}")
    lower.legend(fontsize=7)
    lower.grid(alpha=0.3)
    save(figure, out / "wakeup.png")


def spectrum_plot(run, out, corner="tt"):
    codes, _ = modelbench.read_model_output(run / "spec" / "model" / corner / "sine.out")
    record = numpy.asarray(codes, dtype=float)
    record = record - record.mean()
    window = numpy.fft.rfft(record)
    power = numpy.abs(window) ** 2
    power_db = 10 * numpy.log10(power / power.max() + 1e-30)
    bins = numpy.arange(power.size) / record.size
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(bins * 1e3, power_db, lw=0.6)
    found = spectrum.enob(codes, modelbench.SINE_CYCLES)
    axis.set_title(f"model at {corner}, {record.size} points, ENOB {found:.2f} bit", fontsize=9)
    axis.set_xlabel("frequency (kHz) at 1 MS/s")
    axis.set_ylabel("dB relative to the signal")
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    save(figure, out / "spectrum.png")


def linearity_plot(run, out, corner="tt"):
    codes, _ = modelbench.read_model_output(run / "spec" / "model" / corner / "ramp.out")
    found = codedensity.linearity(numpy.asarray(codes))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    upper.plot(numpy.arange(1, 1023), found.dnl, lw=0.5)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"model at {corner}, code density of a slow ramp", fontsize=9)
    upper.grid(alpha=0.3)
    lower.plot(numpy.arange(1, 1024), found.inl, lw=0.7, color="C1")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.grid(alpha=0.3)
    save(figure, out / "linearity.png")


def timing(run, out):
    """Wake-up, calibration and conversion as the logic sequences them, with the lengths the logic bench measured."""
    values = figure_values(run, "logic")
    cal_cycles = values[("cal_cycles", "tt")]
    first_code = values[("first_code_us", "tt")]
    period = 1e6 / 14e6
    wait, capture, captures = 28, 20, 16
    solve = cal_cycles - wait - capture * captures
    figure, axis = plt.subplots(figsize=(7.0, 2.6))
    rows = ["en", "pd", "zero", "calibrating", "ready", "code_valid"]
    spans = {
        "en": [(0, 700)],
        "pd": [(-100, 1)],
        "zero": [(wait, wait + capture * captures)],
        "calibrating": [(wait, cal_cycles)],
        "ready": [(cal_cycles, 60 / period)],
        "code_valid": [(first_code / period + 14 * k, first_code / period + 14 * k + 1) for k in range(6)],
    }
    for index, name in enumerate(rows):
        level = len(rows) - 1 - index
        for start, end in spans[name]:
            axis.fill_between([max(start * period, -5), min(end * period, 48)], level + 0.1, level + 0.7, step="pre",
                              color="C0" if name != "pd" else "gray", alpha=0.8)
        axis.text(-6.5, level + 0.3, name, fontsize=8, va="center")
    for start, end, label in ((0, wait, "2 us wait"), (wait, wait + capture * captures, "16 captures of 20 cycles"),
                              (wait + capture * captures, cal_cycles, f"solve, {solve:.0f} cycles")):
        axis.annotate("", (start * period, len(rows) + 0.2), (end * period, len(rows) + 0.2),
                      arrowprops={"arrowstyle": "<->", "lw": 0.8})
        axis.text((start + end) / 2 * period, len(rows) + 0.45, label, fontsize=7, ha="center")
    axis.axvline(first_code, color="C3", lw=0.8, ls="--")
    axis.text(first_code + 0.3, 0.2, f"first code {first_code:.1f} us", fontsize=7, color="C3")
    axis.set_xlim(-7, 48)
    axis.set_ylim(-0.2, len(rows) + 0.9)
    axis.set_yticks([])
    axis.set_xlabel("time after en rises (us), 14 MHz bit clock")
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    save(figure, out / "timing.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", type=pathlib.Path, help="build/signoff/gull_radix of a whole run")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path(__file__).parent)
    args = parser.parse_args(argv)
    radix_over_temperature(args.run, args.out)
    wakeup(args.run, args.out)
    timing(args.run, args.out)
    spectrum_plot(args.run, args.out)
    linearity_plot(args.run, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
