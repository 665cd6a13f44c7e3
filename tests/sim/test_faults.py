"""Seven planted faults, each caught by the check on the arc it breaks, by a value outside its bound or
a timing_sense / timing_type mismatch; never only through a simulator error.

The reference is Igra's own model of the unaltered netlist (the CI sample, characterised afresh).
Netlist faults go through the whole pipeline (recognition, confirmation, measurement); the writer fault
is Igra's own code with a planted patch (applied to a copy); the other library faults are edits of a
freshly written Liberty file.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

from igra.characterize import Characterizer, Options
from igra.verify.faults import check_library

CASES = Path(__file__).parents[1] / "cases"
sys.path.insert(0, str(CASES))
import make_faults  # noqa: E402  (the script that writes tests/cases)
from planted import MUTATIONS, patched_copy, python_in  # noqa: E402


def test_the_committed_cases_are_what_the_script_writes(kit, tmp_path):
    for name, make in make_faults.CASES.items():
        assert make(kit, tmp_path / name).read_text() == (CASES / name).read_text(), name


WRITE_ONE = """from pathlib import Path
from igra.characterize import Characterizer, Options
ch = Characterizer(Options(cells=["{cell}"], out=Path("{out}"), work=Path("{work}"), jobs={jobs}, checks=False))
print(ch.write(ch.run())[0])
"""


def characterize(cell: str, netlist: Path | None, tmp: Path, jobs: int) -> Path:
    ch = Characterizer(Options(cells=[cell], out=tmp / "out", work=tmp / "work", jobs=jobs,
                               checks=False, netlist_file=netlist))
    return ch.write(ch.run())[0]


def lib_of(library, name: str) -> Path:
    _, results, paths, _, _ = library
    return next(p for r, p in zip(results, paths) if r.name == name)


def caught(findings, arc_prefix: str, reason: str, report: list, fault: str):
    hits = [f for f in findings if f.arc.startswith(arc_prefix) and reason in f.reason]
    assert hits, f"{fault}: not caught on {arc_prefix} ({reason}); findings: {[str(f) for f in findings]}"
    report.append(f"{fault}: {hits[0]}")
    return hits


def test_1_longer_output_finfets_of_dfflqx4(tmp_path, fault_report, jobs):
    faulty = characterize("DFFLQx4", CASES / "DFFLQx4_long_output.sp", tmp_path / "faulty", jobs)
    reference = characterize("DFFLQx4", None, tmp_path / "reference", jobs)
    caught(check_library(faulty, reference), "CLK->Q falling_edge", "transition value outside tolerance",
           fault_report, "1 DFFLQx4 output-stage FinFETs twice as long")


def test_2_dhlx2_clock_inverter_removed(library, tmp_path, fault_report, jobs):
    faulty = characterize("DHLx2", CASES / "DHLx2_clock_inverter_removed.sp", tmp_path, jobs)
    findings = check_library(faulty, lib_of(library, "DHLx2"))
    caught(findings, "CLK->Q rising_edge", "timing_type mismatch", fault_report,
           "2 DHLx2 first clock inverter removed, CLK joined to its output")


def test_3_writer_swaps_rise_and_fall(library, tmp_path, fault_report, jobs):
    """The writer fault as code: a copy of Igra with rise and fall swapped where delay tables are named
    (a planted patch) writes NOR2xp33 from the CI sample's own transients (their cache)."""
    root = patched_copy(MUTATIONS / "writer-delay-rise-fall-swapped.patch", tmp_path / "copy")
    run = python_in(root, "-c", WRITE_ONE.format(cell="NOR2xp33", out=tmp_path / "out",
                                                 work=library[0].opts.work, jobs=jobs))
    assert run.returncode == 0, run.stderr[-3000:]
    findings = check_library(Path(run.stdout.split()[-1]), lib_of(library, "NOR2xp33"))
    caught(findings, "A->Y combinational", "cell_rise value outside tolerance", fault_report,
           "3 writer fault: cell_rise/cell_fall swapped by a planted patch (writer-delay-rise-fall-swapped)")


def _arc_block(text: str, related: str, timing_type: str) -> str:
    for m in re.finditer(r"      timing \(\) \{.*?\n      \}\n", text, re.S):
        if f'related_pin : "{related}";' in m.group(0) and f"timing_type : {timing_type};" in m.group(0):
            return m.group(0)
    raise AssertionError(f"no {related} {timing_type} arc")


def test_4_rise_fall_swapped_on_a_fresh_arc(library, tmp_path, fault_report):
    # DFFASRHQNx1 CLK->QN: rise and fall differ by more than 25 % at the largest load
    source = lib_of(library, "DFFASRHQNx1")
    text = source.read_text()
    block = _arc_block(text, "CLK", "rising_edge")
    rows = lambda name: [float(x) for x in re.search(rf"{name} \(.*?values \( \\\s*\"([^\"]*)\"", block, re.S)
                         .group(1).split(",")]
    swapped = (block.replace("rise_transition (", "TMP (").replace("fall_transition (", "rise_transition (")
               .replace("TMP (", "fall_transition ("))
    faulty = tmp_path / "swapped.lib"
    faulty.write_text(text.replace(block, swapped))
    hits = caught(check_library(faulty, source), "CLK->QN rising_edge", "transition value outside tolerance",
                  fault_report, "4 rise/fall transition tables swapped on a fresh library")
    assert rows("rise_transition")[0] != rows("fall_transition")[0] and hits


def test_5_unit_off_by_1000(library, tmp_path, fault_report):
    source = lib_of(library, "DFFHQNx1")
    faulty = tmp_path / "ns.lib"
    faulty.write_text(source.read_text().replace('time_unit : "1ps";', 'time_unit : "1ns";'))
    findings = check_library(faulty, source)
    hits = caught(findings, "CLK->QN rising_edge", "cell_rise value outside tolerance", fault_report,
                  "5 time unit off by 1000 (1ns for 1ps)")
    assert "99900.0 %" in hits[0].value


def test_6_wrong_timing_sense(library, tmp_path, fault_report):
    source = lib_of(library, "INVx1")
    faulty = tmp_path / "sense.lib"
    faulty.write_text(source.read_text().replace("timing_sense : negative_unate;", "timing_sense : positive_unate;"))
    caught(check_library(faulty, source), "A->Y combinational", "timing_sense mismatch", fault_report,
           "6 timing_sense positive_unate on an inverter")


def test_7_one_transistor_twice_as_long(library, kit, tmp_path, fault_report, jobs):
    netlist = make_faults.longer_output_stage(kit, "DFFHQNx1_ASAP7_75t_R", tmp_path / "long.sp", "p", 1)
    faulty = characterize("DFFHQNx1", netlist, tmp_path, jobs)
    caught(check_library(faulty, lib_of(library, "DFFHQNx1")), "CLK->QN rising_edge",
           "value outside tolerance", fault_report, "7 one output FinFET of DFFHQNx1 twice as long")
