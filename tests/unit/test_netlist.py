from pathlib import Path

import pytest

from igra import netlist

CASES = Path(__file__).parents[1] / "cases"


def test_continuations_comments_and_nesting():
    nl = netlist.read(CASES / "continuation.sp")
    inv = nl["INV_case"]
    assert inv.ports == ["A", "VDD", "VSS", "Y"]
    assert [d.kind for d in inv.devices] == ["X", "M", "M"]
    assert inv.devices[1].nodes == ("Y", "N_g", "VSS", "VSS") and inv.devices[1].param("nfin") == "3"
    assert inv.devices[2].param("w") == "81.0n"
    assert nl.cells() == ["INV_case"]
    flat = nl.flatten("INV_case")
    r = next(d for d in flat if d.kind == "R")
    assert r.nodes == ("A", "N_g") and r.value == 5.5
    c = next(d for d in flat if d.kind == "C")
    assert abs(c.value - 1e-17) < 1e-30


def test_osdi_adaptation():
    text = netlist.read(CASES / "continuation.sp").spice_text("INV_case")
    lines = [l for l in text.splitlines() if l.split()[0].upper().startswith("N")]
    assert [l.split()[0] for l in lines] == ["NM0", "NMM1"]
    assert not any(" W=" in l or " w=" in l for l in lines)
    # parasitic subcircuit first, so the cell's instance refers to something defined
    assert text.index("PM_inv%A") < text.index(".subckt INV_case")


def test_both_kit_netlists_give_one_network(kit):
    from igra.recognize.network import build, model_polarities
    pol = model_polarities(kit.model_card)
    cell = "DFFHQNx1_ASAP7_75t_R"
    plain = netlist.read(kit.netlist.with_suffix(".cdl"))
    extracted = netlist.read_cell(kit.netlist, cell)
    assert plain[cell].ports == ["CLK", "D", "QN", "VDD", "VSS"]
    assert extracted[cell].ports == ["VSS", "VDD", "CLK", "D", "QN"]
    assert len(extracted.subckts) > 1   # the PM_ parasitic nets came along
    a, b = build(plain, cell, pol), build(extracted, cell, pol)
    assert len(a.fets) == len(b.fets) == 24
    # per port, the FET terminals on it (drain and source are one kind: the channel)
    terminals = lambda net: {p: sorted(f.polarity + t for f in net.fets for t, n in
                                       (("c", f.drain), ("g", f.gate), ("c", f.source)) if n == p)
                             for p in ("CLK", "D", "QN", "VDD", "VSS")}
    assert terminals(a) == terminals(b)
    assert terminals(a)["CLK"] == ["ng", "pg"]


def test_unreadable_netlist(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt X a b\nM1 a b\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="bad.sp:2"):
        netlist.read(bad)
