# ngspice binary raw reader
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REQUIRED_FIELDS = ("title", "plotname", "flags", "no. variables", "no. points", "variables")
SINGLE_FIELDS = REQUIRED_FIELDS + ("date", "dimensions")
REPEATED_FIELDS = ("command", "option")
VARIABLE_LINE = re.compile(r"\s+(\d+)\s+(\S+)\s+(\S+)((?:\s+\S+=\S*)*)\s*", re.ASCII)
BRANCH_CURRENT = re.compile(r"i\((.+)\)|(.+)#branch")


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    names: list[str]
    data: dict[str, np.ndarray]

    def vector(self, name):
        key = name.lower()
        if key in self.data:
            return self.data[key]

        # try the other spelling of a branch current, because ngspice versions differ
        match = BRANCH_CURRENT.fullmatch(key)
        if match:
            device = match.group(1) or match.group(2)
            for other in (f"i({device})", f"{device}#branch"):
                if other in self.data:
                    return self.data[other]

        raise RawFileError(
            f"plot '{self.plotname}' has no vector '{name}' (it has {', '.join(self.names)})")


def read_raw(path, expect_plots=None):
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read the raw file ({error.strerror or error})") from None
    if not content:
        raise RawFileError(f"{path}: the raw file is empty")

    plots = []
    offset = 0
    while offset < len(content):
        try:
            plot, offset = _read_plot(content, offset)
        except RawFileError as error:
            where = f"plot {len(plots) + 1} at byte {offset}"
            if plots:
                where += f", after {len(plots)} complete plot{'s' if len(plots) > 1 else ''}"
            raise RawFileError(f"{path}: {where}: {error}") from None
        plots.append(plot)

    if expect_plots is not None and len(plots) != expect_plots:
        raise RawFileError(f"{path}: expected {expect_plots} plots, found {len(plots)}")
    return plots


def _read_plot(content, offset):
    fields = {}
    variables = []
    count = None
    position = offset

    # read header lines up to Binary:
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError("the header ends without a 'Binary:' line")
        line = content[position:end].decode("latin-1")
        position = end + 1

        if count is not None and len(variables) < count:
            variables.append(_variable(line, len(variables)))
            continue

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"cannot parse the header line {line!r}")
        if key == "binary":
            break
        if key == "values":
            raise RawFileError("ASCII data is not supported, write the file with filetype=binary")
        if key not in SINGLE_FIELDS and key not in REPEATED_FIELDS:
            raise RawFileError(f"unknown header field {line!r}")
        if key in fields and key in SINGLE_FIELDS:
            raise RawFileError(f"header field '{key}' appears twice")
        fields[key] = value.strip()

        if key == "variables":
            if "no. variables" not in fields:
                raise RawFileError("'Variables:' comes before 'No. Variables:'")
            count = _count(fields, "no. variables", minimum=1)

    # check the header
    missing = [key for key in REQUIRED_FIELDS if key not in fields]
    if missing:
        raise RawFileError(f"the header lacks {', '.join(missing)}")
    if len(variables) != count:
        raise RawFileError(f"the header lists {len(variables)} of {count} variables")
    points = _count(fields, "no. points", minimum=0)
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        raise RawFileError("complex data is not supported, only real plots can be read")
    if "real" not in flags:
        raise RawFileError(f"unsupported flags '{fields['flags']}'")

    # read the data block
    size = points * count * 8
    if position + size > len(content):
        raise RawFileError(
            f"data truncated, the header promises {size} bytes and {len(content) - position} remain")
    block = np.frombuffer(content, dtype="<f8", count=points * count, offset=position)
    block = block.reshape(points, count)

    # collect vectors, keeping one copy of a repeated name
    names = []
    data = {}
    for column, name in enumerate(variables):
        values = block[:, column].astype(np.float64)
        if name in data:
            if not np.array_equal(data[name], values, equal_nan=True):
                raise RawFileError(f"vector '{name}' appears twice with different values")
            continue
        names.append(name)
        data[name] = values

    plot = Plot(fields["title"], fields["plotname"], names, data)
    return plot, position + size


def _count(fields, key, minimum):
    text = fields[key]
    if not re.fullmatch(r"[0-9]+", text) or int(text) < minimum:
        raise RawFileError(f"'{key}' is {text!r}, not a whole number of at least {minimum}")
    return int(text)


def _variable(line, index):
    match = VARIABLE_LINE.fullmatch(line)
    if not match:
        raise RawFileError(f"cannot parse the variable line {line!r}")
    if int(match.group(1)) != index:
        raise RawFileError(f"variable line {line!r} has index {match.group(1)}, expected {index}")
    return match.group(2).lower()
