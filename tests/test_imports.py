# ---------------------------------------------------------------------------
# test_imports.py : imports run from the flow down to the base
# ---------------------------------------------------------------------------

import ast
import pathlib

import pytest

PACKAGE = pathlib.Path(__file__).resolve().parents[1] / "src" / "nilgai_shift"
FLOW    = {"cli", "render", "report", "plots"}
GROUPS  = {"lines": 1, "layout": 2, "rtps": 2, "load": 3, "obt": 4}
TOP     = 9


def level(module: str) -> tuple[int, str]:
    """Level and group of a module named below nilgai_shift."""
    head = module.split(".")[0]
    if head in GROUPS:
        return GROUPS[head], head
    if head in FLOW:
        return TOP, "flow"
    return 0, "base"


def imported(source: str) -> list[str]:
    """Every module of the package that SOURCE imports, at any depth of the file."""
    names = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.ImportFrom) and (node.module or "").startswith("nilgai_shift"):
            rest = node.module.split(".", 1)[1:]
            names += [f"{rest[0]}.{alias.name}" if rest and rest[0] in GROUPS else
                      rest[0] if rest else alias.name for alias in node.names]
        elif isinstance(node, ast.Import):
            names += [alias.name.split(".", 1)[1] for alias in node.names
                      if alias.name.startswith("nilgai_shift.")]
    return names


def faults(name: str, source: str) -> list[str]:
    own_level, own_group = level(name)
    found = []
    for other in imported(source):
        other_level, other_group = level(other)
        if other_group != own_group and other_level >= own_level:
            found.append(f"{name} ({own_group}) imports {other} ({other_group})")
    return found


def modules() -> dict[str, str]:
    found = {}
    for path in sorted(PACKAGE.rglob("*.py")):
        parts = path.relative_to(PACKAGE).with_suffix("").parts
        name = ".".join(parts[:-1] if parts[-1] == "__init__" else parts)
        if name:
            found[name] = path.read_text()
    return found


def cycle(graph: dict[str, list[str]]) -> list[str]:
    state, path = {}, []

    def visit(node):
        state[node] = "open"
        path.append(node)
        for other in graph.get(node, []):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state and (found := visit(other)):
                return found
        state[node] = "done"
        path.pop()
        return []

    for node in graph:
        if node not in state and (found := visit(node)):
            return found
    return []


# ---------------------------------------------------------------------------
# The package
# ---------------------------------------------------------------------------

def test_every_module_has_a_place():
    names = modules()
    assert {"lines.cscpw", "layout.rtps60", "rtps.analysis", "load.study", "obt.band",
            "cli"} <= set(names)
    heads = {name.split(".")[0] for name in names if "." in name}
    assert heads <= set(GROUPS), heads


def test_imports_run_down():
    found = [fault for name, source in modules().items() for fault in faults(name, source)]
    assert found == []


def test_no_import_cycle():
    names = modules()
    graph = {name: [other for other in imported(source) if other in names]
             for name, source in names.items()}
    assert cycle(graph) == []


# ---------------------------------------------------------------------------
# The rule itself
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, source", [
    ("ngspice", "from nilgai_shift.lines import stack\n"),
    ("spec", "def late():\n    from nilgai_shift import render\n"),
    ("lines.coupler", "from nilgai_shift.load import study\n"),
    ("layout.rtps60", "from nilgai_shift.rtps import analysis\n"),
    ("rtps.agreement", "import nilgai_shift.layout.gds\n"),
    ("load.study", "from nilgai_shift import cli\n"),
    ("load.margin", "from nilgai_shift.obt import band\n"),
    ("obt.band", "from nilgai_shift import plots\n"),
])
def test_an_import_up_or_across_is_a_fault(name, source):
    assert len(faults(name, source)) == 1


@pytest.mark.parametrize("name, source", [
    ("cli", "from nilgai_shift.load import study\nfrom nilgai_shift import render\n"),
    ("load.drawn", "from nilgai_shift.load import study\nfrom nilgai_shift.layout import gds\n"),
    ("rtps.agreement", "from nilgai_shift.lines import models\nfrom nilgai_shift import spice\n"),
    ("spec", "from nilgai_shift.ngspice import Corner\n"),
    ("obt.window", "from nilgai_shift.load import margin\nfrom nilgai_shift.obt import band\n"),
])
def test_an_import_down_or_beside_is_allowed(name, source):
    assert faults(name, source) == []


@pytest.mark.parametrize("edges", [[("a", "b"), ("b", "a")], [("b", "a"), ("a", "b")],
                                   [("a", "b"), ("b", "c"), ("c", "a")]])
def test_a_cycle_is_found_whatever_the_order(edges):
    graph = {}
    for start, end in edges:
        graph.setdefault(start, []).append(end)
    assert cycle(graph)


def test_garbled_source_is_refused():
    with pytest.raises(SyntaxError):
        imported("from nilgai_shift import (\n")
