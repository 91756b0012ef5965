"""Figures of the logic's OpenROAD flow: slack, violations, control delays, cells and area of the routed result.

Each corner's figures come from flow/timing.tcl, one "key value" line each, with the nets that break an antenna rule on
the routed result. Routing violations are the entries of the detailed router's final DRC report. The violation count
adds those two to every setup, hold, max slew, max capacitance and max fanout violation at both corners.
"""

import argparse
import math
import pathlib
import re
import sys

CONTROLS = ("pd", "sel_ext", "zero", "force_en", "force_val", "mid")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
LAYOUT_COUNTS = ("antenna_violations", "cells")
COUNTS = ("setup_violations", "hold_violations", "max_slew_violations", "max_capacitance_violations",
          "max_fanout_violations")
DELAYS = ("control_delay_max_ns", "control_delay_min_ns")

# OpenSTA reports an unconstrained design with an infinite slack of 1e30
LARGEST_TIME = 1e6

DRC_DETAIL = re.compile(r"^\s*(srcs:|bbox\s*=|congestion information:|comment:)")
DRC_VIOLATION = re.compile(r"^\s*violation type:\s*\S")


class FlowError(ValueError):
    pass


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def number(text, kind):
    value = kind(text)
    if kind is float and not (math.isfinite(value) and abs(value) < LARGEST_TIME):
        raise ValueError(text)
    if kind is int and value < 0:
        raise ValueError(text)
    return value


def corner_figures(path):
    """(corner, {key: value}, {(key, port): ns}) from one corner's figure lines; every line must parse."""
    corner, values, delays = None, {}, {}
    for index, line in enumerate(read(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        try:
            if key == "corner" and len(fields) == 2 and corner is None:
                corner = fields[1]
            elif key in SLACKS + ("area_um2",) and len(fields) == 2 and key not in values:
                values[key] = number(fields[1], float)
            elif key in COUNTS + LAYOUT_COUNTS and len(fields) == 2 and key not in values:
                values[key] = number(fields[1], int)
            elif key in DELAYS and len(fields) == 3 and fields[1] in CONTROLS and (key, fields[1]) not in delays:
                delays[(key, fields[1])] = number(fields[2], float)
            else:
                raise ValueError(line)
        except ValueError:
            raise FlowError(f"{path}:{index}: unreadable line {line!r}") from None
    missing = [key for key in SLACKS + COUNTS + LAYOUT_COUNTS + ("area_um2",) if key not in values]
    missing += [f"{key} {port}" for key in DELAYS for port in CONTROLS if (key, port) not in delays]
    if corner is None:
        missing.insert(0, "corner")
    if missing:
        raise FlowError(f"{path}: missing {', '.join(missing)}")
    return corner, values, delays


def route_violations(path):
    """Violations in the detailed router's DRC report; an empty report has none."""
    count = 0
    for index, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        if DRC_VIOLATION.match(line):
            count += 1
        elif not (count and DRC_DETAIL.match(line)):
            raise FlowError(f"{path}:{index}: unreadable line {line!r}")
    return count


def figures(timing_paths, drc_path):
    corners = {}
    for path in timing_paths:
        corner, values, delays = corner_figures(path)
        if corner in corners:
            raise FlowError(f"{path}: corner {corner} twice")
        corners[corner] = (values, delays)
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"corners {sorted(corners)}, not slow and fast")

    slow = corners["slow"][0]
    if any(values[key] != slow[key] for values, _ in corners.values() for key in LAYOUT_COUNTS + ("area_um2",)):
        raise FlowError("the corners read different layouts")

    route = route_violations(drc_path)
    antenna = slow["antenna_violations"]
    timing = sum(values[key] for values, _ in corners.values() for key in COUNTS)

    result = {
        "setup_slack_ns": min(values["setup_slack_ns"] for values, _ in corners.values()),
        "hold_slack_ns": min(values["hold_slack_ns"] for values, _ in corners.values()),
        "violations": route + antenna + timing,
        "route_violations": route,
        "antenna_violations": antenna,
        "timing_violations": timing,
        "control_delay_min_ns": min(delay for _, delays in corners.values()
                                    for (key, _), delay in delays.items() if key == "control_delay_min_ns"),
        "control_delay_max_ns": max(delay for _, delays in corners.values()
                                    for (key, _), delay in delays.items() if key == "control_delay_max_ns"),
        "cells": slow["cells"],
        "area_um2": slow["area_um2"],
    }
    for corner, (values, _) in sorted(corners.items()):
        result[f"setup_slack_{corner}_ns"] = values["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = values["hold_slack_ns"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--timing", nargs="+", required=True, help="figure files of flow/timing.tcl, one a corner")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    args = parser.parse_args(argv)
    try:
        result = figures(args.timing, args.drc)
    except FlowError as error:
        print(f"flowbench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
