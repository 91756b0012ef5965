"""Power of the whole converter at 1 MS/s: the analog macro from the power deck, and the routed logic from OpenSTA
with the switching activity of a gate-level simulation.

The routed netlist, annotated with its typical-corner delays from the SPEF, runs around the real-number loop model
through power-down with the bit clock running, calibration and 100 conversions of a sine. The same testbench on
the rtl must give the same codes. Each window is cut from the one dump and given to OpenSTA's read_vcd.
"""

import argparse
import math
import mmap
import os
import pathlib
import re
import subprocess
import sys
import zlib

from . import decode
from .modelbench import children_seconds

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "power"
MODEL = ROOT / "model" / "gull_radix_analog.sv"
PARAMS = ROOT / "tests" / "cases" / "logic_nominal.params"
REPEATS = 4
SEED = 7
FRAMES = 100
CODE_TOLERANCE = 1
WINDOWS = ("powerdown", "calibration", "conversion")
SCOPE = "power_tb/dut"
ROUTED_FILES = ("6_final.v", "6_final.spef", "6_final.odb", "6_final.sdc")
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
# every group row of report_power, and the total, add up to the total within its six digits
SUM_TOLERANCE = 1e-4
SDF_DROPPED = re.compile(r"\(\s*(COND|INTERCONNECT|TIMINGCHECK|VOLTAGE|TEMPERATURE)\b")
SDF_EMPTY = (r"\(\s*ABSOLUTE\s*\)", r"\(\s*DELAY\s*\)",
             r'\(\s*CELL\s*\(\s*CELLTYPE\s*"[^"]*"\s*\)\s*\(\s*INSTANCE\s*\)\s*\)')
PAREN = re.compile(r"[()]")
CHUNK = 1 << 24


class PowerError(RuntimeError):
    """The bench could not run or its results did not check; no figure may come from it."""


def routed_folder(choice=None):
    """The routed results of the logic's flow: --routed, or the project's own route, which flow/run.sh --current
    waits for while it runs and refuses when it was made from other sources."""
    if choice:
        folder = pathlib.Path(choice)
    else:
        check = subprocess.run([str(ROOT / "flow" / "run.sh"), "--current"], capture_output=True, text=True)
        if check.returncode != 0:
            raise PowerError(check.stderr.strip() or "flow/run.sh --current failed")
        folder = pathlib.Path(check.stdout.strip())
    missing = [name for name in ROUTED_FILES if not (folder / name).is_file()]
    if missing:
        raise PowerError(f"{folder}: no {', '.join(missing)}; run the flow first")
    return folder.resolve()


