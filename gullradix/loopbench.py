"""Figures of the loop benches (ramp, convert, loop) from the waveforms and the logic's log of one ngspice run.

Every stage input is the differential voltage on the sampling MDAC's Cs bottom plates as its top plates start to
open (p1e falling through 90 % of its swing for A, p2e for B). The residue of a stage is the next stage's input, so
each amplify step of the record is one point of that stage's transfer.
"""

import argparse
import dataclasses
import os
import pathlib
import sys

import numpy

from . import agreement, cpu, decisions, decode, linearity, replay, solve, stagefit, waves

FRAME_CYCLES = 14
CAPTURE_CYCLES = 20
THRESHOLD_WINDOW = 0.031
SETTLE_BAND = 1e-4
EDGE_GUARD = 2e-9
SAMPLE_LEVEL = 0.9
LSB = decode.FULL_SCALE / decode.CODES


@dataclasses.dataclass
class Record:
    table: dict
    log: decisions.Log
    period: float
    a_samples: numpy.ndarray
    b_samples: numpy.ndarray


def load(folder):
    table = waves.read_table(folder / "waves.txt")
    log = decisions.read_log(folder / "logic.log")
    # the top-plate switch is still fully on where its gate has fallen by a tenth of the swing
    level = SAMPLE_LEVEL * float(numpy.max(table["p1"]))
    a_samples = waves.crossings(table["time"], table["p1e"], level, "fall")
    b_samples = waves.crossings(table["time"], table["p2e"], level, "fall")
    if len(a_samples) < 4 or len(b_samples) < 4:
        raise waves.WaveError("the record holds too few sampling instants")
    period = float(numpy.median(numpy.diff(a_samples))) / 2
    return Record(table, log, period, a_samples, b_samples)


def frame_inputs(record, report_time, frame_length, count):
    """Sampled inputs x_0 .. x_count of the frame of frame_length cycles whose decisions were reported at report_time.

    The logic reports half a cycle and 1 ns after the rising clock edge that starts the next frame, and decision n
    falls at the end of cycle n, just after a rising clock edge.
    """
    next_start = report_time - 1e-9 - record.period / 2
    inputs = []
    for n in range(count + 1):
        cycle_end = next_start - (frame_length - 1 - n) * record.period
        edges = record.a_samples if n % 2 == 0 else record.b_samples
        instant = waves.nearest_after(edges, cycle_end - 1e-9, within=6e-9)
        column = "a_bottom" if n % 2 == 0 else "b_bottom"
        inputs.append(float(waves.sample(record.table["time"], record.table[column], instant)[0]))
    return numpy.array(inputs)


def stage_points(record):
    """(stage A points, stage B points, conversions): points are (input, decision, residue) lists."""
    points = {"a": [], "b": []}
    conversions = []
    for frame in record.log.frames:
        signs = decisions.signs(frame.bits)
        inputs = frame_inputs(record, frame.time, FRAME_CYCLES, 13)
        for n in range(13):
            points["a" if n % 2 == 0 else "b"].append((inputs[n], signs[n], inputs[n + 1]))
        conversions.append((inputs[0], signs))
    for capture in record.log.captures:
        signs = decisions.signs(capture.bits)
        inputs = frame_inputs(record, capture.time, CAPTURE_CYCLES, 19)
        for n in range(19):
            if n == 0 and capture.kind in (3, 4):
                continue
            points["a" if n % 2 == 0 else "b"].append((inputs[n], signs[n], inputs[n + 1]))
    return points["a"], points["b"], conversions


def fits(record, least_per_decision):
    points_a, points_b, conversions = stage_points(record)
    stage_a = stagefit.fit_stage(*zip(*points_a), least_per_decision=least_per_decision)
    stage_b = stagefit.fit_stage(*zip(*points_b), least_per_decision=least_per_decision)
    peak = max(abs(residue) for _, _, residue in points_a + points_b)
    return stage_a, stage_b, conversions, peak


def settling(record):
    """(settling time, edge step): the longest time from the start of an amplify phase until the output stays within
    0.1 mV of its value 2 ns before the next stage samples it, and the largest step of the output in those 2 ns,
    where the clock edge that ends the phase arrives."""
    table, level = record.table, 0.5 * float(numpy.max(record.table["p1"]))
    # the logic selects the input half a cycle before each frame, whose cycle 0 has stage B amplify an unused step
    if not record.log.selects:
        raise decisions.LogError("the log shows no frame")
    frame_starts = numpy.array(record.log.selects) + record.period / 2
    worst, step = 0.0, 0.0
    for output, phase, samples in (("a_out", "p2", record.b_samples), ("b_out", "p1", record.a_samples)):
        for start in waves.crossings(table["time"], table[phase], level, "rise"):
            later = samples[(samples > start) & (samples < start + record.period)]
            unused = output == "b_out" and numpy.any(numpy.abs(frame_starts - start) < record.period / 2)
            if not later.size or start < frame_starts[0] or unused:
                continue
            reference = later[0] - EDGE_GUARD
            inside = (table["time"] >= start) & (table["time"] <= reference)
            final, at_sample = waves.sample(table["time"], table[output], [reference, later[0]])
            settled = waves.settling_time(table["time"][inside], table[output][inside], final, SETTLE_BAND)
            worst = max(worst, settled - start)
            step = max(step, abs(at_sample - final))
    return worst, step


