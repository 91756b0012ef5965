"""The log that the logic's co-simulation wrapper writes: one event a line, decisions as the dac used them, d0 first."""

import dataclasses


class LogError(ValueError):
    pass


@dataclasses.dataclass
class Frame:
    time: float
    bits: list


@dataclasses.dataclass
class Capture:
    time: float
    kind: int
    bits: list


@dataclasses.dataclass
class Log:
    frames: list
    captures: list
    selects: list = dataclasses.field(default_factory=list)
    wake: float = None
    ready: float = None


def _bits(word, count, where):
    if len(word) != count or set(word) - {"0", "1"}:
        raise LogError(f"{where}: expected {count} decisions of 0 or 1, found {word!r}")
    return [int(bit) for bit in word]


def read_log(path):
    """A Log; times in seconds. Any line that is not one of the known events is an error."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}") from None
    log = Log([], [])
    for number, line in enumerate(text.splitlines(), 1):
        words, where = line.split(), f"{path}:{number}"
        try:
            if words[0] == "raw" and len(words) == 3:
                log.frames.append(Frame(float(words[1]) * 1e-9, _bits(words[2], 13, where)))
            elif words[0] == "capture" and len(words) == 4:
                kind = int(words[2])
                if kind not in (1, 2, 3, 4):
                    raise LogError(f"{where}: capture kind {kind} is not 1 to 4")
                log.captures.append(Capture(float(words[1]) * 1e-9, kind, _bits(words[3], 20, where)))
            elif words[0] == "select" and len(words) == 2:
                log.selects.append(float(words[1]) * 1e-9)
            elif words[0] in ("wake", "ready") and len(words) == 2:
                setattr(log, words[0], float(words[1]) * 1e-9)
            else:
                raise LogError(f"{where}: unknown line {line!r}")
        except (ValueError, IndexError) as error:
            if isinstance(error, LogError):
                raise
            raise LogError(f"{where}: unreadable line {line!r}") from None
    return log


def signs(bits):
    """Decision bits as the signs +1 and -1 that the dac subtracted."""
    return [1 if bit else -1 for bit in bits]
