"""Discovery from transistors alone: the eight cells' behaviour, combinational cells, refusals, and
independence from every name and order in the netlist."""
from __future__ import annotations

import random
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from igra import boolean, netlist
from igra.discover import RecognitionError, recognise
from igra.netlist import Netlist, Subckt

CASES = Path(__file__).parents[1] / "cases"


def rec_of(kit, cell, path=None):
    path = path or kit.netlist.with_suffix(".cdl")
    return recognise(netlist.read_cell(path, cell), cell, kit.model_card)


@pytest.mark.parametrize("cell, kind, clock, active, next_state", [
    ("DFFHQNx1", "ff", "CLK", 1, "!D"),
    ("DFFLQx4", "ff", "CLK", 0, "D"),
    ("DHLx2", "latch", "CLK", 1, "D"),
    ("DLLx1", "latch", "CLK", 0, "D"),
    ("ICGx3", "clock_gate", "CLK", 1, "ENA + SE"),
    ("SDFHx2", "ff", "CLK", 1, "(!D * !SE) + (SE * !SI)"),
    ("DFFASRHQNx1", "ff", "CLK", 1, "!D"),
])
def test_behaviour_of_the_kit_cells(kit, cell, kind, clock, active, next_state):
    b = rec_of(kit, f"{cell}_ASAP7_75t_R").behaviour
    assert (b.kind, b.clock, b.active) == (kind, clock, active)
    assert b.next_state.equivalent(boolean.parse(next_state))


def test_asynchronous_pins_and_their_priority(kit):
    b = rec_of(kit, "DFFASRHQNx1_ASAP7_75t_R").behaviour
    assert {(a.pin, a.active, a.value) for a in b.asyncs} == {("RESETn", 0, 1), ("SETn", 0, 0)}
    assert b.both_asserted == (0, 0)


@pytest.mark.parametrize("cell, function", [("INVx1", "!A"), ("NAND2xp5", "!(A * B)"), ("AOI21xp5", "!(A1 * A2 + B)"),
                                            ("XOR2xp5", "A ^ B"), ("TIEHIx1", "1"), ("TIELOx1", "0")])
def test_combinational_cells(kit, cell, function):
    b = rec_of(kit, f"{cell}_ASAP7_75t_R").behaviour
    assert b.kind == "combinational"
    (out, f), = b.functions.items()
    assert f.equivalent(boolean.parse(function, f.variables))


@pytest.mark.parametrize("case, cell, reason", [
    ("sr_nand_latch.sp", "SR_NAND_LATCH", "2 outputs, 2 of them holding state"),
    ("ring_oscillator.sp", "RING", "never settle"),
])
def test_refuses_what_it_cannot_classify(case, cell, reason, tmp_path):
    r = subprocess.run([sys.executable, "-m", "igra.cli", "discover", str(CASES / case), "--cell", cell,
                        "--json", str(tmp_path / "out.json"), "--work", str(tmp_path)],
                       capture_output=True, text=True, timeout=300)
    assert r.returncode != 0
    assert "not classified" in r.stderr and reason in r.stderr and "found power VDD, ground VSS" in r.stderr
    assert not (tmp_path / "out.json").exists()


# --- names and order do not matter ------------------------------------------------------------------
def scrambled(nl: Netlist, cell: str, seed: int) -> tuple[Netlist, str, dict[str, str]]:
    """A copy with every net, port, element and subcircuit renamed at random, ports and elements shuffled."""
    rng = random.Random(seed)
    token = lambda: "n" + "".join(rng.choice("abcdefghjkmnpqrstuvwxyz0123456789") for _ in range(8))
    sub_names = {n: "s" + token() for n in nl.subckts}
    port_orders = {}
    out: dict[str, Subckt] = {}
    for name, sub in nl.subckts.items():
        nets = {n: token() for d in sub.devices for n in d.nodes} | {p: token() for p in sub.ports}
        order = list(range(len(sub.ports)))
        rng.shuffle(order)
        port_orders[name] = order
        devices = []
        for d in sub.devices:
            devices.append(replace(d, name=d.kind + token(), nodes=tuple(nets[n] for n in d.nodes),
                                   model=sub_names.get(d.model, d.model)))
        rng.shuffle(devices)
        out[sub_names[name]] = Subckt(sub_names[name], [nets[sub.ports[i]] for i in order], devices)
        if name == cell:
            pin_map = {nets[p]: p for p in sub.ports}
    # instances follow the shuffled port order of what they instantiate
    for new in out.values():
        for k, d in enumerate(new.devices):
            if d.kind == "X":
                original = next(n for n, s in sub_names.items() if s == d.model)
                new.devices[k] = replace(d, nodes=tuple(d.nodes[i] for i in port_orders[original]))
    text = "\n".join(netlist.write_subckt(s, osdi=False) for s in out.values())
    return netlist.parse(text, "scrambled.sp"), sub_names[cell], pin_map