def cpu_rate(folder, simulated):
    """CPU seconds per microsecond of transient, from the spice_cpu_s that the deck printed in run.log."""
    return cpu.deck_seconds(folder / "run.log") / (simulated * 1e6)


def cycle0_errors(conversions, offset=0.0):
    """Frames whose first decision disagrees with the sign of an input outside the redundancy window."""
    return sum(1 for volts, signs in conversions if abs(volts - offset) > THRESHOLD_WINDOW and signs[0] != numpy.sign(volts))


def conversion_error(conversions, beta_a, beta_b, step_b):
    """(worst code error from the best-fit line, codes, worst decoded-less-sampled error before quantisation), in LSB."""
    inputs = numpy.array([volts for volts, _ in conversions])
    decoded = numpy.array([decode.value(signs, beta_a, beta_b, step_b) for _, signs in conversions])
    codes = decode.code(decoded)
    _, _, errors = linearity.line_error(inputs / LSB, codes)
    _, _, transfer = linearity.line_error(inputs / LSB, decoded / LSB)
    return linearity.worst(errors), codes, linearity.worst(transfer)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=("ramp", "convert", "loop"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    record = load(folder)

    stage_a, stage_b, conversions, peak = fits(record, 9)
    settle, step = settling(record)
    beta_a, beta_b = stagefit.radices(stage_a, stage_b)
    figures = {
        "fit_radix_a": beta_a, "fit_radix_b": beta_b,
        "fit_gain_a": stage_a.gain, "fit_gain_b": stage_b.gain,
        "fit_step_a_mv": stage_a.step * 1e3, "fit_step_b_mv": stage_b.step * 1e3,
        "fit_residual_a_uv": stage_a.residual_max * 1e6, "fit_residual_b_uv": stage_b.residual_max * 1e6,
        "fit_points_a": stage_a.points, "fit_points_b": stage_b.points,
        "peak_residue_mv": peak * 1e3,
        "settle_ns": settle * 1e9,
        "edge_step_uv": step * 1e6,
        "cpu_s_per_us": cpu_rate(folder, record.table["time"][-1]),
    }
    if args.bench in ("ramp", "convert"):
        if len(conversions) < (16 if args.bench == "ramp" else 6):
            raise ValueError(f"only {len(conversions)} conversions were reported")
        error, codes, transfer = conversion_error(conversions, beta_a, beta_b, stage_b.step)
        figures["error_lsb"] = abs(error)
        figures["transfer_error_lsb"] = abs(transfer)
        figures["samples"] = len(conversions)
        figures["cycle0_sign_errors"] = cycle0_errors(conversions)
        figures["code_span"] = int(codes.max() - codes.min())
    if args.bench == "loop":
        # the rows want the logic's own fixed-point estimate, so the floating-point reference is printed apart
        captured = [(capture.kind, decisions.signs(capture.bits)) for capture in record.log.captures]
        estimate_a, estimate_b = solve.solve(*solve.difference_sums(captured))
        figures["reference_radix_a"] = estimate_a
        figures["reference_radix_b"] = estimate_b
        figures["reference_radix_error_a_pct"] = abs(estimate_a / beta_a - 1) * 100
        figures["reference_radix_error_b_pct"] = abs(estimate_b / beta_b - 1) * 100
        figures["captures"] = len(captured)

        # the logic's own q1.23 solve of the same captures, replayed in icarus after the transient
        logic_a, logic_b = replay.radices(record.log.captures, folder / "replay")
        figures["radix_a"] = logic_a
        figures["radix_b"] = logic_b
        figures["radix_error_a_pct"] = abs(logic_a / beta_a - 1) * 100
        figures["radix_error_b_pct"] = abs(logic_b / beta_b - 1) * 100

        # the same logic on the noiseless model of this run's stage fits
        model_a, model_b = agreement.model_radices(stage_a, stage_b, folder)
        figures["model_radix_a"] = model_a
        figures["model_radix_b"] = model_b
        figures["agreement_pct"] = max(abs(model_a / logic_a - 1), abs(model_b / logic_b - 1)) * 100
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
