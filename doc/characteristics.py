"""The datasheet's table of characteristics, from the logs that one whole sign-off run left in its run folders.

    python3 doc/characteristics.py build/signoff/gull_radix --run "closing run of ..." > doc/characteristics.rst

The output is a generated file and says so in its first line.
"""

import argparse
import pathlib
import re
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SOURCE = {"model": "model", "loop": "transistors, extracted core", "convert": "transistors, extracted core",
          "ramp": "transistors, extracted core", "wakeup": "transistors, extracted core",
          "powerdown": "transistors, extracted core",
          # the stability bench breaks the loops of the schematic ota and mdac_array, which the extracted core
          # does not replace
          "stability": "transistors, schematic",
          "logic": "logic bench", "flow": "flow",
          "power.macro_mw": "transistors, extracted core",
          "power": "routed logic, gate-level activity, OpenSTA",
          "power.converter_mw": "transistors, extracted core, and routed logic"}

# parameter, figure, unit, scope: corners or samples
ROWS = [
    ("ENOB, 490 kHz at -1 dBFS, 1 MS/s", "model.enob", "bit", "corners"),
    ("ENOB, 8 mismatch samples at tt", "model.enob", "bit", "samples"),
    ("ENOB at 2 MS/s, 28 MHz bit clock", "model.enob_2msps", "bit", "corners"),
    ("DNL", "model.dnl_lsb", "LSB", "corners"),
    ("DNL, 8 mismatch samples at tt", "model.dnl_lsb", "LSB", "samples"),
    ("INL", "model.inl_lsb", "LSB", "corners"),
    ("INL, 8 mismatch samples at tt", "model.inl_lsb", "LSB", "samples"),
    ("comparator offset before calibration", "model.comparator_offset_mv", "mV", "corners"),
    ("comparator offset before calibration, 8 samples", "model.comparator_offset_mv", "mV", "samples"),
    ("radix spread from the noise estimate, 1 sigma", "model.radix_spread_pct", "%", "corners"),
    ("radix error of the logic's estimate, stage A", "loop.radix_error_a_pct", "%", "corners"),
    ("radix error of the logic's estimate, stage B", "loop.radix_error_b_pct", "%", "corners"),
    ("noiseless model against transistors", "loop.agreement_pct", "%", "corners"),
    ("effective radix, stage A", "loop.fit_radix_a", "", "corners"),
    ("slow-ramp error from the best-fit line", "ramp.error_lsb", "LSB", "corners"),
    ("DC error from the best-fit line", "convert.error_lsb", "LSB", "corners"),
    ("power at 1 MS/s, converter", "power.converter_mw", "mW", "corners"),
    ("power at 1 MS/s, analog macro", "power.macro_mw", "mW", "corners"),
    ("power at 1 MS/s, calibration logic", "power.logic_mw", "mW", "corners"),
    ("power of the calibration logic while it calibrates", "power.logic_calibration_mw", "mW", "corners"),
    ("power of the analog macro, DC levels", "convert.power_mw", "mW", "corners"),
    ("wake-up and start-up", "wakeup.settle_us", "us", "corners"),
    ("power-down current of the analog loop and clock generator, clock running", "powerdown.idd_ua", "uA", "corners"),
    ("power of the logic in power-down, clock running", "power.logic_powerdown_uw", "uW", "corners"),
    ("OTA loop phase margin", "stability.pm_deg", "deg", "corners"),
    ("CMFB loop phase margin", "stability.cm_pm_deg", "deg", "corners"),
    ("gain-booster loop phase margin", "stability.booster_pm_deg", "deg", "corners"),
    ("calibration, release to solved", "logic.cal_cycles", "cycles", "corners"),
    ("first valid code after wake-up, 14 MHz", "logic.first_code_us", "us", "corners"),
    ("setup slack, slow and fast, 5 % derate", "flow.setup_slack_ns", "ns", "corners"),
    ("hold slack, slow and fast, 5 % derate", "flow.hold_slack_ns", "ns", "corners"),
]
LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(folder):
    """{name: value} that a run printed in its logs; a name printed twice keeps its last value."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = LINE.fullmatch(line)
                if match:
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        continue
    return found


def values(run, figure, scope):
    """[(where, value)] of one figure over the corners or the mismatch samples."""
    bench, name = figure.split(".")
    folder = run / "spec" / bench
    if not folder.is_dir():
        return []
    found = []
    for place in sorted(folder.iterdir()):
        sample = "_sample_" in place.name
        if (scope == "samples") != sample or (not sample and place.name not in CORNERS):
            continue
        value = figures(place).get(name)
        if value is not None:
            found.append((place.name, value))
    return found


def number(value):
    return f"{value:.4g}"


def table(run, title):
    lines = [".. generated by doc/characteristics.py from " + title + "; do not edit", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Where", "     - Source"]
    for parameter, figure, unit, scope in ROWS:
        found = values(run, figure, scope)
        if not found:
            continue
        numbers = [value for _, value in found]
        typical = [value for where, value in found if where == "tt"]
        where = f"{len(found)} samples" if scope == "samples" else ", ".join(where for where, _ in sorted(
            found, key=lambda item: CORNERS.index(item[0])))
        spread = len(numbers) > 1
        lines += [f"   * - {parameter}", f"     - {number(min(numbers)) if spread else ''}",
                  f"     - {number(typical[0]) if typical and scope == 'corners' else ''}",
                  f"     - {number(max(numbers)) if spread or not typical else ''}",
                  f"     - {unit}", f"     - {where}", f"     - {SOURCE.get(figure, SOURCE[figure.split('.')[0]])}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", type=pathlib.Path)
    parser.add_argument("--run", dest="title", required=True, help="the run's name, as the datasheet cites it")
    args = parser.parse_args(argv)
    if not (args.run / "spec").is_dir():
        parser.error(f"{args.run} holds no spec folder")
    sys.stdout.write(table(args.run, args.title))
    return 0


if __name__ == "__main__":
    sys.exit(main())
