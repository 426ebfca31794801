"""The package's layout: folders are stages, imports run one way, no private helper crosses a module.

Stage order (lowest first): the root hapgem/__init__.py (HapgemError, pdk_root), liberty, kit, cells,
sim, characterize, checks, estimate; hapgem/cli.py and hapgem/__main__.py sit above all. A module may
import its own stage and lower ones, at module level only (an import hidden in a function is how a
circle used to be kept running), and the module graph has no circle."""
import ast
from pathlib import Path

import pytest

import hapgem

PACKAGE = Path(hapgem.__file__).parent
STAGES = ["", "liberty", "kit", "cells", "sim", "characterize", "checks", "estimate"]
TOP = {"hapgem.cli", "hapgem.__main__"}


def _modules() -> dict[str, Path]:
    out = {}
    for f in sorted(PACKAGE.rglob("*.py")):
        parts = f.relative_to(PACKAGE.parent).with_suffix("").parts
        out[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = f
    return out


MODULES = _modules()


def _stage(module: str) -> int:
    parts = module.split(".")
    return len(STAGES) if module in TOP else STAGES.index(parts[1] if len(parts) > 1 else "")


def _imports(module: str, path: Path):
    """(imported hapgem module, line, at module level, names taken) of every hapgem import."""
    tree = ast.parse(path.read_text())
    top = set(map(id, tree.body))
    out = []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "hapgem":
            for a in node.names:
                sub = f"{node.module}.{a.name}"
                target = sub if sub in MODULES else node.module
                out.append((target, node.lineno, id(node) in top, a.name))
        elif isinstance(node, ast.Import):
            for a in node.names:
                if a.name.split(".")[0] == "hapgem":
                    out.append((a.name, node.lineno, id(node) in top, ""))
    return out


def test_every_stage_is_a_package_that_says_what_it_owns():
    for stage in STAGES[1:]:
        init = PACKAGE / stage / "__init__.py"
        assert init.is_file(), f"hapgem/{stage}/ is not a package"
        assert ast.get_docstring(ast.parse(init.read_text())), f"hapgem/{stage}/__init__.py says nothing"


@pytest.mark.parametrize("module", sorted(MODULES))
def test_imports_run_one_way_at_module_level(module):
    bad = []
    for target, line, at_top, _ in _imports(module, MODULES[module]):
        if target not in MODULES:
            bad.append(f"line {line}: {target} is not a module of the package")
        elif _stage(target) > _stage(module):
            bad.append(f"line {line}: imports {target}, a higher stage")
        elif not at_top:
            bad.append(f"line {line}: imports {target} inside a function")
    assert not bad, f"{module}: " + "; ".join(bad)


def test_no_import_circle():
    graph = {m: {t for t, *_ in _imports(m, p) if t in MODULES and t != m} for m, p in MODULES.items()}
    # A parent package's __init__ is imported on the way to its modules; it imports nothing back.
    state, stack = {}, []

    def visit(m):
        state[m] = "open"
        stack.append(m)
        for t in sorted(graph[m]):
            if state.get(t) == "open":
                raise AssertionError("import circle: " + " -> ".join(stack[stack.index(t):] + [t]))
            if t not in state:
                visit(t)
        stack.pop()
        state[m] = "done"

    for m in sorted(graph):
        if m not in state:
            visit(m)


def test_no_private_helper_crosses_a_module():
    bad = []
    for module, path in MODULES.items():
        tree = ast.parse(path.read_text())
        aliases = set()
        for target, line, _, name in _imports(module, path):
            if name.startswith("_") and target != module:
                bad.append(f"{module} line {line}: imports {name} from {target}")
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("hapgem"):
                aliases |= {a.asname or a.name for a in node.names if f"{node.module}.{a.name}" in MODULES}
        for node in ast.walk(tree):
            if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id in aliases \
                    and node.attr.startswith("_"):
                bad.append(f"{module} line {node.lineno}: uses {node.value.id}.{node.attr}")
    assert not bad, "; ".join(bad)