def kit_files():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    cells = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    flow = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    liberty = flow / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    files = [cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"], liberty
    for path in [*files[0], liberty]:
        if not path.is_file():
            raise PowerError(f"missing {path}")
    return files


# running tools

def run(command, folder, log, environment=None):
    """Runs one tool in folder and keeps its output in log; a failure or an error message raises."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True,
                                env=None if environment is None else os.environ | environment)
    except FileNotFoundError:
        raise PowerError(f"{command[0]} is not installed") from None
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode or re.search(r"\bERROR\b|\bError\b|^error:|\bFATAL\b", output, re.MULTILINE):
        raise PowerError(f"{pathlib.Path(command[0]).name} failed, see {folder / log}:\n{output[-2000:]}")
    return output


# the annotated netlist

def icarus_sdf(text):
    """The sdf without the entries that Icarus cannot use, and the largest wire delay left out (ns).

    Icarus cannot parse OpenSTA's COND expressions, and every conditional arc is also written without its condition.
    Wire delays of the routed block are tens of picoseconds, and annotating them as interconnect paths makes the
    simulation several times slower. Timing checks are not supported, and the operating conditions have no typical
    value. The top cell, which held only wire delays, is left empty and goes too.
    """
    pieces, largest, position = [], 0.0, 0
    for match in SDF_DROPPED.finditer(text):
        if match.start() < position:
            continue
        depth = 0
        for paren in PAREN.finditer(text, match.start()):
            depth += 1 if paren[0] == "(" else -1
            if depth == 0:
                break
        if depth:
            raise PowerError(f"sdf: the {match[1]} entry at offset {match.start()} is not closed")
        if match[1] == "INTERCONNECT":
            for triple in re.findall(r"\(([-+0-9.eE:]+)\)", text[match.start():paren.end()]):
                largest = max([largest] + [float(value) for value in triple.split(":") if value])
        pieces.append(text[position:match.start()])
        position = paren.end()
    pieces.append(text[position:])
    result = "".join(pieces)
    for empty in SDF_EMPTY:
        result = re.sub(empty, "", result)
    return re.sub(r"\n[ \t]*(?=\n)", "", result), largest


def make_netlist(routed, liberty, folder):
    environment = {"POWER_LIBERTY": str(liberty), "POWER_ODB": str(routed / "6_final.odb"),
                   "POWER_SPEF": str(routed / "6_final.spef"), "POWER_SDC": str(ROOT / "flow" / "gull_radix.sdc"),
                   "POWER_NETLIST": "logic.v", "POWER_SDF": "logic.sdf"}
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", BENCH / "netlist.tcl"], folder,
        "netlist.log", environment)
    sdf, largest = icarus_sdf((folder / "logic.sdf").read_text())
    (folder / "logic_icarus.sdf").write_text(sdf)
    return folder / "logic.v", folder / "logic_icarus.sdf", largest


# the testbench

def bench_arguments():
    return [f"+model_params={PARAMS}", f"+model_seed={SEED}", f"+repeats={REPEATS}"]


def run_rtl(folder):
    sources = sorted(ROOT.glob("rtl/*.sv")) + [MODEL, BENCH / "power_tb.sv"]
    run(["iverilog", "-g2012", "-o", "rtl.vvp", *sources], folder, "rtl_build.log")
    return run(["vvp", "-n", "rtl.vvp", *bench_arguments()], folder, "rtl.log")


def run_gate(folder, cells, netlist, sdf):
    sources = [*cells, netlist, MODEL, BENCH / "power_tb.sv"]
    run(["iverilog", "-g2012", "-gspecify", "-o", "gate.vvp", *sources], folder, "gate_build.log")
    output = run(["vvp", "-n", "gate.vvp", *bench_arguments(), f"+sdf={sdf}", "+dump=gate.vcd"], folder, "gate.log")
    for line in output.splitlines():
        if line.startswith("SDF"):
            raise PowerError(f"the annotation of {sdf} failed: {line}")
    return output


def parse_run(text):
    """{'windows': {name: (start, end) ns}, 'codes', 'solves', 'readies', 'failures', 'ended'} of a testbench log;
    the simulator's own lines are passed over."""
    run = {"windows": {}, "codes": [], "solves": [], "readies": [], "failures": [], "ended": False}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "window" and len(words) == 4 and words[1] in WINDOWS and words[1] not in run["windows"]:
                run["windows"][words[1]] = (float(words[2]), float(words[3]))
            elif words[0] == "code" and len(words) == 4:
                run["codes"].append((float(words[1]), float(words[2]), int(words[3])))
            elif words[0] == "solved" and len(words) == 4:
                run["solves"].append((float(words[1]), int(words[2]), int(words[3])))
            elif words[0] == "ready" and len(words) == 2:
                run["readies"].append(float(words[1]))
            elif words[0] == "fail":
                run["failures"].append(" ".join(words[2:]))
            elif words[0] == "end" and len(words) == 3 and not run["ended"]:
                run["ended"] = True
                if int(words[2]) != len(run["failures"]):
                    raise ValueError
            elif words[0] in ("window", "code", "solved", "ready", "end"):
                raise ValueError
        except ValueError:
            raise PowerError(f"unreadable line {line!r}") from None
    return run


def check_runs(rtl, gate):
    """Failures, as lines, of the rtl run and of the gate-level run against it."""
    failures = []
    for name, run in (("rtl", rtl), ("gate", gate)):
        failures += [f"{name}: {failure}" for failure in run["failures"]]
        if not run["ended"]:
            failures.append(f"{name}: the testbench did not reach its end")
        if not run["readies"]:
            failures.append(f"{name}: ready never rose")
        if len(run["codes"]) != FRAMES:
            failures.append(f"{name}: {len(run['codes'])} codes in the conversion window, expected {FRAMES}")
        for window in WINDOWS:
            if window not in run["windows"]:
                failures.append(f"{name}: no {window} window")
            elif not run["windows"][window][1] > run["windows"][window][0]:
                failures.append(f"{name}: the {window} window is empty")
    for _, level, code in rtl["codes"]:
        ideal = int(decode.code(level))
        if abs(code - ideal) > CODE_TOLERANCE:
            failures.append(f"rtl: code {code} at {level} V, ideal {ideal}")
    # solved and ready rise after the cells' delays in the gate-level run, so only their values are compared
    if gate["codes"] != rtl["codes"]:
        failures.append("gate: the codes differ from the rtl's")
    if gate["windows"] != rtl["windows"]:
        failures.append("gate: the windows differ from the rtl's")
    if [solve[1:] for solve in gate["solves"]] != [solve[1:] for solve in rtl["solves"]]:
        failures.append("gate: the solved radices differ from the rtl's")
    return failures


# the windows of the dump

def split_dump(path, windows, folder):
    """{window: path} of one gzipped vcd per window, cut from the testbench's dump.

    The dump starts with the first window and holds every value ($dumpall) at the start of each later one. A window's
    file has the dump's header, the values at its start as initial values and the changes up to and including its
    closing edge, so that OpenSTA's read_vcd takes exactly the window's span from its first and last time stamps.
    """
    files = {}
    with open(path, "rb") as stream, mmap.mmap(stream.fileno(), 0, access=mmap.ACCESS_READ) as dump:
        marker = b"$enddefinitions $end\n"
        header_end = dump.find(marker)
        if header_end < 0:
            raise PowerError(f"{path}: no header")
        header_end += len(marker)
        scale = re.search(rb"\$timescale\s+(\S+)\s+\$end", dump[:header_end])
        if not scale or scale[1] != b"1ps":
            raise PowerError(f"{path}: the time scale is not 1ps")
        starts = [dump.find(b"\n$dumpvars\n", header_end - 1)]
        while starts[-1] >= 0 and len(starts) < len(WINDOWS):
            starts.append(dump.find(b"\n$dumpall\n", starts[-1] + 1))
        if min(starts) < 0 or dump.find(b"\n$dumpall\n", starts[-1] + 1) >= 0:
            raise PowerError(f"{path}: expected one $dumpvars and {len(WINDOWS) - 1} $dumpall blocks")
        for name, block in zip(WINDOWS, starts):
            start, end = (round(time * 1000) for time in windows[name])
            stamp = dump.rfind(b"\n#", 0, block)
            if stamp < 0 or dump[stamp + 2:dump.find(b"\n", stamp + 1)] != str(start).encode():
                raise PowerError(f"{path}: the values of window {name} are not dumped at its start, {start} ps")
            values = dump.find(b"\n", block + 1) + 1
            body = dump.find(b"\n$end\n", values - 1) + 6
            closing = dump.find(f"\n#{end}\n".encode(), body - 1)
            if body < 6 or closing < 0:
                raise PowerError(f"{path}: no time stamp at the end of window {name}, {end} ps")
            # a change in the closing time step belongs to the next window if it comes after that window's values
            cut = dump.find(b"\n#", closing + 1)
            cut = len(dump) if cut < 0 else cut + 1
            cut = min([cut] + [later + 1 for later in starts if body < later < cut])
            files[name] = folder / f"{name}.vcd.gz"
            compressor = zlib.compressobj(1, wbits=31)
            with open(files[name], "wb") as output:
                output.write(compressor.compress(dump[:header_end] + f"#{start}\n$dumpvars\n".encode()))
                for first, last in ((values, body), (body, cut)):
                    for offset in range(first, last, CHUNK):
                        output.write(compressor.compress(dump[offset:min(offset + CHUNK, last)]))
                output.write(compressor.flush())
    return files


# power

def read_report(text):
    """{'sequential', 'combinational', 'clock', 'macro', 'pad', 'total': watts} of report_power, after its
    activity annotation, which must leave no pin unannotated."""
    annotated = re.search(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if not annotated:
        raise PowerError("no activity annotation in the power report")
    if int(annotated[1]):
        raise PowerError(f"{annotated[1]} pins have no activity from the dump")
    number = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in GROUPS + ("Total",):
            if len(words) != 6 or not all(re.fullmatch(number, word) for word in words[1:5]) \
                    or not re.fullmatch(r"\d+(\.\d*)?%", words[5]) or words[0].lower() in rows:
                raise PowerError(f"unreadable power report line {line!r}")
            internal, switching, leakage, total = (float(word) for word in words[1:5])
            if min(internal + switching, leakage, total) < 0 or not math.isfinite(total) \
                    or abs(internal + switching + leakage - total) > SUM_TOLERANCE * max(abs(total), 1e-12):
                raise PowerError(f"power report line does not add up: {line!r}")
            rows[words[0].lower()] = total
    missing = [group for group in GROUPS + ("Total",) if group.lower() not in rows]
    if missing:
        raise PowerError(f"power report without {', '.join(missing)}")
    if not rows["total"] > 0 or abs(sum(rows[group.lower()] for group in GROUPS) - rows["total"]) \
            > SUM_TOLERANCE * rows["total"]:
        raise PowerError("the power report's groups do not add up to its total")
    return rows


def window_power(routed, liberty, vcd, folder, name):
    environment = {"POWER_LIBERTY": str(liberty), "POWER_ODB": str(routed / "6_final.odb"),
                   "POWER_SPEF": str(routed / "6_final.spef"), "POWER_SDC": str(ROOT / "flow" / "gull_radix.sdc"),
                   "POWER_SCOPE": SCOPE, "POWER_VCD": str(vcd)}
    output = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", BENCH / "power.tcl"], folder,
                 f"{name}_power.rpt", environment)
    return read_report(output)


def read_macro(path):
    """The analog macro's power in mW from the deck's macro_power.txt, one line 'macro_mw VALUE'."""
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PowerError(f"{path}: {error.strerror}") from None
    if len(lines) != 1 or len(lines[0]) != 2 or lines[0][0] != "macro_mw":
        raise PowerError(f"{path}: expected one line 'macro_mw VALUE'")
    try:
        value = float(lines[0][1])
    except ValueError:
        raise PowerError(f"{path}: {lines[0][1]!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise PowerError(f"{path}: macro power of {lines[0][1]} mW")
    return value


def converter_mw(macro_mw, logic_mw):
    return macro_mw + logic_mw


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--routed", help="the flow's results folder with 6_final.v, .spef, .odb and .sdc")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    macro = read_macro(folder / "macro_power.txt")
    routed = routed_folder(args.routed)
    cells, liberty = kit_files()
    cpu = {}

    used = children_seconds()
    netlist, sdf, wire_delay = make_netlist(routed, liberty, folder)
    cpu["netlist"], used = children_seconds() - used, children_seconds()

    rtl = parse_run(run_rtl(folder))
    cpu["rtl"], used = children_seconds() - used, children_seconds()

    gate = parse_run(run_gate(folder, cells, netlist, sdf))
    cpu["gate"], used = children_seconds() - used, children_seconds()
    failures = check_runs(rtl, gate)
    if failures:
        raise PowerError("the gate-level run failed:\n" + "\n".join(failures))

    dumps = split_dump(folder / "gate.vcd", gate["windows"], folder)
    (folder / "gate.vcd").unlink()
    power = {name: window_power(routed, liberty, dumps[name], folder, name) for name in WINDOWS}
    cpu["power"] = children_seconds() - used

    logic = power["conversion"]["total"] * 1e3
    figures = {
        "logic_mw": logic,
        "logic_calibration_mw": power["calibration"]["total"] * 1e3,
        "logic_powerdown_uw": power["powerdown"]["total"] * 1e6,
        "converter_mw": converter_mw(macro, logic),
        "logic_clock_mw": power["conversion"]["clock"] * 1e3,
        "logic_sequential_mw": power["conversion"]["sequential"] * 1e3,
        "logic_combinational_mw": power["conversion"]["combinational"] * 1e3,
        "wire_delay_max_ns": wire_delay,
        "codes": len(gate["codes"]),
    }
    figures |= {f"cpu_{step}_s": seconds for step, seconds in cpu.items()}
    figures["cpu_s"] = children_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PowerError as error:
        sys.exit(f"powerbench: {error}")
