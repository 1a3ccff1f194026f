import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "sugiweave"
BELOW_CELLS = ["cell.py", "canvas.py", "units.py", *sorted(
    str(path.relative_to(PACKAGE)) for path in (PACKAGE / "kit").glob("*.py"))]


def imported(text: str, path: Path) -> set[str]:
    """Every name a file imports, relative imports spelled from the package root."""
    names = set()
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = list(parts[:len(parts) - node.level]) if node.level else []
            module = ".".join(base + ([node.module] if node.module else []))
            names.update(f"{module}.{alias.name}" for alias in node.names)
    return names


@pytest.mark.parametrize("name", BELOW_CELLS)
def test_below_cells_imports_no_cell(name):
    path = PACKAGE / name
    assert not [module for module in imported(path.read_text(), path)
                if module.startswith("sugiweave.cells")]


@pytest.mark.parametrize("text", ["def f():\n    from .cells.row import Box\n",
                                  "from sugiweave.cells.row import Box\n",
                                  "import sugiweave.cells.row\n"])
def test_sees_an_import_from_cells(text):
    found = imported(text, PACKAGE / "cell.py")
    assert any(module.startswith("sugiweave.cells.row") for module in found)


def test_relative_import_in_a_cell():
    assert "sugiweave.canvas.Box" in imported("from ..canvas import Box\n",
                                              PACKAGE / "cells" / "pair.py")
