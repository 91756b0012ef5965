"""Captured decisions replayed into the logic's own fixed-point solve (gull_radix_calibration) in Icarus."""

import argparse
import dataclasses
import pathlib
import re
import subprocess
import sys
import tempfile

from . import decisions

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["benches/cosim/calibration_replay.sv", "rtl/gull_radix_calibration.sv", "rtl/gull_radix_clock_gate.sv"]
ONE = 1 << 23
CAPTURE_LENGTH = 20
TIME_LIMIT = 120


class ReplayError(RuntimeError):
    pass


@dataclasses.dataclass
class Result:
    recip_a: int
    recip_b: int
    radix_a: float
    radix_b: float
    cycles: int


def _kind_and_bits(capture):
    if isinstance(capture, decisions.Capture):
        return capture.kind, list(capture.bits)
    kind, bits = capture
    return kind, list(bits)


def repeat_count(captures):
    """The number of captures of each kind, which must be the same for kinds 1 to 4 and lie between 1 and 4."""
    counts = {kind: 0 for kind in (1, 2, 3, 4)}
    for capture in captures:
        kind, bits = _kind_and_bits(capture)
        if kind not in counts:
            raise ReplayError(f"capture kind {kind} is not 1 to 4")
        if len(bits) != CAPTURE_LENGTH or set(bits) - {0, 1}:
            raise ReplayError(f"a capture of kind {kind} is not {CAPTURE_LENGTH} decisions of 0 or 1")
        counts[kind] += 1
    if len(set(counts.values())) != 1 or not 1 <= counts[1] <= 4:
        raise ReplayError(f"each kind needs the same number of captures, 1 to 4, found {counts}")
    return counts[1]


def write_captures(path, captures, header=None):
    lines = [f"# {line}" for line in (header or [])]
    for capture in captures:
        kind, bits = _kind_and_bits(capture)
        lines.append(f"{kind} {''.join(str(bit) for bit in bits)}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_captures(path):
    """(kind, bits) from a file of "kind bits" lines, with '#' comments, or from the logic's log."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ReplayError(f"{path}: {error.strerror}") from None
    if any(line.startswith(("wake", "capture", "raw")) for line in text.splitlines()):
        try:
            return [(capture.kind, capture.bits) for capture in decisions.read_log(path).captures]
        except decisions.LogError as error:
            raise ReplayError(str(error)) from None
    captures = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in ("1", "2", "3", "4") or len(words[1]) != CAPTURE_LENGTH \
                or set(words[1]) - {"0", "1"}:
            raise ReplayError(f"{path}:{number}: expected a kind 1 to 4 and 20 decisions, found {line!r}")
        captures.append((int(words[0]), [int(bit) for bit in words[1]]))
    return captures


def _run(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise ReplayError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ReplayError(f"{command[0]} ran past {TIME_LIMIT} s") from None


def parse(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    try:
        recip_a, recip_b, cycles = int(values["recip_a"]), int(values["recip_b"]), int(values["solve_cycles"])
    except (KeyError, ValueError):
        raise ReplayError(f"the replay printed no solved radices:\n{text}") from None
    if not 0 < recip_a < 2 * ONE or not 0 < recip_b < 2 * ONE:
        raise ReplayError(f"reciprocal radices {recip_a} and {recip_b} are out of range")
    return Result(recip_a, recip_b, ONE / recip_a, ONE / recip_b, cycles)


def run(captures, folder=None):
    """The logic's solve of the captures (each kind the same number of times, 1 to 4), as a Result."""
    repeats = repeat_count(captures)
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(folder or scratch).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        write_captures(folder / "captures.txt", captures)
        build = _run(["iverilog", "-g2012", "-Wall", "-o", str(folder / "replay.vvp"),
                      *[str(ROOT / source) for source in SOURCES]], folder)
        if build.returncode:
            raise ReplayError(f"iverilog failed:\n{build.stderr}")
        simulation = _run(["vvp", "-n", str(folder / "replay.vvp"), "+captures=captures.txt",
                           f"+repeats={repeats}"], folder)
        (folder / "replay.log").write_text(simulation.stdout + simulation.stderr)
        if simulation.returncode or "FATAL" in simulation.stdout + simulation.stderr:
            raise ReplayError(f"vvp failed:\n{simulation.stdout}{simulation.stderr}")
        return parse(simulation.stdout)


def radices(captures, folder=None):
    """(beta_A, beta_B) from the logic's own q1.23 reciprocal radices."""
    result = run(captures, folder)
    return result.radix_a, result.radix_b


def synthesize(beta_a, beta_b, repeats=1, threshold_a=0.0, threshold_b=0.0, start=0.0, count=CAPTURE_LENGTH):
    """Captures of an ideal loop whose stages have equal dac steps and gains equal to the radices (r' = beta r - d in
    units of the dac step, stage A first), kinds 1 to 4 in turn. Kinds 1 and 2 force decision 0 low and high, and
    kinds 3 and 4 hold stage A at mid-scale (recorded as 0) and force decision 1 low and high.
    """
    captures = []
    for _ in range(repeats):
        for kind in (1, 2, 3, 4):
            residue, bits = start, []
            for n in range(count):
                stage_a = n % 2 == 0
                sign = 1 if residue > (threshold_a if stage_a else threshold_b) else -1
                if kind in (1, 2) and n == 0:
                    sign = 1 if kind == 2 else -1
                if kind in (3, 4) and n == 1:
                    sign = 1 if kind == 4 else -1
                if kind in (3, 4) and n == 0:
                    sign = 0
                bits.append(1 if sign > 0 else 0)
                residue = (beta_a if stage_a else beta_b) * residue - sign
            captures.append((kind, bits))
    return captures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("captures", nargs="?", help="the logic's log or a file of 'kind bits' lines")
    parser.add_argument("--synthesize", nargs=2, type=float, metavar=("BETA_A", "BETA_B"),
                        help="write the captures of an ideal loop with these radices instead")
    parser.add_argument("--repeats", type=int, default=1)
    parser.add_argument("--thresholds", nargs=2, type=float, default=(0.0, 0.0), metavar=("A", "B"),
                        help="comparator thresholds in units of stage B's dac step")
    parser.add_argument("--output", help="file for the synthesized captures")
    args = parser.parse_args(argv)
    if args.synthesize:
        captures = synthesize(*args.synthesize, repeats=args.repeats, threshold_a=args.thresholds[0],
                              threshold_b=args.thresholds[1])
        command = " ".join(["python3 -m gullradix.replay --synthesize", *map(str, args.synthesize),
                            f"--repeats {args.repeats}", "--thresholds", *map(str, args.thresholds),
                            f"--output {args.output}"])
        write_captures(args.output, captures, header=[f"generated by {command}",
                                                      f"ideal loop with radices {args.synthesize[0]} and "
                                                      f"{args.synthesize[1]}, kind and decisions d0 first"])
        return 0
    if not args.captures:
        parser.error("give a file of captures or --synthesize")
    result = run(read_captures(args.captures))
    print(f"radix_a = {result.radix_a:.9f}")
    print(f"radix_b = {result.radix_b:.9f}")
    print(f"recip_a = {result.recip_a}")
    print(f"recip_b = {result.recip_b}")
    print(f"solve_cycles = {result.cycles}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReplayError as error:
        sys.exit(f"replay: {error}")
