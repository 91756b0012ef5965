"""The logic's self-checking bench: sequencer, solve and encoder around the real-number model, and the reset test."""

import argparse
import dataclasses
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

from . import decode

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ["rtl/gull_radix_logic.sv", "rtl/gull_radix_calibration.sv", "rtl/gull_radix_encoder.sv",
       "rtl/gull_radix_clock_gate.sv"]
MODEL = ["model/gull_radix_analog.sv"]
BENCH = ["benches/logic/logic_tb.sv"]
RESET_TEST = ["tests/rtl/reset_tb.sv"]
PARAMETERS = [
    "a_p_c0", "a_p_c1", "a_p_c3", "a_n_c0", "a_n_c1", "a_n_c3", "a_m_c0", "a_m_c1", "a_m_c3",
    "b_p_c0", "b_p_c1", "b_p_c3", "b_n_c0", "b_n_c1", "b_n_c3",
    "swing_v", "cmp_a_offset_v", "cmp_b_offset_v", "cmp_t0_s", "cmp_tau_s", "cmp_window_s",
    "noise_sample_v", "noise_amplify_v",
]
ONE = 1 << 23
PERIOD = 1 / 14e6
WAKE_CYCLES = 28
HALF_SCALE = decode.FULL_SCALE / 2
TIME_LIMIT = 600


class BenchError(RuntimeError):
    """The bench could not run; no figure may come from it."""


@dataclasses.dataclass
class Run:
    codes: list = dataclasses.field(default_factory=list)
    solves: list = dataclasses.field(default_factory=list)
    requests: list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)
    first_code: float = None
    ended: bool = False


