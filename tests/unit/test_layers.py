"""The package's layers as the README's "Layers" section lists them, held by its imports.

Every import statement of igra/ (function-level ones too) is read from the source: an import may go to
its own group or to a lower layer, never up and never across to another group of its layer; no cycle
among modules nor among top-level packages; every module has one layer. The independent experiment
imports from the rest of Igra only what the README names, and every other module uses only its public
names (`__all__`), so that its independence from the characteriser is a rule, not a promise.
"""
from __future__ import annotations

import ast
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
INDEPENDENT = "verify.independent"


@dataclass(frozen=True)
class Group:
    level: int
    name: str
    members: tuple[str, ...]     # module names relative to igra ("igra" for the package itself), "x.*"


def read_layers(readme: Path) -> tuple[list[Group], tuple[str, ...]]:
    """The README's layer groups, and the modules the independent experiment may import."""
    section = readme.read_text().split("\n## Layers\n", 1)[1].split("\n## ", 1)[0]
    block = section.split("```", 2)[1]
    groups: list[Group] = []
    for line in block.splitlines():
        head = re.match(r"^(\d)\s+(.+?)\s{2,}(.+)$", line)
        if head:
            groups.append(Group(int(head[1]), head[2], tuple(head[3].split())))
        elif line.strip():
            last = groups[-1]
            groups[-1] = Group(last.level, last.name, last.members + tuple(line.split()))
    allowed = re.search(r"imports from the rest of Igra only: ((?:`[\w.]+`(?:,\s+|\s+and\s+)?)+)", section)
    return groups, tuple(re.findall(r"`([\w.]+)`", allowed[1]))


def modules(root: Path) -> dict[str, Path]:
    """Module name (relative to the package, "igra" for its __init__) → file."""
    out = {}
    for p in sorted(root.rglob("*.py")):
        parts = p.relative_to(root).with_suffix("").parts
        parts = parts[:-1] if parts[-1] == "__init__" else parts
        out[".".join(parts) or "igra"] = p
    return out


@dataclass(frozen=True)
class Import:
    module: str          # the importing module
    target: str          # the module imported (relative to igra)
    names: tuple[str, ...]   # the names taken from it ("" for the module itself)
    line: int


def imports(root: Path) -> list[Import]:
    """Every import of an igra module by an igra module."""
    found = modules(root)
    out = []
    for name, path in found.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom):
                if node.level:
                    base = ("igra." + package if package and package != "igra" else "igra").split(".")
                    base = base[:len(base) - node.level + 1]
                    full = ".".join(base + ([node.module] if node.module else []))
                else:
                    full = node.module or ""
                if full != "igra" and not full.startswith("igra."):
                    continue
                target = full.removeprefix("igra.") if full != "igra" else "igra"
                for alias in node.names:
                    sub = f"{target}.{alias.name}" if target != "igra" else alias.name
                    if sub in found:
                        out.append(Import(name, sub, ("",), node.lineno))
                    else:
                        out.append(Import(name, target, (alias.name,), node.lineno))
            elif isinstance(node, ast.Import):
                for alias in node.names:
                    if alias.name.startswith("igra."):
                        out.append(Import(name, alias.name.removeprefix("igra."), ("",), node.lineno))
    return [i for i in out if i.target != i.module]


def group_of(module: str, groups: list[Group]) -> Group:
    """The group that names the module itself, else the one whose `package.*` holds it."""
    exact = [g for g in groups if module in g.members]
    if exact:
        if len(exact) > 1:
            raise ValueError(f"{module} is listed in {len(exact)} layer groups")
        return exact[0]
    wild = [g for g in groups for m in g.members if m.endswith(".*") and module.startswith(m[:-1])]
    if len(wild) != 1:
        raise ValueError(f"{module} is in {len(wild)} layer groups")
    return wild[0]


def upward(found: list[Import], groups: list[Group]) -> list[str]:
    """Imports to a higher layer or to another group of the same layer."""
    out = []
    for i in found:
        a, b = group_of(i.module, groups), group_of(i.target, groups)
        if b.level > a.level or (b.level == a.level and b != a):
            out.append(f"{i.module} (layer {a.level}, {a.name}) imports {i.target} (layer {b.level}, {b.name}), "
                       f"line {i.line}")
    return out


