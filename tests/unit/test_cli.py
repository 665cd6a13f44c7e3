"""Bad input gets a clear message and a non-zero exit, before any simulation."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest


def igra(*args, env=None, cwd=None):
    return subprocess.run([sys.executable, "-m", "igra.cli", *args], capture_output=True, text=True,
                          env={**os.environ, **(env or {})}, cwd=cwd, timeout=300)


def test_unknown_cell_suggests_near_names(tmp_path):
    r = igra("characterize", "--cells", "DFFHQNx7", "--out", str(tmp_path), "--work", str(tmp_path / "w"))
    assert r.returncode == 2
    assert "no cell 'DFFHQNx7'" in r.stderr and "did you mean" in r.stderr and "DFFHQNx1" in r.stderr


def test_missing_kit_names_the_variable(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = subprocess.run([sys.executable, "-m", "igra.cli", "characterize", "--cells", "DFFHQNx1", "--out",
                        str(tmp_path), "--work", str(tmp_path / "w")], capture_output=True, text=True, env=env)
    assert r.returncode == 2 and "$PDK_ROOT is not set" in r.stderr


@pytest.mark.parametrize("variable, sub", (("PDK_ROOT", ("asap7",)), ("FLOW_HOME", ("platforms", "asap7"))))
def test_a_kit_variable_at_nokit_names_the_folder(tmp_path, variable, sub):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    r = igra("characterize", "--cells", "DFFHQNx1", "--out", str(tmp_path / "o"), "--work", str(tmp_path / "w"),
             env={variable: str(nokit)})
    assert r.returncode == 2
    assert (f"igra: error: ${variable}={nokit} has no {'/'.join(sub)}/ (looked for {nokit.joinpath(*sub)})"
            in r.stderr)


def _nokit(tmp_path: Path, kit) -> Path:
    """A folder `nokit` to be both PDK_ROOT and FLOW_HOME: the kit's layout (asap7/ and platforms/asap7/)
    with links to the real files, to break one piece at a time."""
    nokit = tmp_path / "nokit"
    shutil.copytree(kit.pdk / "models", nokit / "asap7" / "models", symlinks=True)
    (nokit / "asap7" / "netlist").mkdir(parents=True)
    for f in kit.netlist.parent.glob("asap7sc7p5t_28_R.*"):
        (nokit / "asap7" / "netlist" / f.name).symlink_to(f)
    nldm = nokit / "platforms" / "asap7" / "lib" / "NLDM"
    nldm.mkdir(parents=True)
    (nokit / "platforms" / "asap7" / "lef").mkdir()
    (nokit / "platforms" / "asap7" / "lef" / kit.lef.name).symlink_to(kit.lef)
    (nldm / kit.shipped_liberty("SEQ").name).symlink_to(kit.shipped_liberty("SEQ"))
    return nokit


def test_unreadable_netlist(tmp_path, kit):
    nokit = _nokit(tmp_path, kit)
    sp = nokit / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
    sp.unlink()
    sp.write_bytes(b"\xff\xfe not a netlist")
    r = igra("characterize", "--cells", "DFFHQNx1", "--out", str(tmp_path / "o"), "--work", str(tmp_path / "w"),
             env={"PDK_ROOT": str(nokit), "FLOW_HOME": str(nokit)})
    assert r.returncode == 2 and f"igra: error: cannot read netlist {sp}: " in r.stderr


def test_grid_that_cannot_be_read(tmp_path, kit):
    nokit = _nokit(tmp_path, kit)
    lib = nokit / "platforms" / "asap7" / "lib" / "NLDM" / kit.shipped_liberty("SEQ").name
    text = lib.read_text().replace("lu_table_template (delay_template_7x7)", "lu_table_template (other_7x7)")
    text = text.replace("variable_2 : total_output_net_capacitance;", "variable_2 : related_pin_transition;")
    lib.unlink()
    lib.write_text(text)
    r = igra("characterize", "--cells", "DFFHQNx1", "--out", str(tmp_path / "o"), "--work", str(tmp_path / "w"),
             env={"PDK_ROOT": str(nokit), "FLOW_HOME": str(nokit)})
    assert r.returncode == 2 and f"igra: error: cannot read the table grid: {lib} has no lu_table_template" in r.stderr


def test_corrupt_cache_is_a_clear_error(tmp_path):
    (tmp_path / "w").mkdir()
    (tmp_path / "w" / "cache.sqlite").write_bytes(b"garbage" * 1000)
    r = igra("characterize", "--cells", "DFFHQNx1", "--out", str(tmp_path / "o"), "--work", str(tmp_path / "w"))
    assert r.returncode == 2 and "--rebuild-cache" in r.stderr


def test_signoff_names_an_unknown_design_and_a_broken_spec(tmp_path):
    r = igra("signoff", "--designs", "gcd", "--out", str(tmp_path))
    assert r.returncode == 2 and "no design gcd in" in r.stderr and "counter, pipeline" in r.stderr
    spec = Path(__file__).parents[2] / "spec" / "signoff.toml"
    broken = tmp_path / "signoff.toml"
    broken.write_text(spec.read_text().replace('rc_corner = "RCworst"', 'rc_corner = "Cworst"'))
    r = igra("signoff", "--spec", str(broken), "--out", str(tmp_path))
    assert r.returncode == 2 and "scene SS names RC corner Cworst, which rc_corners lacks" in r.stderr


SAMPLE_R_TT = Path(__file__).parents[2] / "samples" / "asap7_R_TT"


@pytest.mark.parametrize("library, options, error", [
    ("INVx1.lib", ["--only", "NAND2xp5"], "--only 'NAND2xp5' names no entry of {lib}: no kind of entry (e.g. "
                                         "'capacitance') and no group (e.g. 'INVx1_ASAP7_75t_R A->Y combinational') holds it"),
    ("INVx1.lib", ["--points", "0"], "{lib}: 0 entries per kind of entry leave nothing to measure"),
    ("TIEHIx1.lib", [], "{lib} holds no entry the independent experiment checks (no timing group, no input pin): "
                        "nothing measured"),
], ids=["only-matches-nothing", "no-points", "library-without-entries"])
def test_verify_that_would_measure_nothing_exits_2_with_one_line(tmp_path, library, options, error):
    """Before any run: no report written, one line on stderr naming the library and what is not measured."""
    lib = SAMPLE_R_TT / library
    r = igra("verify", str(lib), *options, "--work", str(tmp_path / "w"), "--report", str(tmp_path / "v.md"))
    assert (r.returncode, r.stdout, r.stderr) == (2, "", f"igra: error: {error.format(lib=lib)}\n")
    assert not (tmp_path / "v.md").exists() and not (tmp_path / "w" / "cache.sqlite").exists()


@pytest.mark.parametrize("error", __import__("igra.cli").cli.EXPECTED, ids=lambda e: e.__name__)
def test_what_a_command_could_not_read_or_run_is_one_line_and_exit_2(monkeypatch, capsys, error):
    """A reader's refusal (a SPEF, an SDC, an expression, a flow's output...) is exit 2 with its message, never a
    traceback's exit 1, which would read as a check that ran and failed."""
    from igra import cli

    def refuse(args):
        raise _made(error)
    monkeypatch.setattr(cli.unmet, "main", refuse)
    assert cli.main(["unmet"]) == 2
    assert capsys.readouterr().err == f"igra: error: {error.__name__} planted in a test\n"


def _made(error):
    try:
        return error(f"{error.__name__} planted in a test")
    except TypeError:             # an error whose constructor takes more (a run's deck and context)
        exc = error.__new__(error)
        Exception.__init__(exc, f"{error.__name__} planted in a test")
        return exc


def test_a_path_check_on_a_library_whose_name_gives_no_corner_exits_2_before_any_run(tmp_path):
    """The path check simulates the kit at the library's own flavour and corner, read from its name or given;
    a library that says neither is not checked against a corner guessed for it."""
    sample = Path(__file__).parents[2] / "samples" / "asap7_R_TT" / "igra_asap7_R_TT.lib"
    lib = tmp_path / "mine.lib"
    lib.write_text(sample.read_text().replace("library (igra_asap7_R_TT)", "library (mine)", 1))
    r = igra("flow", "--lib", str(lib), "--out", str(tmp_path / "flow"), "--path-check", "--work", str(tmp_path / "w"))
    assert r.returncode == 2
    assert r.stderr == (f"igra: error: path check: {lib}: the library's name does not say its flavour and corner: "
                        "give --flavour and --corner\n")
    assert not (tmp_path / "w").exists()
