# Device model header
import hashlib
import math
import re
from pathlib import Path

from .kit import DEVICE_MODELS, KitError

CORNER_SWITCHES = ".param MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"

# renamed wrappers that take a global length and width shift
SHIFTED_NAMES = {
    "sky130_fd_pr__nfet_01v8": "observedsigma__nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt": "observedsigma__pfet_01v8_hvt",
}

# size-dependent expressions of each wrapper: drain and source squares (2), sheet
# resistance (1), threshold offset with its mismatch term (1 or 2)
SIZE_EXPRESSIONS = {"sky130_fd_pr__nfet_01v8": 5, "sky130_fd_pr__pfet_01v8_hvt": 4}
SIZE_NAME = re.compile(r"\b([lw])\b")
BRACED = re.compile(r"\{[^{}]*\}")
PARAM_START = re.compile(r"^(\.param\s+l\s*=\s*1\s+w\s*=\s*1)(\s)", re.MULTILINE)


class ModelError(KitError):
    pass


def wrapper_text(fet_text, device):
    """The kit's subcircuit of one device, from its .subckt line to its .ends line."""
    pattern = re.compile(
        rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends\s+{re.escape(device)}\s*$",
        re.MULTILINE | re.DOTALL | re.IGNORECASE,
    )
    found = pattern.findall(fet_text)
    if len(found) != 1:
        raise ModelError(f"expected one subcircuit {device} in the kit's models_fet.spice, found {len(found)}")
    return found[0] + "\n"


def _expect(count, expected, what, device):
    if count != expected:
        raise ModelError(f"{device}: expected {expected} {what} in the kit's wrapper, found {count}")


def card_minimum(cards, device):
    """The smallest length and width, in um, for which the wrapper's model cards hold."""
    limits = {}
    for key in ("lmin", "wmin"):
        values = [float(value) for value in re.findall(rf"\b{key}\s*=\s*([0-9.eE+-]+)", cards)]
        if not values:
            raise ModelError(f"{device}: the kit's model cards give no {key}")
        limits[key] = round(min(values) * 1e6, 9)
    return limits["lmin"], limits["wmin"]


def shifted_wrapper(fet_text, device, dl=0.0, dw=0.0):
    """The kit's wrapper of a device, renamed, with a length and width shift as instance parameters.

    dl and dw are fractions of the drawn size and default to the node's values, and
    every size-dependent expression of the wrapper takes the shifted size (ls, ws).
    dvth adds to the threshold offset of one instance.
    The model card is the one that the kit gives a device drawn at the shifted size,
    or its smallest card where the shifted size lies below every card. The rest of
    the shift reaches the card through the BSIM4 offsets XL and XW, which are in
    metres while the sizes are in um under the kit's scale option.
    """
    if device not in SHIFTED_NAMES:
        raise ModelError(f"no shifted wrapper is defined for {device}")
    name = SHIFTED_NAMES[device]
    text = wrapper_text(fet_text, device)
    cut = text.find("\n.model")
    if cut < 0:
        raise ModelError(f"{device}: the kit's wrapper holds no .model card")
    head, cards = text[:cut], text[cut:]
    length_min, width_min = card_minimum(cards, device)

    # rename the subcircuit
    head, count = re.subn(rf"^(\.subckt\s+){re.escape(device)}(\s)", rf"\g<1>{name}\g<2>", head,
                          flags=re.MULTILINE | re.IGNORECASE)
    _expect(count, 1, ".subckt lines", device)
    cards, count = re.subn(rf"^(\.ends\s+){re.escape(device)}[ \t]*$", rf"\g<1>{name}", cards,
                           flags=re.MULTILINE | re.IGNORECASE)
    _expect(count, 1, ".ends lines", device)

    # size-dependent expressions take the shifted size, the device line the card's size
    lines, changed, device_lines = [], 0, 0
    for line in head.splitlines():
        if re.match(r"\s*M", line, re.IGNORECASE):
            line, count = re.subn(r"\bl\s*=\s*\{l\}\s+w\s*=\s*\{w\}", "l = {lc} w = {wc}", line)
            device_lines += count
        elif not line.startswith("*"):
            def shift(match):
                nonlocal changed
                if not SIZE_NAME.search(match.group(0)):
                    return match.group(0)
                changed += 1
                return SIZE_NAME.sub(lambda size: size.group(1) + "s", match.group(0))
            line = BRACED.sub(shift, line)
        lines.append(line)
    _expect(device_lines, 1, "device lines with 'l = {l} w = {w}'", device)
    _expect(changed, SIZE_EXPRESSIONS[device], "size-dependent expressions", device)
    # The drawn size comes in as ld and wd, and l and w are the card's size, because
    # ngspice in HSPICE mode (ngbehavior=hsa, the kit's own setting) picks the card by
    # the wrapper's l and w, not by the device line's.
    head, count = PARAM_START.subn(
        rf".param ld = 1 wd = 1 dl = {dl:.10g} dw = {dw:.10g} ls = {{ld*(1+dl)}} ws = {{wd*(1+dw)}}"
        rf" lc = {{max(ls, {length_min:.10g})}} wc = {{max(ws, {width_min:.10g})}} l = {{lc}} w = {{wc}}"
        rf" dvth = 0\g<2>", "\n".join(lines))
    _expect(count, 1, "'.param l = 1 w = 1' lines", device)

    # dvth moves one device's threshold, for sensitivities
    head, count = re.subn(r"^(\+\s*delvto\s*=\s*\{)(.*)\}\s*$", r"\g<1>\g<2>+dvth}", head, flags=re.MULTILINE)
    _expect(count, 1, "delvto lines", device)

    # the model cards take what the card's size leaves of the shift, in metres
    models = len(re.findall(r"^\.model\s", cards, re.MULTILINE | re.IGNORECASE))
    cards, count = re.subn(r"(\+.*?\bxl\s*=\s*)0(?=\s|$)", r"\g<1>{(ls-lc)*1e-6}", cards, flags=re.MULTILINE)
    _expect(count, models, "'xl = 0' places (one a model card)", device)
    cards, count = re.subn(r"(\+.*?\bxw\s*=\s*)0(?=\s|$)", r"\g<1>{(ws-wc)*1e-6}", cards, flags=re.MULTILINE)
    _expect(count, models, "'xw = 0' places (one a model card)", device)
    return head + cards