def cycles(edges: dict[str, set[str]]) -> list[list[str]]:
    """The graph's strongly connected components of more than one node (each a cycle or several)."""
    index, low, stack, on, out = {}, {}, [], set(), []

    def visit(v: str) -> None:
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in sorted(edges.get(v, ())):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            component = []
            while True:
                w = stack.pop()
                on.discard(w)
                component.append(w)
                if w == v:
                    break
            if len(component) > 1:
                out.append(sorted(component))

    for v in sorted(edges):
        if v not in index:
            visit(v)
    return out


def graph(found: list[Import], key=lambda m: m) -> dict[str, set[str]]:
    out: dict[str, set[str]] = {}
    for i in found:
        a, b = key(i.module), key(i.target)
        if a != b:
            out.setdefault(a, set()).add(b)
    return out


def top_package(module: str) -> str:
    return module.split(".")[0]


def outside_independent(found: list[Import], root: Path) -> list[str]:
    """Imports of the independent experiment's internals by a module outside it, and its names used
    beyond its `__all__`."""
    init = modules(root)[INDEPENDENT]
    public = set(ast.literal_eval(re.search(r"^__all__ = (\[.*?\])", init.read_text(), re.M | re.S)[1]))
    out = []
    for i in found:
        if i.module.startswith(INDEPENDENT) or not i.target.startswith(INDEPENDENT):
            continue
        if i.target != INDEPENDENT:
            out.append(f"{i.module} imports {i.target}, line {i.line}")
        else:
            out += [f"{i.module} imports {n} of {INDEPENDENT}, line {i.line}" for n in i.names if n and n not in public]
    for name, path in modules(root).items():
        if name.startswith(INDEPENDENT):
            continue
        tree = ast.parse(path.read_text())
        aliases = {a.asname or a.name for n in ast.walk(tree) if isinstance(n, ast.ImportFrom)
                   for a in n.names if a.name == "independent"}
        for n in ast.walk(tree):
            if isinstance(n, ast.Attribute) and isinstance(n.value, ast.Name) and n.value.id in aliases \
                    and n.attr not in public:
                out.append(f"{name} uses {n.value.id}.{n.attr}, not a public name of {INDEPENDENT}, line {n.lineno}")
    return out


def independent_imports(found: list[Import], allowed: tuple[str, ...]) -> list[str]:
    """Imports from igra by the independent experiment of anything but its own modules and `allowed`."""
    return [f"{i.module} imports {i.target}, line {i.line}" for i in found
            if i.module.startswith(INDEPENDENT) and not i.target.startswith(INDEPENDENT) and i.target not in allowed]


ROOT = REPO / "igra"
GROUPS, ALLOWED = read_layers(REPO / "README.md")
FOUND = imports(ROOT)


def test_every_module_has_one_layer():
    assert {m: group_of(m, GROUPS).level for m in modules(ROOT)}
    listed = [m for g in GROUPS for m in g.members if not m.endswith(".*")]
    assert sorted(m for m in listed if m not in modules(ROOT)) == []     # no module the README names is gone
    assert len(listed) == len(set(listed))


def test_no_import_runs_up_the_layers_or_across_to_another_group():
    assert upward(FOUND, GROUPS) == []


def test_no_import_cycle_among_modules_or_packages():
    assert cycles(graph(FOUND)) == []
    assert cycles(graph(FOUND, top_package)) == []


def test_the_independent_experiment_imports_only_the_netlist_reader_the_kit_the_engine_and_the_pool():
    assert ALLOWED == ("netlist", "kit", "spice", "simulate", "pool", "bounds", "opensta")
    assert independent_imports(FOUND, ALLOWED) == []
    assert any(i.module.startswith(INDEPENDENT) and i.target == "netlist" for i in FOUND)   # the reader is read


def test_every_other_module_uses_only_the_independent_experiments_public_names():
    assert outside_independent(FOUND, ROOT) == []
    assert {i.module for i in FOUND if i.target == INDEPENDENT} >= {"gate", "signoff.judge", "verify.offgrid", "cli"}


# --- the checks themselves, on small planted cases ----------------------------------------------------
def _package(tmp_path: Path, files: dict[str, str]) -> Path:
    root = tmp_path / "igra"
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


PLANTED = [Group(1, "base", ("igra", "kit", "netlist")), Group(2, "engine", ("spice",)),
           Group(3, "characterisation", ("characterize",)), Group(3, "independent", ("verify", "verify.*"))]