def read_params(path):
    """The model's parameters as a dict; every name must be given once, and no other."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in PARAMETERS or words[0] in params:
            raise BenchError(f"{path}:{number}: unknown, repeated or malformed line {line!r}")
        try:
            params[words[0]] = float(words[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: {words[1]!r} is not a number") from None
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise BenchError(f"{path}: missing {', '.join(missing)}")
    return params


def expected_radices(params):
    """(beta_A, beta_B) = (G_A D_B / D_A, G_B D_A / D_B), with G the mean slope and D half the step between the
    transfers of decisions -1 and +1."""
    gain_a = (params["a_p_c1"] + params["a_n_c1"]) / 2
    gain_b = (params["b_p_c1"] + params["b_n_c1"]) / 2
    step_a = (params["a_n_c0"] - params["a_p_c0"]) / 2
    step_b = (params["b_n_c0"] - params["b_p_c0"]) / 2
    if step_a <= 0 or step_b <= 0:
        raise BenchError("a dac step is not positive")
    return gain_a * step_b / step_a, gain_b * step_a / step_b


def ideal_code(volts):
    return int(decode.code(volts))


def parse_run(text):
    """The events that the testbench printed; other lines (the simulator's and the model's own) are passed over."""
    run = Run()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "code" and len(words) == 5:
                run.codes.append((float(words[1]) * 1e-9, float(words[2]), int(words[3]), words[4] == "1"))
            elif words[0] == "solved" and len(words) == 5:
                run.solves.append((float(words[1]) * 1e-9, int(words[2]), int(words[3]), int(words[4])))
            elif words[0] == "request" and len(words) == 2 and words[1] in ("1", "2"):
                run.requests.append(int(words[1]))
            elif words[0] == "first_code" and len(words) == 2:
                run.first_code = float(words[1]) * 1e-9
            elif words[0] == "fail":
                run.failures.append(" ".join(words[2:]))
            elif words[0] == "end" and len(words) == 3:
                run.ended = True
            elif words[0] in ("code", "solved", "request", "first_code", "end"):
                raise ValueError
        except ValueError:
            raise BenchError(f"unreadable line {line!r}") from None
    if not run.ended:
        raise BenchError("the testbench did not reach its end")
    return run


def check_run(case, run, params, radix_tolerance, code_tolerance):
    """Failures of one case, as lines saying what failed, and the worst radix error in percent."""
    name = case["name"]
    failures = [f"{name}: {failure}" for failure in run.failures]
    worst = 0.0
    solves = case.get("solves", 1)
    if len(run.solves) != solves:
        failures.append(f"{name}: {len(run.solves)} solves reported, expected {solves}")
    # a solve needs the wake-up wait, the captures and at least its four passes of 20 cycles
    repeats = case["repeats"] if 1 <= case["repeats"] <= 4 else 4
    for _, _, _, cycles in run.solves:
        if cycles < WAKE_CYCLES + 80 * repeats + 80:
            failures.append(f"{name}: solved {cycles} cycles after wake-up, too soon to have used this wake-up's "
                            "captures")
    if "requests" in case and run.requests != case["requests"]:
        failures.append(f"{name}: frame requests found phases {run.requests}, the case is for {case['requests']}")
    if run.solves:
        _, recip_a, recip_b, _ = run.solves[-1]
        expected = expected_radices(params)
        for stage, recip, beta in (("A", recip_a, expected[0]), ("B", recip_b, expected[1])):
            error = abs(ONE / recip / beta - 1) * 100 if recip else float("inf")
            worst = max(worst, error)
            if error > radix_tolerance:
                failures.append(f"{name}: radix of stage {stage} is {ONE / max(recip, 1):.6f} against {beta:.6f}, "
                                f"{error:.4f} % off (tolerance {radix_tolerance} %)")
    levels = sorted({level for _, level, _, settled in run.codes if settled})
    for level in read_levels(case["levels"]) if "levels" in case else []:
        if level not in levels and not any(abs(level - seen) < 1e-9 for seen in levels):
            failures.append(f"{name}: no settled code at {level} V")
    for _, level, code, settled in run.codes:
        if not settled:
            continue
        ideal = ideal_code(level)
        if abs(level) > HALF_SCALE and code != ideal:
            failures.append(f"{name}: code {code} at {level} V beyond full scale, expected {ideal}")
        elif abs(code - ideal) > code_tolerance:
            failures.append(f"{name}: code {code} at {level} V, ideal {ideal}")
    return failures, worst


def read_levels(name):
    levels = []
    path = CASES / name
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    for line in lines:
        text = line.split("#", 1)[0].strip()
        if text:
            try:
                levels.append(float(text))
            except ValueError:
                raise BenchError(f"{path}: unreadable level {line!r}") from None
    return levels


def read_cases(path):
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    cases = table.get("case", [])
    known = {"name", "params", "repeats", "levels", "event", "seed", "figures", "radix_tolerance_pct", "solves",
             "requests"}
    for case in cases:
        if set(case) - known or not {"name", "params", "repeats"} <= set(case):
            raise BenchError(f"{path}: case {case.get('name')} has unknown keys or lacks name, params or repeats")
    if not cases or sum(1 for case in cases if case.get("figures")) != 1:
        raise BenchError(f"{path}: needs cases, and exactly one that gives the figures")
    return table, cases


def run_command(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} ran past {TIME_LIMIT} s") from None
    output = result.stdout + result.stderr
    if result.returncode or re.search(r"\bFATAL\b|\bERROR\b", output):
        raise BenchError(f"{' '.join(command)} failed:\n{output}")
    return output


def build(folder, sources, target):
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    run_command(["iverilog", "-g2012", "-o", str(folder / target), *[str(ROOT / source) for source in sources]],
                folder)
    return folder / target


def case_command(program, case):
    command = ["vvp", "-n", str(program), f"+model_params={CASES / case['params']}", f"+repeats={case['repeats']}"]
    command.append(f"+model_seed={case['seed']}" if "seed" in case else "+model_noiseless")
    if "levels" in case:
        command.append(f"+levels={CASES / case['levels']}")
    if "event" in case:
        command.append(f"+event={case['event']}")
    return command


def unknown_outputs(folder):
    program = build(folder, RTL + RESET_TEST, "reset_tb.vvp")
    output = run_command(["vvp", "-n", str(program), "+count_only"], folder)
    (folder / "reset_tb.log").write_text(output)
    match = re.search(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    if not match:
        raise BenchError(f"the reset test printed no count:\n{output}")
    return int(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cases", default=str(CASES / "logic_cases.toml"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    table, cases = read_cases(args.cases)
    program = build(folder, RTL + MODEL + BENCH, "logic_tb.vvp")
    failures, worst, figures = [], 0.0, {}
    for case in cases:
        params = read_params(CASES / case["params"])
        output = run_command(case_command(program, case), folder)
        (folder / f"{case['name']}.log").write_text(output)
        run = parse_run(output)
        tolerance = case.get("radix_tolerance_pct", table["radix_tolerance_pct"])
        found, error = check_run(case, run, params, tolerance, table["code_tolerance"])
        failures += found
        if "seed" not in case:
            worst = max(worst, error)
        if case.get("figures"):
            if not run.solves or run.first_code is None:
                raise BenchError(f"{case['name']}: no solve or no code to time")
            figures["cal_cycles"] = run.solves[-1][3]
            figures["first_code_us"] = run.first_code * 1e6

    figures["unknown_outputs"] = unknown_outputs(folder)
    figures["failures"] = len(failures)
    figures["radix_error_max_pct"] = worst
    figures["cases"] = len(cases)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for failure in failures:
        print(f"failed: {failure}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        sys.exit(f"logicbench: {error}")
