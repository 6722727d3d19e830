# Device model header
import hashlib
import re
from pathlib import Path

from .kit import DEVICE_MODELS, KitError

CORNER_SWITCHES = ".param MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"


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


def header_text(kit, process="tt", devices=DEVICE_MODELS):
    continuous = kit.combined / "continuous"
    parameters = continuous / f"parameters_fet_{process}.spice"
    fet_models = continuous / "models_fet.spice"
    for path in (parameters, fet_models, continuous / "models_global.spice"):
        if not path.is_file():
            raise ModelError(f"the kit lacks {path}")
    fet_text = fet_models.read_text()

    # kit parameters and globals, then the wrappers in use
    lines = [
        f"* observedsigma device models, {process} corner, generated from {kit.name} libs.tech/combined",
        CORNER_SWITCHES,
        f'.include "{parameters}"',
        f'.include "{continuous / "parameters_res_nom.spice"}"',
        f'.include "{continuous / "parameters_cap_nom.spice"}"',
        f'.include "{continuous / "models_global.spice"}"',
        "",
    ]
    return "\n".join(lines) + "".join(wrapper_text(fet_text, device) for device in devices)


def write_header(kit, out_dir, process="tt", devices=DEVICE_MODELS):
    """Write build/models/sky130_<process>.spice and return its path and digest."""
    text = header_text(kit, process, devices)
    digest = hashlib.sha256(text.encode()).hexdigest()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"sky130_{process}.spice"
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path, digest
