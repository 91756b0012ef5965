"""CPU seconds of every ngspice run of a sign-off run folder, by bench and corner, from the rusage lines of run.log."""

import argparse
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)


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


def table(folder):
    """{(bench, corner or sample): seconds} for every run.log in a spec/BENCH/CORNER folder below folder; the runs
    of a planted fault carry the fault's folder in front of the bench's name."""
    runs = {}
    folder = pathlib.Path(folder)
    for log in sorted(folder.glob("**/spec/*/*/run.log")):
        owner = log.parent.parent.parent.parent.relative_to(folder).as_posix()
        bench = log.parent.parent.name if owner == "." else f"{owner}/{log.parent.parent.name}"
        runs[(bench, log.parent.name)] = analysis_seconds(log)
    if not runs:
        raise CpuError(f"{folder}: no run.log under spec/")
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
