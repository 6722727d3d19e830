# Mapping onto a written library
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

from . import liberty

ROOT = Path(__file__).resolve().parent.parent
MAP_SCRIPT = ROOT / "sta" / "map.tcl"
DESIGN = ROOT / "tests" / "cases" / "mapping" / "adder4.v"
TOP = "adder4"
YOSYS_TIMEOUT_S = 300

FAILURE_LINE = re.compile(r"\s*(ERROR|ABC: Error)\b")
REASON_LINE = re.compile(r"\b(error|cannot|failed)\b", re.IGNORECASE)
SECTION_LINE = re.compile(r"\d+(\.\d+)*\. ")
PROOF_LINE = "SAT proof finished - no model found: SUCCESS!"


class MappingError(Exception):
    pass


def library_cells(lib_path):
    """{cell: (inputs, {output: function})} of a Liberty file."""
    try:
        library = liberty.read_library(lib_path)
    except liberty.LibertyError as error:
        raise MappingError(str(error)) from None
    return {name: (cell.inputs, {pin.name: pin.function for pin in cell.pins if pin.direction == "output"})
            for name, cell in library.cells.items()}


def inverters(cells):
    """Cells with one input whose output is its complement."""
    found = []
    for name, (inputs, functions) in cells.items():
        if len(inputs) != 1:
            continue
        pin = inputs[0]
        complements = {f"!{pin}", f"{pin}'", f"!({pin})", f"({pin})'"}
        if any(function is not None and function.replace(" ", "") in complements
               for function in functions.values()):
            found.append(name)
    return found


def check_log(text):
    """Raise on the first failure line of a Yosys log, with the lines that give its reason."""
    lines = text.splitlines()
    for line in lines:
        if FAILURE_LINE.match(line):
            reasons = [other.strip() for other in lines
                       if other is not line and REASON_LINE.search(other)
                       and not other.startswith("ABC: +") and not SECTION_LINE.match(other)]
            detail = f" ({'; '.join(dict.fromkeys(reasons[:4]))})" if reasons else ""
            raise MappingError(f"Yosys: {line.strip()}{detail}")


def count_cells(netlist, top):
    """Cell types and counts of the top module of a Yosys JSON netlist."""
    try:
        modules = json.loads(Path(netlist).read_text())["modules"]
    except (OSError, ValueError, KeyError) as error:
        raise MappingError(f"cannot read the mapped netlist {netlist}: {error}") from None
    if top not in modules:
        raise MappingError(f"the mapped netlist {netlist} has no module {top}")
    return Counter(cell["type"] for cell in modules[top].get("cells", {}).values())


def check_cells(counts, library_names):
    """Refuse an empty netlist and any cell that is not one of the library's."""
    if not counts:
        raise MappingError("the mapped netlist holds no cells")
    internal = sorted(name for name in counts if name.startswith("$"))
    foreign = sorted(name for name in counts if not name.startswith("$") and name not in library_names)
    if internal or foreign:
        parts = []
        if internal:
            parts.append("internal cells " + ", ".join(f"{name} x{counts[name]}" for name in internal))
        if foreign:
            parts.append("cells of no library given " + ", ".join(f"{name} x{counts[name]}" for name in foreign))
        raise MappingError("the mapped netlist keeps " + " and ".join(parts))


def map_design(lib_path, verilog, top, work_dir):
    """Map a design onto the library with Yosys and abc; return its cell counts."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on PATH")
    if not MAP_SCRIPT.is_file():
        raise MappingError(f"the mapping script {MAP_SCRIPT} is missing")
    verilog = Path(verilog)
    if not verilog.is_file():
        raise MappingError(f"the design {verilog} does not exist")
    cells = library_cells(lib_path)
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    netlist = work_dir / f"{top}_mapped.json"
    netlist.unlink(missing_ok=True)

    # Run with TMPDIR=/tmp, because yosys-abc can hang on a long TMPDIR when TERM is
    # unset or dumb.
    environment = dict(os.environ, TMPDIR="/tmp", MAP_LIBERTY=str(Path(lib_path).resolve()),
                       MAP_DESIGN=str(verilog.resolve()), MAP_TOP=top, MAP_NETLIST=str(netlist.resolve()))
    try:
        result = subprocess.run([yosys, "-c", str(MAP_SCRIPT)], cwd=work_dir, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=YOSYS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MappingError(f"Yosys took over {YOSYS_TIMEOUT_S} s to map {verilog}") from None
    log = result.stdout + result.stderr
    (work_dir / "yosys.log").write_text(log)

    # check the run and the proof, noting a missing inverter because abc cannot map without one
    try:
        check_log(log)
        if result.returncode != 0:
            lines = log.strip().splitlines()
            raise MappingError(f"Yosys exited with {result.returncode}: {lines[-1] if lines else 'no output'}")
        if PROOF_LINE not in log:
            raise MappingError(f"Yosys did not prove the mapped netlist equal to {verilog.name} "
                               f"(no '{PROOF_LINE}')")
    except MappingError as error:
        note = "" if inverters(cells) else f"; {Path(lib_path).name} has no inverter, which abc needs"
        raise MappingError(f"{error}{note} (log {work_dir / 'yosys.log'})") from None

    counts = count_cells(netlist, top)
    check_cells(counts, set(cells))
    return dict(sorted(counts.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m observedsigma.mapping",
                                     description="Map a small design onto a written library with Yosys.")
    parser.add_argument("lib", help="Liberty file to map onto")
    parser.add_argument("--design", default=str(DESIGN), help="Verilog design (default: the 4-bit adder)")
    parser.add_argument("--top", default=TOP, help=f"top module (default: {TOP})")
    parser.add_argument("--work", help="folder for the log and netlist (default: a temporary folder)")
    arguments = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="mapping_") as scratch:
        try:
            counts = map_design(arguments.lib, arguments.design, arguments.top, arguments.work or scratch)
        except MappingError as error:
            print(f"mapping: {error}", file=sys.stderr)
            if not arguments.work:
                print("mapping: the temporary folder is gone, so give --work DIR to keep the log", file=sys.stderr)
            return 1
    width = max(len(name) for name in counts)
    for name, count in counts.items():
        print(f"{name:<{width}} {count:>5}")
    print(f"mapping: {arguments.top} maps onto {sum(counts.values())} cells of {len(counts)} library cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
