import ast
from pathlib import Path

MEASURE = Path(__file__).resolve().parent.parent / "measure"
SHARED = {"adc", "data", "encoder", "signals", "spice", "static", "model_blocks"}


def imported_modules(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            names |= {node.module.split(".")[0]} if node.module else {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("measure."):
            names.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            names |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("measure.")}
    return names


def test_measurements_import_only_the_shared_modules():
    modules = {path.stem: imported_modules(path) for path in MEASURE.glob("*.py") if path.stem != "__init__"}
    assert SHARED <= set(modules)
    wrong = {name: sorted(used - SHARED) for name, used in modules.items() if used - SHARED}
    assert not wrong
