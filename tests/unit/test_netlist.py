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


# --- what the reader refuses: each named by file and line, whole file or one cell alone ---------------------
READERS = CASES / "readers"


@pytest.mark.parametrize("case, error", [
    ("no_cell.sp", "no_cell.sp: no .subckt found"),
    ("truncated.sp", "truncated.sp: .subckt INV_a has no .ends"),
    ("element_outside.sp", "element_outside.sp:6: element M9 outside any .subckt"),
    ("include_outside.sp", "include_outside.sp:2: .include outside any .subckt: a card Igra does not read"),
    ("short_transistor.sp", "short_transistor.sp:3: element M0 has 4 nodes and model/value words, M takes 5: "
                            "'M0 Y A VSS nmos_rvt l=20n nfin=2'"),
], ids=["removed", "truncated", "element-outside", "card-outside", "word-count"])
def test_a_netlist_without_a_cell_or_with_a_line_the_reader_does_not_read_is_refused(case, error):
    for read in (netlist.read, lambda p: netlist.read_cell(p, "INV_a")):
        with pytest.raises(netlist.NetlistError) as raised:
            read(READERS / case)
        assert str(raised.value) == f"{READERS / case}{error[len(case):]}"


def test_a_card_inside_one_cell_among_good_ones_is_named_and_the_others_read():
    path = READERS / "three_cells.sp"
    error = f"{path}:8: .param inside .subckt INV_b: a card Igra does not read"
    with pytest.raises(netlist.NetlistError) as raised:
        netlist.read(path)
    assert str(raised.value) == error
    # read alone, the cell names the line of the file, not of its block
    with pytest.raises(netlist.NetlistError) as raised:
        netlist.read_cell(path, "INV_b")
    assert str(raised.value) == error
    for cell in ("INV_a", "INV_c"):
        assert [d.name for d in netlist.read_cell(path, cell)[cell].devices] == ["M0", "M1"]


@pytest.mark.parametrize("text, error", [
    (".subckt A a b\nR1 a b 1k\n.ends B\n", "2.sp:3: '.ends B' does not end .subckt A"),
    (".subckt A a b\nR1 a b 1k\n.ends\n.subckt A a b\nR1 a b 2k\n.ends\n", "2.sp:4: .subckt A is defined twice"),
    (".subckt A a b w=1\nR1 a b 1k\n.ends\n", "2.sp:1: .subckt A has parameters, which Igra does not read: "
                                             "'.subckt A a b w=1'"),
    (".subckt A a b\nR1 a b\n.ends\n", "2.sp:2: element R1 has 2 nodes and model/value words, R takes 3: 'R1 a b'"),
    (".subckt A a b\nR1 a b 1k w=\n.ends\n", "2.sp:2: element R1 has a parameter without a name or value: "
                                            "'R1 a b 1k w='"),
    (".subckt A a b\nR1 a b 1k\n.ends\n.end\n.subckt B a b\nR1 a b 1k\n.ends\n", "2.sp:5: a line after .end: "
                                                                               "'.subckt B a b'"),
], ids=["ends-other", "twice", "subckt-params", "resistor-short", "empty-param", "after-end"])
def test_a_garbled_block_is_refused_naming_the_line(tmp_path, text, error):
    (tmp_path / "2.sp").write_text(text)
    with pytest.raises(netlist.NetlistError) as raised:
        netlist.read(tmp_path / "2.sp")
    assert str(raised.value) == f"{tmp_path}/{error}"


def test_every_netlist_igra_reads_reads(kit):
    """The kit's extracted and plain netlists of every flavour, the kit-extra ones and the cases: each
    whole, and each cell alone as the characteriser reads it."""
    from igra.kit import Kit
    paths = sorted({p for f in ("R", "L", "SL") for kind in ("extracted", "plain")
                    for k in [Kit.from_env(f, "TT", kind)] for p in (k.netlist, k.extra_netlist)} |
                   set(CASES.glob("*.sp")))
    assert len(paths) == 14
    for path in paths:
        whole = netlist.read(path)
        for cell in whole.cells():
            assert netlist.read_cell(path, cell)[cell] == whole[cell], (path, cell)