def canonical(rec, names: dict[str, str]):
    """Arcs and functions with pins mapped back to the original names; `when` as a truth table."""
    def fn(expr):
        if not expr:
            return ""
        f = boolean.parse(expr)
        return boolean.Function(tuple(names.get(v, v) for v in f.variables), f.minterms).over(
            tuple(sorted(names.get(v, v) for v in f.variables))).minterms, tuple(sorted(names.get(v, v) for v in f.variables))
    arcs = {(names[a.pin], names[a.related_pin], a.timing_type.value, a.timing_sense, fn(a.when), a.tables)
            for a in rec.arcs}
    b = rec.behaviour
    state = (b.kind, names[b.clock], b.active, fn(b.next_state.sop()),
             tuple(sorted((names[a.pin], a.active, a.value) for a in b.asyncs)))
    return arcs, state, names[rec.pins.power], names[rec.pins.ground]


@pytest.mark.parametrize("cell, extracted", [("DFFHQNx1", True), ("DFFASRHQNx1", False), ("ICGx3", False),
                                             ("SDFHx2", True), ("DLLx1", False)])
@pytest.mark.parametrize("seed", [1, 2])
def test_names_and_order_do_not_matter(kit, cell, extracted, seed):
    path = kit.netlist if extracted else kit.netlist.with_suffix(".cdl")
    name = f"{cell}_ASAP7_75t_R"
    original = netlist.read_cell(path, name)
    copy, new_name, pin_map = scrambled(original, name, seed)
    a = recognise(original, name, kit.model_card)
    b = recognise(copy, new_name, kit.model_card)
    identity = {p: p for p in original[name].ports}
    assert canonical(b, pin_map) == canonical(a, identity)
    assert set(pin_map) != set(identity)


def test_discover_json_and_liberty_skeleton(tmp_path):
    out, lib = tmp_path / "d.json", tmp_path / "d.lib"
    r = subprocess.run([sys.executable, "-m", "igra.cli", "discover", "--cell", "DHLx2", "--json", str(out),
                        "--liberty", str(lib), "--work", str(tmp_path / "w")], capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0, r.stderr
    import json
    d = json.loads(out.read_text())
    assert (d["cell"], d["power"], d["ground"]) == ("DHLx2_ASAP7_75t_R", "VDD", "VSS")
    assert d["pins"] == {"Q": "output", "CLK": "input", "D": "input"}
    assert d["groups"] == {"latch (IQ, IQN)": {"enable": "CLK", "data_in": "D"}} and d["functions"] == {"Q": "IQ"}
    arcs = {(a["pin"], a["related_pin"], a["timing_type"], a["timing_sense"], a["when"]) for a in d["arcs"]}
    assert ("Q", "D", "combinational", "positive_unate", "") in arcs
    assert ("D", "CLK", "setup_falling", "", "") in arcs
    assert ("CLK", "CLK", "min_pulse_width", "", "D") in arcs
    # confirmed at transistor level: the latch is transparent, Q follows D
    assert any(s.startswith("Q rises") and "after D rises" in s for s in d["confirmed"])
    assert "latch (IQ, IQN)" in lib.read_text()


def test_compare_arcs_on_the_eight(tmp_path):
    r = subprocess.run([sys.executable, "-m", "igra.cli", "compare-arcs", "--cells",
                        "DFFHQNx1,DFFLQx4,DHLx2,DLLx1,ICGx3,SDFHx2,DFFASRHQNx1,ASYNC_DFFHx1",
                        "--work", str(tmp_path)], capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stderr
    assert "equal the shipped ones: 7 of 8" in r.stdout
    diffs = [l for l in r.stdout.splitlines() if l.startswith("- ")]
    assert diffs == ["- ff clear_preset_var2: H in Igra, L shipped"]


@pytest.mark.parametrize("text, error", [("!(A * B", "missing )"), ("A *", "ends too soon"), ("", "ends too soon"),
                                         ("(A+B))", "unexpected ')'"), ("A + C", "unknown variable C"),
                                         ("A % B", "cannot read at '% B'")],
                         ids=["cut-in-brackets", "cut-after-operator", "empty", "bracket-too-many", "unknown-name",
                              "unknown-sign"])
def test_an_expression_cut_short_or_garbled_is_an_expression_error(text, error):
    with pytest.raises(boolean.ExpressionError, match=re.escape(error)):
        boolean.parse(text, ("A", "B"))
