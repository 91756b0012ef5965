"""CPU seconds of every run of a sign-off run folder, by bench and corner.

A deck's run.log holds ngspice's analysis time, which this build measures as elapsed time, so it reads high on a
busy machine. A command bench (model, logic, flow) prints its own cpu_s, the CPU time of its child processes.
"""

import argparse
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)
COMMAND = re.compile(r"^cpu_s = (\S+)", re.MULTILINE)


class CpuError(ValueError):
    pass


def analysis_seconds(log):
    """The last analysis time that ngspice printed in one run.log."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise CpuError(f"{log}: {error.strerror}") from None
    found = ANALYSIS.findall(text)
    if not found:
        raise CpuError(f"{log}: no analysis time was printed")
    try:
        return float(found[-1])
    except ValueError:
        raise CpuError(f"{log}: unreadable analysis time {found[-1]!r}") from None


def command_seconds(log):
    """The cpu_s figure that a command bench printed in its command.log."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise CpuError(f"{log}: {error.strerror}") from None
    found = COMMAND.findall(text)
    if len(found) != 1:
        raise CpuError(f"{log}: expected one cpu_s figure, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise CpuError(f"{log}: unreadable cpu_s {found[0]!r}") from None


def table(folder):
    """{(bench, corner or sample): seconds} for every run.log in a spec/BENCH/CORNER folder below folder; the runs
    of a planted fault carry the fault's folder in front of the bench's name."""
    runs = {}
    folder = pathlib.Path(folder)
    logs = sorted(folder.glob("**/spec/*/*/run.log")) + sorted(folder.glob("**/spec/*/*/command.log"))
    for log in logs:
        owner = log.parent.parent.parent.parent.relative_to(folder).as_posix()
        bench = log.parent.parent.name if owner == "." else f"{owner}/{log.parent.parent.name}"
        reader = analysis_seconds if log.name == "run.log" else command_seconds
        runs[(bench, log.parent.name)] = reader(log)
    if not runs:
        raise CpuError(f"{folder}: no run.log or command.log under spec/")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    total = 0.0
    for folder in args.folders:
        for (bench, corner), seconds in table(folder).items():
            print(f"{pathlib.Path(folder).name}: {bench} {corner} {seconds:.0f} s")
            total += seconds
    print(f"total: {total:.0f} s, {total / 3600:.2f} core-hours")
    return 0


if __name__ == "__main__":
    sys.exit(main())
