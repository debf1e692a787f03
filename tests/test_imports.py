# ==========================================================================================
# tests/test_imports.py: taflay's modules import one way, the checks on top
# ==========================================================================================
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "taflay"
CHECKS  = "taflay.checks"
LAYOUT  = "taflay.layout"
NETLIST = "taflay.netlist"
# The schematics, the reader and the hand analysis, with all they import
BELOW   = (NETLIST, "taflay.topology", "taflay.design")


def module_name(path: Path) -> str:
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


MODULES = {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def imported(name: str) -> set[str]:
    """The taflay modules that a module imports anywhere in its text, inside functions too."""
    path = MODULES[name]
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            for alias in node.names:
                inner = f"{base}.{alias.name}"
                found.add(inner if inner in MODULES else base)
    return {m for m in found if m in MODULES and m != name}


GRAPH = {name: imported(name) for name in MODULES}


def cycles() -> list[list[str]]:
    """Every group of modules that reach one another through imports (Tarjan)."""
    index: dict[str, int] = {}
    low: dict[str, int] = {}
    stack: list[str] = []
    groups: list[list[str]] = []

    def visit(name: str):
        index[name] = low[name] = len(index)
        stack.append(name)
        for other in sorted(GRAPH[name]):
            if other not in index:
                visit(other)
                low[name] = min(low[name], low[other])
            elif other in stack:
                low[name] = min(low[name], index[other])
        if low[name] == index[name]:
            group = []
            while True:
                member = stack.pop()
                group.append(member)
                if member == name:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    for name in sorted(GRAPH):
        if name not in index:
            visit(name)
    return groups


def route(start: str, goal: str, within: set[str] | None = None) -> list[str] | None:
    """A shortest chain of imports from start to goal, or None."""
    paths = {start: [start]}
    queue = [start]
    while queue:
        name = queue.pop(0)
        for other in sorted(GRAPH[name]):
            if other in paths or (within is not None and other not in within):
                continue
            paths[other] = paths[name] + [other]
            if other == goal:
                return paths[other]
            queue.append(other)
    return None


def members(prefix: str) -> list[str]:
    """The package's modules, or the one module of that name."""
    return [m for m in MODULES if m == prefix or m.startswith(prefix + ".")]


def chains(low: str, high: str) -> list[str]:
    """Each module of low that reaches a module of high, by a shortest chain, as a -> b."""
    found = []
    for name in members(low):
        for other in members(high):
            chain = route(name, other)
            if chain is not None:
                found.append(" -> ".join(chain))
    return found


def loop(group: list[str]) -> str:
    """One import loop through the group's first module, as a -> b -> a."""
    first, members = group[0], set(group)
    for other in sorted(GRAPH[first] & members):
        back = route(other, first, members)
        if back is not None:
            return " -> ".join([first] + back)
    return " -> ".join(group)


# ------------------------------------------------------------------------------------------
# The reading itself
# ------------------------------------------------------------------------------------------
def test_every_module_is_read():
    assert "taflay.netlist.spice" in MODULES
    assert GRAPH["taflay.checks.vce"] >= {"taflay.benches", "taflay.netlist.spice"}
    assert "taflay.layout.gds" in GRAPH["taflay.layout.tcl"]
    assert "taflay.netlist.render" in GRAPH["taflay.layout.primitives.rppd"]


def test_a_planted_cycle_is_found(monkeypatch):
    monkeypatch.setitem(GRAPH, "taflay.netlist.spice", {"taflay.checks.vce"})
    assert ["taflay.benches", "taflay.checks.vce", "taflay.netlist.spice"] in cycles()
    assert route("taflay.topology", "taflay.checks.vce") == [
        "taflay.topology", "taflay.netlist.spice", "taflay.checks.vce"]


# ------------------------------------------------------------------------------------------
# One way
# ------------------------------------------------------------------------------------------
def test_no_two_modules_import_each_other():
    found = [loop(group) for group in cycles()]
    assert not found, "import cycles:\n" + "\n".join(found)


@pytest.mark.parametrize("low", BELOW)
def test_the_checks_stand_on_top(low):
    """No module of the schematics or the hand analysis reaches the checks, even through
    another module."""
    reached = chains(low, CHECKS)
    assert not reached, f"{low} reaches the checks:\n" + "\n".join(reached)


def test_the_schematics_stand_below_the_layout():
    """No module of the schematics reaches the layout, even through another module."""
    reached = chains(NETLIST, LAYOUT)
    assert not reached, f"{NETLIST} reaches the layout:\n" + "\n".join(reached)


def test_a_planted_layout_import_is_found(tmp_path, monkeypatch):
    # An import inside a function, one module away from the schematics
    planted = tmp_path / "planted.py"
    planted.write_text("def resistor():\n    from taflay.layout import build\n    return build\n")
    monkeypatch.setitem(MODULES, "taflay.planted", planted)
    monkeypatch.setitem(GRAPH, "taflay.planted", imported("taflay.planted"))
    monkeypatch.setitem(GRAPH, "taflay.sizing", GRAPH["taflay.sizing"] | {"taflay.planted"})

    chain = "taflay.netlist.render -> taflay.sizing -> taflay.planted -> taflay.layout.build"
    assert GRAPH["taflay.planted"] == {"taflay.layout.build"}
    assert chain in chains(NETLIST, LAYOUT)
    with pytest.raises(AssertionError, match=chain):
        test_the_schematics_stand_below_the_layout()