def shifted_netlist(subckt, cell, wrappers):
    """A self-contained netlist of a cell on the shifted wrappers, which follow it."""
    text, total = subckt, 0
    for device, name in SHIFTED_NAMES.items():
        text, count = re.subn(rf"(?<=\s){re.escape(device)}(?=\s)", name, text)
        total += count

    # the drawn size goes to the wrappers' ld and wd
    lines = []
    for line in text.splitlines():
        if line.strip()[:1] in "Xx":
            line, count = re.subn(r"(?<=\s)([wl])\s*=", r"\g<1>d=", line)
            if count != 2:
                raise ModelError(f"{cell}: device line {line!r} does not give one w and one l")
        lines.append(line)
    text = "\n".join(lines)
    devices = sum(1 for line in subckt.splitlines() if line.strip()[:1] in "Xx")
    if total != devices:
        raise ModelError(f"{cell}: {total} of its {devices} devices were moved onto shifted wrappers")
    return f"* {cell} on shifted device wrappers\n{text}\n\n{wrappers}"


def write_shifted_netlists(infos, wrappers, folder):
    """Write folder/<cell>.sp for every cell on the shifted wrappers; return {cell: resolved path}."""
    netlists = {}
    for info in infos.values():
        path, _ = write_text(Path(folder) / f"{info.name}.sp", shifted_netlist(info.subckt, info.name, wrappers))
        netlists[info.name] = path.resolve()
    return netlists


def parameters_text(kit, process="tt"):
    """The kit's parameter and global model files of a corner, without device wrappers."""
    continuous = kit.combined / "continuous"
    parameters = continuous / f"parameters_fet_{process}.spice"
    for path in (parameters, continuous / "models_global.spice"):
        if not path.is_file():
            raise ModelError(f"the kit lacks {path}")
    lines = [
        f"* observedsigma kit parameters, {process} corner, generated from {kit.name} libs.tech/combined",
        CORNER_SWITCHES,
        f'.include "{parameters}"',
        f'.include "{continuous / "parameters_res_nom.spice"}"',
        f'.include "{continuous / "parameters_cap_nom.spice"}"',
        f'.include "{continuous / "models_global.spice"}"',
        "",
    ]
    return "\n".join(lines)


def read_fet_models(kit):
    """The text of the kit's models_fet.spice, which holds every device wrapper."""
    path = kit.combined / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise ModelError(f"the kit lacks {path}")
    return path.read_text()


def header_text(kit, process="tt", devices=DEVICE_MODELS):
    fets = read_fet_models(kit)

    # kit parameters and globals, then the wrappers in use
    text = parameters_text(kit, process).replace("kit parameters", "device models", 1)
    return text + "".join(wrapper_text(fets, device) for device in devices)


def write_text(path, text):
    """Write a generated file unless it already holds the text; return its path and digest."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path, hashlib.sha256(text.encode()).hexdigest()


def write_header(kit, out_dir, process="tt", devices=DEVICE_MODELS):
    """Write build/models/sky130_<process>.spice and return its path and digest."""
    return write_text(Path(out_dir) / f"sky130_{process}.spice", header_text(kit, process, devices))


def write_parameters(kit, out_dir, process="tt"):
    """Write build/models/sky130_<process>_parameters.spice and return its path and digest."""
    return write_text(Path(out_dir) / f"sky130_{process}_parameters.spice", parameters_text(kit, process))


def shifted_wrappers(fets, dl=0.0, dw=0.0, devices=DEVICE_MODELS):
    """Every shifted wrapper in use, with the node's shift as the default."""
    return "".join(shifted_wrapper(fets, device, dl, dw) for device in devices)


def mismatch_constants(kit):
    """The kit's threshold mismatch constants (sw_mm_vth0_<device>) in V um."""
    text = (kit.combined / "continuous" / "models_global.spice").read_text()
    constants = {}
    for device in DEVICE_MODELS:
        found = re.findall(rf"\bsw_mm_vth0_{re.escape(device)}\s*=\s*([0-9.eE+-]+)", text)
        if len(found) != 1:
            raise ModelError(f"expected one sw_mm_vth0_{device} in the kit's models_global.spice, found {len(found)}")
        constants[device] = float(found[0])
    return constants


def threshold_sigma(constants, device, width_um, length_um, dl=0.0, dw=0.0, mismatch_factor=1.0, mult=1.0):
    """Sigma of a device's threshold offset, from its wrapper's own expression at the shifted size.

    The nfet_01v8 wrapper scales the area term by its size factors, and the
    pfet_01v8_hvt wrapper adds the area term alone.
    """
    length, width = length_um * (1 + dl), width_um * (1 + dw)
    sigma = constants[device] * mismatch_factor / math.sqrt(length * width * mult)
    if device == "sky130_fd_pr__nfet_01v8":
        sigma *= ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                  * (0.001 * 56 / (width * length) + 0.999))
    elif device != "sky130_fd_pr__pfet_01v8_hvt":
        raise ModelError(f"no threshold sigma expression is known for {device}")
    return sigma
