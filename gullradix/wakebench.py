"""Wake-up figures: time from the release of power-down until the bias current and each OTA's output common mode settle.

Every line is sampled once per bit cycle, where a top-plate switch opens, so that the ripple of the switching does not
count. The bias current is judged on the gates of the current sources, vbp and vbn: 0.5 mV there is about 1 % of the
current at their gm/Id. The output common mode is judged at the end of each amplify phase within 2 mV. The two
common-mode references that the bias makes, vcmi and vcmfb, are bias lines and are judged as the bias current is,
within 1 % of their level.

Each line is judged against its level in the last sampled cycle before the logic starts its first frame, and must
have settled at least MARGIN before that frame. The step of each sampled level once conversions run is printed apart.
"""

import argparse
import os
import pathlib
import sys

import numpy

from . import decisions, waves
from .loopbench import cpu_rate

CURRENT_GATES = ("vbp", "vbn")
REFERENCES = ("vcmi", "vcmfb")
OTHER_LINES = ("vbpc", "vbnc")
GATE_BAND = 0.5e-3
COMMON_BAND = 2e-3
REFERENCE_SHARE = 0.01
MARGIN = 0.25e-6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    table = waves.read_table(folder / "waves.txt")
    log = decisions.read_log(folder / "logic.log")
    time, swing = table["time"], float(numpy.max(table["p1e"]))
    releases = waves.crossings(time, table["powerdown"], 0.5 * swing, "fall")
    if not releases.size:
        raise waves.WaveError("power-down was never released")
    release, end = float(releases[-1]), float(time[-1])
    starts = [moment for moment in log.selects if moment > release]
    if not starts:
        raise decisions.LogError("the logic started no frame after the release")
    start = starts[0]

    def instants(edge, until):
        found = waves.crossings(time, table[edge], 0.9 * swing, "fall")
        found = found[(found > release) & (found < until)]
        if found.size < 8:
            raise waves.WaveError(f"too few cycles after the release on {edge}")
        return found

    def settled(name, edge, band=None):
        moments = instants(edge, start)
        samples = waves.sample(time, table[name], moments)
        band = REFERENCE_SHARE * abs(samples[-1]) if band is None else band
        when = waves.settling_time(moments, samples, samples[-1], band)
        step = waves.sample(time, table[name], instants(edge, end)[-1:])[0] - samples[-1]
        return when, step

    edges = {"a_common": "p2e"}
    bands = {name: GATE_BAND for name in CURRENT_GATES}
    bands.update(a_common=COMMON_BAND, b_common=COMMON_BAND)
    bands.update({name: None for name in REFERENCES})
    judged = {name: settled(name, edges.get(name, "p1e"), band) for name, band in bands.items()}
    for name, (when, step) in judged.items():
        if when > start - MARGIN:
            raise waves.WaveError(f"{name} had not settled {MARGIN * 1e6:g} us before the first frame")
        print(f"settle_{name}_us = {max(when - release, 0.0) * 1e6:.4g}")
        print(f"step_{name}_mv = {step * 1e3:.4g}")
    for name in OTHER_LINES:
        print(f"settle_{name}_us = {max(settled(name, 'p1e', GATE_BAND)[0] - release, 0.0) * 1e6:.4g}")
    print(f"settle_us = {max(max(when for when, _ in judged.values()) - release, 0.0) * 1e6:.4g}")
    print(f"cpu_s_per_us = {cpu_rate(folder, end):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
