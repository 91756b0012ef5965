"""CPU seconds of every run of a sign-off run folder, by bench and corner.

Every deck ends by printing spice_cpu_s, the user and system time of its own ngspice process, because the analysis
time that ngspice prints is elapsed time in this build and reads high on a busy machine. A command bench (model,
logic, flow) prints its own cpu_s, the CPU time of its child processes, and so does a post script that simulates
(power), whose figure is added to its deck's. The flow is place and route, not simulation, so its time is totalled
apart.
"""

import argparse
import pathlib
import re
import sys

# ngspice's shell command drops the blanks around the equals sign
DECK = re.compile(r"^spice_cpu_s\s*=\s*(\S+)", re.MULTILINE)
COMMAND = re.compile(r"^cpu_s = (\S+)", re.MULTILINE)
NOT_SIMULATION = {"flow"}


class CpuError(ValueError):
    pass


def single_figure(log, pattern, name, absent=None):
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise CpuError(f"{log}: {error.strerror}") from None
    found = pattern.findall(text)
    if not found and absent is not None:
        return absent
    if len(found) != 1:
        raise CpuError(f"{log}: expected one {name} figure, found {len(found)}")
    try:
        seconds = float(found[0])
    except ValueError:
        raise CpuError(f"{log}: unreadable {name} {found[0]!r}") from None
    if not seconds >= 0:
        raise CpuError(f"{log}: {name} of {found[0]!r}")
    return seconds


def command_seconds(log):
    """The cpu_s figure that a command bench printed in its command.log."""
    return single_figure(log, COMMAND, "cpu_s")


def deck_seconds(log):
    """The spice_cpu_s figure that a deck printed at its end in its run.log."""
    return single_figure(log, DECK, "spice_cpu_s")


def logs(folder):
    """((bench, corner or sample), log) for every run.log and command.log in a spec/BENCH/CORNER folder below
    folder; the runs of a planted fault carry the fault's folder in front of the bench's name."""
    folder = pathlib.Path(folder)
    found = sorted(folder.glob("**/spec/*/*/run.log")) + sorted(folder.glob("**/spec/*/*/command.log"))
    if not found:
        raise CpuError(f"{folder}: no run.log or command.log under spec/")
    for log in found:
        owner = log.parent.parent.parent.parent.relative_to(folder).as_posix()
        bench = log.parent.parent.name if owner == "." else f"{owner}/{log.parent.parent.name}"
        yield (bench, log.parent.name), log


def post_seconds(log):
    """The cpu_s figure that a deck's post script printed in its post.log, or 0 for a post that prints none."""
    return single_figure(log, COMMAND, "cpu_s", absent=0.0) if log.exists() else 0.0


def read(log):
    if log.name == "run.log":
        return deck_seconds(log) + post_seconds(log.with_name("post.log"))
    return command_seconds(log)


def table(folder):
    """{(bench, corner or sample): seconds}; any run without a readable figure fails."""
    return {key: read(log) for key, log in logs(folder)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    simulation, placement, missing = 0.0, 0.0, []
    for folder in args.folders:
        name = pathlib.Path(folder).name
        try:
            runs = list(logs(folder))
        except CpuError as error:
            missing.append(str(error))
            continue
        for (bench, corner), log in runs:
            try:
                seconds = read(log)
            except CpuError as error:
                print(f"{name}: {bench} {corner} no figure")
                missing.append(str(error))
                continue
            print(f"{name}: {bench} {corner} {seconds:.0f} s")
            if bench.split("/")[-1] in NOT_SIMULATION:
                placement += seconds
            else:
                simulation += seconds
    print(f"simulation: {simulation:.0f} s, {simulation / 3600:.2f} core-hours")
    print(f"flow: {placement:.0f} s, {placement / 3600:.2f} core-hours")
    for reason in missing:
        print(f"no cpu figure: {reason}")
    if missing:
        print(f"the totals leave out {len(missing)} run(s) without a figure")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
