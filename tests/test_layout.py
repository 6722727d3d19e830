# Package layout
import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "observedsigma"
STAGES = {"nominal", "doe", "mc", "fit", "predict", "check", "paths", "mapping", "report"}


def project_imports(path):
    """Names of the package modules that a module imports."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level == 1 and node.module:
                names.add(node.module.split(".")[0])
            elif node.level == 1:
                names.update(alias.name for alias in node.names)
            elif node.module and node.module.startswith("observedsigma."):
                names.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            names.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("observedsigma."))
    return names


def test_no_stage_module_imports_another():
    modules = {path.stem: path for path in PACKAGE.glob("*.py") if path.stem != "__init__"}
    print("stage modules here:", sorted(STAGES & set(modules)))
    assert {"nominal", "paths", "mapping", "report"} <= set(modules)
    for name, path in sorted(modules.items()):
        imported = project_imports(path)
        if name in STAGES:
            assert not imported & STAGES, f"{name} imports the stage {sorted(imported & STAGES)}"
        elif name != "cli":
            assert not imported & STAGES, f"the shared module {name} imports the stage {sorted(imported & STAGES)}"


def test_import_reader_sees_every_form(tmp_path):
    path = tmp_path / "made_up.py"
    path.write_text("from . import arcs, nominal\nfrom .stage import StageError\n"
                    "from observedsigma.paths import Chain\nimport observedsigma.mapping\nimport os\n")
    assert project_imports(path) == {"arcs", "nominal", "stage", "paths", "mapping"}
