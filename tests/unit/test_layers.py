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


class LayersError(ValueError):
    """The README's Layers section is not there or does not read."""


def read_layers(readme: Path) -> tuple[list[Group], tuple[str, ...]]:
    """The README's layer groups, and the modules the independent experiment may import. A section that
    is not there, a list that is not a fenced block, a line that is neither a group ("<level>  <name>
    <modules>") nor an indented continuation of one, levels that do not run 1, 2, ... in order, and no
    sentence naming what the independent experiment imports, each raise LayersError naming the file."""
    text = readme.read_text()
    if "\n## Layers\n" not in text:
        raise LayersError(f"{readme}: no '## Layers' section")
    section = text.split("\n## Layers\n", 1)[1].split("\n## ", 1)[0]
    parts = section.split("```")
    if len(parts) < 3:
        raise LayersError(f"{readme}: the Layers section holds no fenced block of layers")
    groups: list[Group] = []
    for line in parts[1].splitlines():
        head = re.match(r"^(\d)\s+(.+?)\s{2,}(.+)$", line)
        if head:
            groups.append(Group(int(head[1]), head[2], tuple(head[3].split())))
        elif line.strip():
            if not groups or not line[0].isspace():
                raise LayersError(f"{readme}: Layers line {line!r} is neither a group nor a continuation of one")
            last = groups[-1]
            groups[-1] = Group(last.level, last.name, last.members + tuple(line.split()))
    levels = [g.level for g in groups]
    if not groups or levels != sorted(levels) or sorted(set(levels)) != list(range(1, max(levels) + 1)):
        raise LayersError(f"{readme}: the Layers block's levels are {levels}, not 1, 2, ... in order")
    allowed = re.search(r"imports from the rest of Igra only: ((?:`[\w.]+`(?:,\s+|\s+and\s+)?)+)", section)
    if allowed is None:
        raise LayersError(f"{readme}: the Layers section does not say what the independent experiment imports "
                          "('imports from the rest of Igra only: `...`')")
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


# --- the README's Layers section removed or garbled (on copies) -----------------------------------------------
README = REPO / "README.md"


def _readme(tmp_path: Path, change) -> Path:
    path = tmp_path / "README.md"
    path.write_text(change(README.read_text()))
    assert path.read_text() != README.read_text()
    return path


def _block(text: str) -> str:
    section = text.split("\n## Layers\n", 1)[1].split("\n## ", 1)[0]
    return section.split("```")[1]


def test_the_layers_read_from_a_copy_are_the_readmes(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(README.read_text())
    assert read_layers(path) == (GROUPS, ALLOWED)
    assert [g.level for g in GROUPS] == [1, 2, 3, 3, 4, 5, 6] and len(ALLOWED) == 7


@pytest.mark.parametrize("change", [lambda t: t.replace("\n## Layers\n", "\n## Layer\n"),
                                    lambda t: t.replace("\n## Layers\n", "\n"),
                                    lambda t: t.replace("\n## Layers\n", "\n### Layers\n")],
                         ids=("renamed", "heading-removed", "demoted"))
def test_a_readme_without_its_layers_section_is_refused(tmp_path, change):
    path = _readme(tmp_path, change)
    with pytest.raises(LayersError) as raised:
        read_layers(path)
    assert str(raised.value) == f"{path}: no '## Layers' section"


def test_a_layers_section_without_its_block_is_refused(tmp_path):
    path = _readme(tmp_path, lambda t: t.replace(_block(t), "").replace("``````", ""))
    with pytest.raises(LayersError) as raised:
        read_layers(path)
    assert str(raised.value) == f"{path}: the Layers section holds no fenced block of layers"


@pytest.mark.parametrize("old, new, complaint", [
    ("2  engine                  spice", "2 engine spice", "Layers line '2 engine spice cache simulate pool opensta' is "
                                                             "neither a group nor a continuation of one"),
    ("\n                           liberty.shipped kit", "\nliberty.shipped kit",
     "Layers line 'liberty.shipped kit' is neither a group nor a continuation of one"),
    ("5  sign-off", "7  sign-off", "the Layers block's levels are [1, 2, 3, 3, 4, 7, 6], not 1, 2, ... in order"),
    ("4  checks  ", "5  checks  ", "the Layers block's levels are [1, 2, 3, 3, 5, 5, 6], not 1, 2, ... in order"),
], ids=("group-line-garbled", "continuation-unindented", "level-out-of-order", "level-skipped"))
def test_one_garbled_line_of_the_layers_block_among_good_ones_is_refused(tmp_path, old, new, complaint):
    path = _readme(tmp_path, lambda t: t.replace(old, new, 1))
    with pytest.raises(LayersError) as raised:
        read_layers(path)
    assert str(raised.value) == f"{path}: {complaint}"


def test_a_layers_block_emptied_is_refused(tmp_path):
    path = _readme(tmp_path, lambda t: t.replace(_block(t), "\n"))
    with pytest.raises(LayersError) as raised:
        read_layers(path)
    assert str(raised.value) == f"{path}: the Layers block's levels are [], not 1, 2, ... in order"


def test_a_layers_section_that_does_not_say_what_the_independent_experiment_imports_is_refused(tmp_path):
    path = _readme(tmp_path, lambda t: t.replace("imports from the rest of Igra only:", "imports from the rest of Igra:"))
    with pytest.raises(LayersError) as raised:
        read_layers(path)
    assert str(raised.value).startswith(f"{path}: the Layers section does not say what the independent experiment")


@pytest.mark.parametrize("module", ["kit", "pool", "measure", "gate", "cli"])
def test_a_module_removed_from_the_layers_block_has_no_layer(tmp_path, module):
    """The block reads, but the module it no longer lists has no layer: the check fails, naming it."""
    def removed(block: str) -> str:     # its last mention: the first may be in a group's name ("... and kit")
        last = list(re.finditer(rf"(?<=\s){re.escape(module)}(?=\s)", block))[-1]
        return block[:last.start()] + block[last.end():]

    path = _readme(tmp_path, lambda t: t.replace(_block(t), removed(_block(t))))
    groups, _ = read_layers(path)
    with pytest.raises(ValueError, match=f"^{module} is in 0 layer groups$"):
        {m: group_of(m, groups).level for m in modules(ROOT)}