@pytest.mark.parametrize("source, target, complaint", [
    ("kit.py", "from .spice import X\n", "kit (layer 1, base) imports spice (layer 2, engine)"),
    ("spice.py", "def f():\n    from .characterize import Y\n", "spice (layer 2, engine) imports characterize"),
    ("verify/run.py", "from ..characterize import Z\n", "verify.run (layer 3, independent) imports characterize"),
    ("characterize.py", "from .verify import run\n", "characterize (layer 3, characterisation) imports verify.run"),
])
def test_one_import_up_or_across_among_several_down_is_the_one_named(tmp_path, source, target, complaint):
    files = {"__init__.py": "", "kit.py": "from . import netlist\n", "netlist.py": "", "spice.py": "",
             "characterize.py": "from .spice import A\nfrom .kit import B\n", "verify/__init__.py": "",
             "verify/run.py": "from ..spice import C\nfrom .. import netlist\n"}
    files[source] = files[source] + target
    found = upward(imports(_package(tmp_path, files)), PLANTED)
    assert len(found) == 1 and found[0].startswith(complaint), found


def test_imports_only_down_the_layers_pass(tmp_path):
    files = {"__init__.py": "", "kit.py": "from . import netlist\n", "netlist.py": "", "spice.py": "",
             "characterize.py": "from .spice import A\nfrom .kit import B\n", "verify/__init__.py": "",
             "verify/run.py": "from ..spice import C\nfrom .. import netlist\nfrom . import other\n",
             "verify/other.py": ""}
    assert upward(imports(_package(tmp_path, files)), PLANTED) == []


@pytest.mark.parametrize("edges, found", [
    ({"a": {"b"}, "b": {"c"}, "c": set()}, []),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, [["a", "b", "c"]]),
    ({"a": {"b"}, "b": {"a"}, "c": {"a"}}, [["a", "b"]]),
    ({"a": {"b", "c"}, "b": set(), "c": {"d"}, "d": {"c"}}, [["c", "d"]]),
])
def test_a_cycle_is_found_and_a_chain_is_not(edges, found):
    assert cycles(edges) == found


def test_a_package_cycle_is_found_where_no_module_cycle_is(tmp_path):
    files = {"__init__.py": "", "a/__init__.py": "", "a/x.py": "from ..b import y\n", "a/z.py": "",
             "b/__init__.py": "", "b/y.py": "", "b/w.py": "from ..a import z\n"}
    found = imports(_package(tmp_path, files))
    assert cycles(graph(found)) == [] and cycles(graph(found, top_package)) == [["a", "b"]]


@pytest.mark.parametrize("line, complaint", [
    ("from .verify.independent.tasks import CheckTask\n", "imports verify.independent.tasks"),
    ("from .verify.independent import bench\n", "imports bench of verify.independent"),
    ("from .verify import independent as iv\nx = iv.bench\n", "uses iv.bench, not a public name"),
])
def test_the_independent_experiments_internals_used_outside_it_are_named(tmp_path, line, complaint):
    files = {"__init__.py": "", "verify/__init__.py": "",
             "verify/independent/__init__.py": 'from .tasks import verify\n__all__ = ["verify"]\n',
             "verify/independent/tasks.py": "def verify(): pass\ndef bench(): pass\n",
             "gate.py": "from .verify import independent\nindependent.verify()\n" + line}
    found = outside_independent(imports(_package(tmp_path, files)), tmp_path / "igra")
    assert len(found) == 1 and complaint in found[0], found


def test_an_import_of_the_characteriser_by_the_independent_experiment_is_named(tmp_path):
    files = {"__init__.py": "", "netlist.py": "", "characterize.py": "", "verify/__init__.py": "",
             "verify/independent/__init__.py": "", "verify/independent/tasks.py":
             "from ... import netlist\nfrom . import plan\n\ndef f():\n    from ...characterize import read_netlist\n",
             "verify/independent/plan.py": ""}
    found = independent_imports(imports(_package(tmp_path, files)), ("netlist",))
    assert found == ["verify.independent.tasks imports characterize, line 5"]


def test_every_template_and_script_of_the_package_is_named_by_its_code():
    """No dead file: each template, Tcl or Yosys script of igra/ is named in another file of igra/."""
    files = [p for p in ROOT.rglob("*") if p.is_file() and "__pycache__" not in p.parts]
    text = {p: p.read_text() for p in files if p.suffix in (".py", ".j2", ".tcl", ".ys")}
    dead = [str(p.relative_to(ROOT)) for p in files if p.suffix != ".py"
            and not any(p.name in t for q, t in text.items() if q != p)]
    assert dead == []
