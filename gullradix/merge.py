"""Merge the parallel fingers of an extracted cell into one multi-finger device each.

Magic extracts every gate finger of the drawn core as a device of its own, about 440 per core where the schematic
has 31, and each PSP instance costs the same time in every Newton iteration whatever its width. Fingers in parallel
(same model, gate, bulk, length and drain-source pair, in either orientation) become one device whose width,
junction areas and perimeters are the sums and whose ng is the finger count. Devices with every terminal on one net
(shorted dummies) are dropped. Capacitances and every other device are kept as they are.
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
FLIPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "w": "w"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text, where):
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"{where}: cannot read the number {text!r}")
    scale = SCALE[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters_of(words, where):
    found = {}
    for word in words:
        key, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"{where}: parameter {word!r} has no value")
        found[key.lower()] = text
    return found


def merge(text):
    """(merged netlist text, devices extracted, devices after merging)."""
    lines = joined_lines(text)
    if sum(1 for line in lines if line.lower().startswith(".subckt")) != 1:
        raise NetlistError("the netlist must hold exactly one subcircuit")
    kept, groups, extracted = [], {}, 0
    for number, line in enumerate(lines, 1):
        where = f"line {number}"
        words = line.split()
        if not words or words[0][0] not in "xX":
            kept.append(line)
            continue
        extracted += 1
        nets = [word for word in words[1:] if "=" not in word][:-1]
        if len(set(nets)) == 1:
            continue
        if len(words) < 6 or words[5] not in MOS_MODELS:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model = words[0], words[1:5], words[5]
        parameters = parameters_of(words[6:], where)
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"{where}: {name} has no w or l")
        if value(parameters.get("m", "1"), where) != 1:
            raise NetlistError(f"{where}: {name} has a multiplier, which is not merged")
        others = tuple(sorted((key, text) for key, text in parameters.items()
                              if key not in SUMMED + ("l", "ng", "m")))
        key = (model, gate, bulk, tuple(sorted((drain, source))), value(parameters["l"], where), others)
        group = groups.setdefault(key, {"name": name, "drain": drain, "source": source, "ng": 0,
                                        "sums": dict.fromkeys(SUMMED, 0.0)})
        group["ng"] += round(value(parameters.get("ng", "1"), where))
        for field in SUMMED:
            taken = field if drain == group["drain"] else FLIPPED[field]
            if taken in parameters:
                group["sums"][field] += value(parameters[taken], where)
    merged = []
    for (model, gate, bulk, _, length, others), group in groups.items():
        sums = group["sums"]
        fields = [f"w={sums['w']:.6g}", f"l={length:.6g}", f"ng={group['ng']}"]
        fields += [f"{field}={sums[field]:.6g}" for field in ("ad", "as", "pd", "ps") if sums[field] > 0]
        fields += [f"{field}={text}" for field, text in others]
        merged.append(" ".join([group["name"], group["drain"], gate, group["source"], bulk, model] + fields))
    ends = next((index for index, line in enumerate(kept) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise NetlistError("the subcircuit has no .ends")
    devices = sum(1 for line in kept if line.split() and line.split()[0][0] in "xX") + len(merged)
    return "\n".join(kept[:ends] + merged + kept[ends:]) + "\n", extracted, devices


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as stream:
            text = stream.read()
    except OSError as error:
        raise NetlistError(f"{args.netlist}: {error.strerror}") from None
    merged, extracted, devices = merge(text)
    with open(args.output, "w") as stream:
        stream.write(merged)
    print(f"{args.output}: {extracted} devices extracted, {devices} after merging parallel fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
