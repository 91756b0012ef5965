"""The model bench: block decks at one corner or mismatch sample, the model's parameter file from them, and the
real-number model with the logic calibrating and converting a sine, a slow ramp and repeated wake-ups."""

import argparse
import dataclasses
import math
import os
import pathlib
import resource
import subprocess
import sys

import numpy

from . import codedensity, spectrum, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = ["model/gull_radix_analog.sv", "model/gull_radix_model.sv"]

CODES = 1024
FULL_SCALE = 0.8
RECORD = 4096
SINE_CYCLES = 2007
AMPLITUDE = FULL_SCALE / 2 * 10 ** (-1 / 20)
RAMP_END = 0.41
RAMP_SAMPLES = math.ceil(64 * CODES * 2 * RAMP_END / FULL_SCALE)
CALIBRATIONS = 32
# the plan gives every decision five points, and a fit of three terms needs four to leave a residual; a circuit far
# from the design radix, such as the planted Cs fault, may leave only four
LEAST_PER_DECISION = 4

# stage plan, one entry per pair of bit cycles: what stage a samples in phase 1 (the shorted input, a level in
# volts or stage b's residue), whether its decision is mid-scale, and the decision forced on stage b at the end of
# the pair after a mid-scale start, as the logic's captures do. Each start is followed by two steps of the loop,
# which the nominal transfer predicts well enough that every decision of both stages gets five or more points,
# also with 8 mV of stage offset, 12 mV of comparator offset and 0.3 % of gain and step error; the starts at
# +-0.395 V reach the ends of the range.
LOOP = "loop"
PLAN = [
    ("zero", True, 1), (LOOP, False, None), (LOOP, False, None),
    (0.2, True, 1), (LOOP, False, None), (LOOP, False, None),
    (0.395, False, None), (LOOP, False, None), (LOOP, False, None),
    (-0.395, False, None), (LOOP, False, None), (LOOP, False, None),
    (0.1, False, None), (LOOP, False, None), (LOOP, False, None),
]
# The switch blocks start from power-down, so one pair of cycles lets the boosters reach their level before the
# first measured sample.
WARMUP = [(0.2, False, None)]
STAGE_START = 20e-9
EDGE = 200e-12
SAMPLE_LEVEL = 0.9

# comparator deck: strobes at 28 MHz, ten search steps over +-24 mV, one strobe of each pair at mid-scale, which
# clears the decision register, then 1 mV and 10 mV of overdrive, of opposite sign on the two pairs so that the
# register turns over at every strobe
STROBE_PERIOD = 1 / 28e6
SEARCH_STEPS = 10
SEARCH_SPAN = 0.048
OVERDRIVES = {"a": [1e-3, 10e-3], "b": [-1e-3, -10e-3]}
FIRST_STROBE = 10e-9


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Fit:
    c0: float
    c1: float
    c3: float
    points: int
    residual: float


# running ngspice

def spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = [kit / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise BenchError(f"the kit's compiled models are missing: {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(title, body):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_spice(folder, name, text, spent):
    """Runs one deck in folder and adds its CPU seconds to spent["spice"], also when it fails. Any error line fails
    the bench."""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    start = children_seconds()
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT)
    finally:
        spent["spice"] += children_seconds() - start
    lines = log.read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {done.returncode}: {'; '.join(errors[:3])}")


def echoed(folder, name, keys):
    """Figures that a deck echoed as 'key = number'."""
    found = {}
    for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in keys:
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise BenchError(f"{name}: {line!r} is not a number") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in the log")
    return found


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def steps(initial, changes, edge=EDGE):
    """PWL points of a level that starts at initial and moves to each (time, level) of changes over one edge."""
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if value != level:
            points += [(time, level), (time + edge, value)]
            level = value
    return points


# stage transfers

def logic_pwl(changes):
    """PWL points of a logic output from (time, high) pairs; one at time 0 sets the level it starts from."""
    level = lambda high: "{vdd}" if high else "0"
    changes = sorted(changes)
    state = bool(changes and changes[0][0] == 0.0 and changes[0][1])
    points = [f"0 {level(state)}"]
    for time, high in changes:
        if time > 0 and high != state:
            points.append(f"{time:.6g} {level(state)} {time + EDGE:.6g} {level(high)}")
            state = high
    return " ".join(points)


def stage_deck(bit_period):
    """The loop with the bench in place of the logic, running the plan once from the stages' operating point."""
    schedule = WARMUP + PLAN
    cycle = lambda index: STAGE_START + index * bit_period
    falling = lambda index: cycle(index) + bit_period / 2
    select, short, mid, force, value, level = [], [], [], [], [], []
    first_level = 0.0
    for period, (source, at_mid, forced) in enumerate(schedule):
        # the logic selects the input from the falling edge before a frame's first cycle to the one after it
        launch = falling(2 * period - 1) if period else 0.0
        select.append((launch, source != LOOP))
        short.append((launch, source == "zero"))
        mid.append((falling(2 * period), at_mid))
        mid.append((falling(2 * period + 1), False))
        force.append((falling(2 * period + 1), forced is not None))
        force.append((falling(2 * period + 2), False))
        value.append((falling(2 * period + 1), forced == 1))
        value.append((falling(2 * period + 2), False))
        if isinstance(source, float):
            if period == 0:
                first_level = source
            else:
                level.append((cycle(2 * period - 1), source))

    level_points = steps(first_level, level, edge=1e-9)
    input_p = " ".join(f"{time:.6g} {{vdd/2{value / 2:+.6g}}}" for time, value in level_points)
    input_n = " ".join(f"{time:.6g} {{vdd/2{-value / 2:+.6g}}}" for time, value in level_points)
    stop = cycle(2 * len(schedule)) + 2e-9
    return f""".param tbit={bit_period:.9g} tstart={STAGE_START:.6g}
.include {DECKS / 'stage.sp'}
vinputp inputp 0 pwl({input_p})
vinputn inputn 0 pwl({input_n})
vpd pdsource 0 0
vclockpd clockpdsource 0 pwl(0 {{vdd}} {STAGE_START - 10e-9:.6g} {{vdd}} {STAGE_START - 10e-9 + EDGE:.6g} 0)
vselect selectsource 0 pwl({logic_pwl(select)})
vzero zerosource 0 pwl({logic_pwl(short)})
vmid midsource 0 pwl({logic_pwl(mid)})
vforce forcesource 0 pwl({logic_pwl(force)})
vvalue valuesource 0 pwl({logic_pwl(value)})

.control
tran 2n {stop:.6g}
rusage time traniter tranpoints rejected
set wr_singlescale
set wr_vecnames
let a_bottom = v(a_sp)-v(a_sn)
let b_bottom = v(b_sp)-v(b_sn)
wrdata stage.txt a_bottom b_bottom v(p1e) v(p2e) v(p1) v(p2) v(stra) v(strb) v(dec)
.endc"""


def check_forced(schedule, b_decisions):
    """Stage b's decisions, {period: +1 or -1} for the periods whose b decision was read, against those that the
    schedule forced at the end of the period before."""
    for period, (_, _, forced) in enumerate(schedule):
        if forced is None:
            continue
        if period + 1 not in b_decisions:
            raise BenchError(f"no decision of stage b was read after the forced one of pair {period}")
        if b_decisions[period + 1] != forced:
            raise BenchError(f"stage b decided {b_decisions[period + 1]:+d} where {forced:+d} was forced "
                             f"(pair {period})")


def stage_points(table, bit_period):
    """(points of a, points of b, strobe-to-phase window): points are (input, decision, residue) in volts, with
    decision +1, -1, or 0 for mid-scale. Each input is read on the sampling mdac's Cs bottom plates as its top
    plates open, and a residue is the next stage's input."""
    time = table["time"]
    top = float(numpy.max(table["v(p1)"]))
    half = top / 2
    a_edges = waves.crossings(time, table["v(p1e)"], SAMPLE_LEVEL * top, "fall")
    b_edges = waves.crossings(time, table["v(p2e)"], SAMPLE_LEVEL * top, "fall")
    # the top plates open just after the rising clock edge that ends each cycle
    skipped = len(WARMUP)
    schedule = WARMUP + PLAN
    count = len(schedule)
    a_times = [waves.nearest_after(a_edges, STAGE_START + (2 * period + 1) * bit_period - 1e-9, within=6e-9)
               for period in range(count)]
    b_times = [waves.nearest_after(b_edges, STAGE_START + (2 * period + 2) * bit_period - 1e-9, within=6e-9)
               for period in range(count)]
    a_inputs = waves.sample(time, table["a_bottom"], a_times)
    b_inputs = waves.sample(time, table["b_bottom"], b_times)
    dec = table["v(dec)"]
    a_points, b_points, b_decisions = [], [], {}
    for period, (source, at_mid, _) in enumerate(schedule):
        if period:
            read = STAGE_START + (2 * period + 0.5) * bit_period
            b_decisions[period] = 1 if waves.sample(time, dec, read)[0] > half else -1
        if period < skipped:
            continue
        read = STAGE_START + (2 * period + 1.5) * bit_period
        decision = 0 if at_mid else (1 if waves.sample(time, dec, read)[0] > half else -1)
        a_points.append((float(a_inputs[period]), decision, float(b_inputs[period])))
        if source == LOOP and period:
            b_points.append((float(b_inputs[period - 1]), b_decisions[period], float(a_inputs[period])))
    check_forced(schedule, b_decisions)

    windows = []
    for strobe, phase in (("v(stra)", "v(p2)"), ("v(strb)", "v(p1)")):
        strobes = waves.crossings(time, table[strobe], half, "rise")
        edges = waves.crossings(time, table[phase], half, "rise")
        gaps = [edges[edges > moment][0] - moment for moment in strobes if numpy.any(edges > moment)]
        if not gaps:
            raise BenchError(f"no phase edge follows a strobe of {strobe}")
        windows.append(float(numpy.median(gaps)))
    return a_points, b_points, min(windows)


def fit_transfer(points, c3=None):
    """Least-squares r = c0 + c1 x + c3 x^3; with c3 given, only c0 and c1 are fitted."""
    x = numpy.array([point[0] for point in points])
    r = numpy.array([point[2] for point in points])
    if c3 is None:
        columns = numpy.column_stack([numpy.ones_like(x), x, x ** 3])
        (c0, c1, c3), *_ = numpy.linalg.lstsq(columns, r, rcond=None)
        model = columns @ numpy.array([c0, c1, c3])
    else:
        columns = numpy.column_stack([numpy.ones_like(x), x])
        (c0, c1), *_ = numpy.linalg.lstsq(columns, r - c3 * x ** 3, rcond=None)
        model = c0 + c1 * x + c3 * x ** 3
    return Fit(float(c0), float(c1), float(c3), len(points), float(numpy.max(numpy.abs(r - model))))


def stage_fits(a_points, b_points):
    """{'a_p': Fit, ...}: each decision of both stages, and stage a at mid-scale with the mean cubic of its two
    decisions, since the captures hold its input near zero."""
    fits = {}
    for stage, points in (("a", a_points), ("b", b_points)):
        for key, decision in (("p", 1), ("n", -1)):
            chosen = [point for point in points if point[1] == decision]
            if len(chosen) < LEAST_PER_DECISION:
                raise BenchError(f"stage {stage} has {len(chosen)} points with decision {decision:+d}")
            fits[f"{stage}_{key}"] = fit_transfer(chosen)
    middle = [point for point in a_points if point[1] == 0]
    if len(middle) < 2:
        raise BenchError("stage a has fewer than two mid-scale points")
    fits["a_m"] = fit_transfer(middle, c3=(fits["a_p"].c3 + fits["a_n"].c3) / 2)
    return fits


def effective_radices(fits):
    """beta_A = G_A D_B / D_A and beta_B = G_B D_A / D_B, with each stage's gain the mean slope at zero of its two
    fits and its dac step half the distance between their offsets."""
    gain_a = (fits["a_p"].c1 + fits["a_n"].c1) / 2
    gain_b = (fits["b_p"].c1 + fits["b_n"].c1) / 2
    step_a = (fits["a_n"].c0 - fits["a_p"].c0) / 2
    step_b = (fits["b_n"].c0 - fits["b_p"].c0) / 2
    if step_a <= 0 or step_b <= 0:
        raise BenchError("a fitted dac step is not positive")
    return gain_a * step_b / step_a, gain_b * step_a / step_b


# comparator

def comparator_deck():
    strobes = SEARCH_STEPS + 1 + len(OVERDRIVES["a"])
    stop = FIRST_STROBE + 2 * strobes * STROBE_PERIOD + 2e-9
    bodies = []
    for pair, offset in (("a", 0.0), ("b", STROBE_PERIOD)):
        first = FIRST_STROBE + offset
        pulse = f"pulse(0 {{vdd}} {first:.6g} 150p 150p {STROBE_PERIOD / 2 - 150e-12:.6g} {2 * STROBE_PERIOD:.6g})"
        window = [(0.0, 0.0)]
        for index in range(SEARCH_STEPS):
            start = first + 2 * index * STROBE_PERIOD + 4e-9
            height = SEARCH_SPAN / 2 ** (index + 2) / 10e-9
            window += [(start, 0.0), (start + 100e-12, height), (start + 10e-9, height), (start + 10.1e-9, 0.0)]
        changes = [(first + 2 * (SEARCH_STEPS + 1 + index) * STROBE_PERIOD - 10e-9, value)
                   for index, value in enumerate(OVERDRIVES[pair])]
        bodies.append(f"vstrobe{pair} strobe{pair}source 0 {pulse}\n"
                      f"vwindow{pair} window{pair} 0 pwl({pwl(window)})\n"
                      f"vstep{pair} step{pair} 0 pwl({pwl(steps(0.0, changes, edge=100e-12))})")
    mid_start = FIRST_STROBE + 2 * SEARCH_STEPS * STROBE_PERIOD - STROBE_PERIOD / 2
    mid_end = mid_start + 2 * STROBE_PERIOD
    return f""".include {DECKS / 'comparator.sp'}
{chr(10).join(bodies)}
vpd pdsource 0 pwl(0 {{vdd}} 5n {{vdd}} 5.15n 0)
vmid midsource 0 pwl(0 0 {mid_start:.6g} 0 {mid_start + 150e-12:.6g} {{vdd}} {mid_end:.6g} {{vdd}} {mid_end + 150e-12:.6g} 0)

.control
tran 1n {stop:.6g}
rusage time traniter tranpoints rejected
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(searcha) v(searchb) v(stra) v(strb) v(dp) v(dn)
.endc"""


def comparator_figures(table):
    """(threshold of pair a, threshold of pair b, t0, tau): thresholds in volts at the end of the search, decision
    times in seconds from the strobe's edge to the edge of the decision register's output that turns over."""
    time = table["time"]
    half = float(numpy.max(table["v(stra)"])) / 2
    times = {}
    for pair, output in (("a", "v(dp)"), ("b", "v(dn)")):
        strobes = waves.crossings(time, table[f"v(str{pair})"], half, "rise")
        edges = waves.crossings(time, table[output], half, "rise")
        if len(strobes) < SEARCH_STEPS + 1 + len(OVERDRIVES[pair]):
            raise BenchError(f"pair {pair} was strobed {len(strobes)} times")
        for index, overdrive in enumerate(OVERDRIVES[pair]):
            moment = strobes[SEARCH_STEPS + 1 + index]
            later = edges[(edges > moment) & (edges < moment + STROBE_PERIOD / 2)]
            if not later.size:
                raise BenchError(f"pair {pair} gave no decision for {overdrive * 1e3:+g} mV within half a cycle")
            times[(pair, abs(overdrive))] = later[0] - moment
    slow = numpy.mean([times[("a", 1e-3)], times[("b", 1e-3)]])
    fast = numpy.mean([times[("a", 10e-3)], times[("b", 10e-3)]])
    tau = (slow - fast) / math.log(10)
    if tau <= 0:
        raise BenchError("a 10 mV decision was no faster than a 1 mV one")
    return float(table["v(searcha)"][-1]), float(table["v(searchb)"][-1]), float(slow), float(tau)


# model

PARAMETER_NAMES = [
    "a_p_c0", "a_p_c1", "a_p_c3", "a_n_c0", "a_n_c1", "a_n_c3", "a_m_c0", "a_m_c1", "a_m_c3",
    "b_p_c0", "b_p_c1", "b_p_c3", "b_n_c0", "b_n_c1", "b_n_c3", "swing_v",
    "cmp_a_offset_v", "cmp_b_offset_v", "cmp_t0_s", "cmp_tau_s", "cmp_window_s",
    "noise_sample_v", "noise_amplify_v",
]


def parameters(fits, swing, comparator, window, noise_sample, noise_amplify):
    values = {"swing_v": swing, "cmp_window_s": window,
              "noise_sample_v": noise_sample, "noise_amplify_v": noise_amplify}
    values["cmp_a_offset_v"], values["cmp_b_offset_v"], values["cmp_t0_s"], values["cmp_tau_s"] = comparator
    for key, fit in fits.items():
        values[f"{key}_c0"], values[f"{key}_c1"], values[f"{key}_c3"] = fit.c0, fit.c1, fit.c3
    return values


def write_parameters(path, values, note):
    lines = [f"# {note}", "# noise_sample_v and noise_amplify_v are estimates from .noise"]
    lines += [f"{name} {values[name]:.9g}" for name in PARAMETER_NAMES]
    path.write_text("\n".join(lines) + "\n")


def build_model(folder):
    sources = [str(ROOT / name) for name in MODEL_SOURCES] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "gull_radix_model", "-Mdir", str(folder / "verilated"), "-o", "model"] + sources
    with open(folder / "verilator.log", "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    binary = folder / "verilated" / "model"
    if done.returncode != 0 or not binary.is_file():
        raise BenchError(f"verilator failed (exit {done.returncode}), see verilator.log")
    return binary


def read_model_output(path):
    """(codes, calibrations) that a model run wrote; calibrations are (recip_a, recip_b, cycles), radices in Q1.23."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    codes, calibrations = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if words[0] == "code" and len(words) == 2:
                codes.append(int(words[1]))
            elif words[0] == "calibration" and len(words) == 4:
                calibrations.append(tuple(int(word) for word in words[1:]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise BenchError(f"{path}:{number}: unreadable line {line!r}") from None
    return numpy.array(codes, dtype=int), calibrations


def run_model(binary, folder, name, arguments):
    out = folder / f"{name}.out"
    with open(folder / f"{name}.log", "w") as stream:
        done = subprocess.run([str(binary), f"+out={out}"] + arguments, cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"model run {name} failed (exit {done.returncode}), see {name}.log")
    return read_model_output(out)


def radices(calibration):
    recip_a, recip_b, _ = calibration
    if recip_a <= 0 or recip_b <= 0:
        raise BenchError(f"the logic solved reciprocal radices {recip_a} and {recip_b}")
    return 2 ** 23 / recip_a, 2 ** 23 / recip_b


def sine_arguments(parameter_file, clock_mhz, seed):
    return [f"+model_params={parameter_file}", f"+model_seed={seed}", f"+clock_mhz={clock_mhz}",
            "+stimulus=sine", f"+sine_cycles={SINE_CYCLES}", f"+amplitude_v={AMPLITUDE:.9g}", f"+samples={RECORD}"]


# bench

def transfer(folder, name, bit_period, spent):
    run_spice(folder, name, deck(f"gull-radix model bench: stage transfers at {1e-6 / bit_period:.0f} MHz",
                                 stage_deck(bit_period)), spent)
    table = waves.read_table(folder / "stage.txt")
    (folder / "stage.txt").rename(folder / f"{name}.txt")
    a_points, b_points, window = stage_points(table, bit_period)
    return stage_fits(a_points, b_points), window, a_points + b_points


def measure(folder, corner, sample, spent):
    """The block decks, then the model; returns the figures. spent["spice"] collects ngspice's CPU seconds."""
    figures = {}

    # block decks
    fits, window, points = transfer(folder, "stage_14mhz", 1 / 14e6, spent)
    run_spice(folder, "comparator", deck("gull-radix model bench: comparator thresholds and decision times",
                                         comparator_deck()), spent)
    comparator = comparator_figures(waves.read_table(folder / "comparator.txt"))
    run_spice(folder, "noise", deck("gull-radix model bench: noise of sampling and amplifying, swing",
                                    f".include {DECKS / 'noise.sp'}"), spent)
    noise = echoed(folder, "noise", ["noise_sample_uv", "noise_amplify_uv", "swing_high_mv", "swing_low_mv"])
    swing = min(noise["swing_high_mv"], noise["swing_low_mv"]) * 1e-3
    noise_sample, noise_amplify = noise["noise_sample_uv"] * 1e-6, noise["noise_amplify_uv"] * 1e-6
    note = f"model parameters at {corner or 'an unnamed corner'}{', mismatch sample ' + sample if sample else ''}"
    values = parameters(fits, swing, comparator, window, noise_sample, noise_amplify)
    write_parameters(folder / "model_14mhz.params", values, note + ", 14 MHz bit clock")

    # the 2 MS/s row is a stretch row judged at the corners, so mismatch samples leave its stage deck out
    fits_2x = None
    if not sample:
        fits_2x, _, _ = transfer(folder, "stage_28mhz", 1 / 28e6, spent)
        write_parameters(folder / "model_28mhz.params",
                         parameters(fits_2x, swing, comparator, window, noise_sample, noise_amplify),
                         note + ", 28 MHz bit clock")

    # the model with the logic
    binary = build_model(folder)
    parameter_file = folder / "model_14mhz.params"
    codes, calibrations = run_model(binary, folder, "sine", sine_arguments(parameter_file, 14, 1))
    figures["enob"] = spectrum.enob(codes, SINE_CYCLES)
    figures["radix_a"], figures["radix_b"] = radices(calibrations[0])
    figures["cal_cycles"] = calibrations[0][2]
    codes, _ = run_model(binary, folder, "ramp", [
        f"+model_params={parameter_file}", "+model_seed=2", "+stimulus=ramp", f"+from_v={-RAMP_END}",
        f"+to_v={RAMP_END}", f"+samples={RAMP_SAMPLES}"])
    linearity = codedensity.linearity(codes, CODES)
    figures["dnl_lsb"] = linearity.dnl_worst
    figures["inl_lsb"] = linearity.inl_worst
    _, calibrations = run_model(binary, folder, "spread", [
        f"+model_params={parameter_file}", "+model_seed=3", f"+calibrations={CALIBRATIONS}"])
    if len(calibrations) != CALIBRATIONS:
        raise BenchError(f"{len(calibrations)} of {CALIBRATIONS} calibrations were reported")
    estimates = numpy.array([radices(calibration) for calibration in calibrations])
    spread = numpy.std(estimates, axis=0, ddof=1) / numpy.mean(estimates, axis=0) * 100
    figures["radix_spread_pct"] = float(numpy.max(spread))
    figures["radix_spread_a_pct"], figures["radix_spread_b_pct"] = (float(value) for value in spread)
    if fits_2x is not None:
        codes, _ = run_model(binary, folder, "sine_2msps", sine_arguments(folder / "model_28mhz.params", 28, 4))
        figures["enob_2msps"] = spectrum.enob(codes, SINE_CYCLES)

    # block figures
    offsets = comparator[:2]
    figures["comparator_offset_mv"] = max(abs(value) for value in offsets) * 1e3
    figures["comparator_offset_a_mv"], figures["comparator_offset_b_mv"] = (value * 1e3 for value in offsets)
    figures["decision_1mv_ns"] = comparator[2] * 1e9
    figures["decision_tau_ns"] = comparator[3] * 1e9
    figures["strobe_to_phase_ns"] = window * 1e9
    figures["noise_sample_estimate_uv"] = noise_sample * 1e6
    figures["noise_amplify_estimate_uv"] = noise_amplify * 1e6
    figures["swing_mv"] = swing * 1e3
    for label, stage_fits_ in (("", fits), ("_28mhz", fits_2x)):
        if stage_fits_ is None:
            continue
        beta_a, beta_b = effective_radices(stage_fits_)
        figures[f"fit_radix_a{label}"], figures[f"fit_radix_b{label}"] = beta_a, beta_b
        for key, fit in stage_fits_.items():
            figures[f"fit_residual_{key}{label}_uv"] = fit.residual * 1e6
            figures[f"fit_c3_{key}{label}"] = fit.c3
        figures[f"fit_points_min{label}"] = min(fit.points for key, fit in stage_fits_.items() if key != "a_m")
    figures["peak_residue_mv"] = max(abs(point[2]) for point in points) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder).resolve()
    spent = {"spice": 0.0}
    spiceinit(folder)

    # cpu figures are printed also when the bench fails, because the project's cpu table reads every bench's log
    try:
        figures = measure(folder, os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_SEED", ""), spent)
    finally:
        cpu = {"spice_cpu_s": spent["spice"], "cpu_s": children_seconds()}
        for name, value in cpu.items():
            print(f"{name} = {value:.6g}", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, waves.WaveError, spectrum.SpectrumError, codedensity.DensityError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
