# Kit access
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .liberty import LibertyError, plain, read_header

LIBRARY = "sky130_fd_sc_hd"
DEVICE_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")

class KitError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    temperature: float
    voltage: float

    @classmethod
    def from_lib_name(cls, name):
        match = re.fullmatch(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)", name)
        if not match:
            raise KitError(f"'{name}' is not a corner name of the form tt_025C_1v80")
        process, minus, temp, volts, hundredths = match.groups()
        temperature = -float(temp) if minus else float(temp)
        return cls(name, process, temperature, int(volts) + int(hundredths) / 100)


@dataclass
class Kit:
    name: str
    root: Path
    library: str = LIBRARY

    @classmethod
    def find(cls, name=None, pdk_root=None):
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
        name = name or os.environ.get("PDK") or "sky130A"
        root = Path(pdk_root) / name
        if not root.is_dir():
            raise KitError(f"no kit '{name}' under PDK_ROOT ({root} is missing)")
        kit = cls(name, root)
        for path in (kit.combined / "sky130.lib.spice", kit.cell_spice, kit.lef):
            if not path.is_file():
                raise KitError(f"kit '{name}' lacks {path}")
        return kit

    @property
    def combined(self):
        return self.root / "libs.tech" / "combined"

    @property
    def reference(self):
        return self.root / "libs.ref" / self.library

    @property
    def cell_spice(self):
        return self.reference / "spice" / f"{self.library}.spice"

    @property
    def lef(self):
        return self.reference / "lef" / f"{self.library}.lef"

    def liberty(self, lib_name):
        path = self.reference / "lib" / f"{self.library}__{lib_name}.lib"
        if not path.is_file():
            raise KitError(f"kit '{self.name}' has no Liberty for '{lib_name}' ({path})")
        return path

    def cell_areas(self, cells):
        """Cell areas in um2 from the kit's LEF (SIZE w BY h)."""
        wanted = set(cells)
        areas = {}
        macro = None
        with open(self.lef) as lef:
            for line in lef:
                words = line.split()
                if len(words) >= 2 and words[0] == "MACRO":
                    macro = words[1] if words[1] in wanted else None
                elif macro and words[:1] == ["SIZE"]:
                    areas[macro] = float(words[1]) * float(words[3])
                    macro = None
        missing = sorted(wanted - set(areas))
        if missing:
            raise KitError(f"no SIZE in {self.lef} for {', '.join(missing)}")
        return areas


# the tokens that decide where a group ends: strings and comments, which may hold braces, braces,
# and the head of a cell group
_LIBERTY_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]|\bcell\s*\(\s*"?([^")\s]*)"?\s*\)', re.S)


def wanted_cells_text(text, wanted):
    """The Liberty text with every top-level cell group that wanted does not name cut out.

    The parser then reads the header and the wanted cells only, where it would otherwise
    tokenise every cell of the kit's file (about 100 s for sky130_fd_sc_hd).
    """
    kept, depth, start, cell = [], 0, 0, None
    cut_from = None
    for match in _LIBERTY_TOKEN.finditer(text):
        token = match.group(0)
        if token.startswith("cell"):
            if depth == 1:
                cell = plain(match.group(1))
                cut_from = match.start() if cell not in wanted else None
            continue
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth < 0:
                raise KitError("the Liberty text closes a group that it never opened")
            if depth == 1 and cell is not None:
                if cut_from is not None:
                    kept.append(text[start:cut_from])
                    start = match.end()
                cell, cut_from = None, None
    if depth != 0:
        raise KitError(f"the Liberty text ends inside {depth} open group(s)")
    kept.append(text[start:])
    return "".join(kept)


class KitLiberty:
    """The kit's Liberty for one corner: its header and the groups of some cells.

    Table values read here serve comparisons only.
    """

    def __init__(self, kit, lib_name, cells):
        from liberty.parser import LibertyParser

        self.path = kit.liberty(lib_name)
        wanted = set(cells)
        parser = LibertyParser()
        parser.set_cell_name_filter(lambda name: plain(name) in wanted)
        try:
            library = parser.parse_liberty(wanted_cells_text(self.path.read_text(), wanted))
        except Exception as error:
            raise KitError(f"cannot parse {self.path}: {error}") from error
        self.cells = {plain(group.args[0]): group for group in library.get_groups("cell")}
        missing = sorted(wanted - set(self.cells))
        if missing:
            raise KitError(f"{self.path} has no cell {', '.join(missing)}")
        self.header = self._header(library)

    def _header(self, library):
        try:
            return read_header(library, self.path)
        except LibertyError as error:
            raise KitError(str(error)) from None

    def cell(self, name):
        if name not in self.cells:
            raise KitError(f"{name} was not read from {self.path}")
        return self.cells[name]

    def _pin(self, cell, pin):
        found = [group for group in self.cell(cell).get_groups("pin") if plain(group.args[0]) == pin]
        if len(found) != 1:
            raise KitError(f"{cell} has no pin {pin} in {self.path}")
        return found[0]

    def function(self, cell, pin):
        group = self._pin(cell, pin)
        if group.get_attribute("function") is None:
            return None
        return plain(group["function"])

    def _timing(self, cell, output, related_pin):
        pin = self._pin(cell, output)
        for timing in pin.get_groups("timing"):
            if plain(timing["related_pin"]) == related_pin:
                return timing
        raise KitError(f"{cell} has no timing from {related_pin} to {output} in {self.path}")

    def indices(self, cell, output, related_pin):
        """Slew and load indices of the arc's cell_rise table, in seconds and farads."""
        table = self._timing(cell, output, related_pin).get_group("cell_rise")
        slews = np.array(table.get_array("index_1")).ravel() * self.header.time_unit_s
        loads = np.array(table.get_array("index_2")).ravel() * self.header.cap_unit_f
        return slews, loads

    def table(self, cell, output, related_pin, kind):
        """A kit table (cell_rise, cell_fall, rise_transition, fall_transition) in seconds."""
        group = self._timing(cell, output, related_pin).get_group(kind)
        return np.array(group.get_array("values")) * self.header.time_unit_s
