# =============================================================================
# test_simcache.py   Reuse of ngspice runs with the same inputs
# =============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import run_corner  # noqa: E402
import simcache  # noqa: E402

DECK = """* divider
.include "cells.spice"
v1 a 0 1
xtop a b 0 half
.end
"""

HALF  = ".subckt half in out gnd\nr1 in out 1k\nxlow out gnd leg\n.ends\n"
LEG   = ".subckt leg a b\nr2 a b 1k\n.ends\n"
OTHER = ".subckt other a b\nr3 a b 1k\n.ends\n"


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setattr(simcache, "FOLDER", tmp_path / "cache")
    monkeypatch.setattr(simcache, "reused", [])
    return tmp_path


def folder_with(base, name, cells=HALF + OTHER, nested=LEG):
    folder = base / name
    folder.mkdir()
    (folder / "cells.spice").write_text("* cells\n" + cells + '.include "nested.spice"\n')
    (folder / "nested.spice").write_text(nested)
    return folder


def keys(base, first, second, deck=DECK):
    command = ["ngspice", "-b", "run.sp"]
    return simcache.key(first, deck, command), simcache.key(second, deck, command)


# -----------------------------------------------------------------------------
# Key
# -----------------------------------------------------------------------------

def test_same_files_in_two_folders_give_one_key(cache):
    one, two = keys(cache, folder_with(cache, "a"), folder_with(cache, "b", "* comment\n" + HALF + OTHER))
    assert one == two


def test_changed_cell_that_the_deck_uses_changes_key(cache):
    one, two = keys(cache, folder_with(cache, "a"), folder_with(cache, "b", HALF.replace("1k", "2k") + OTHER))
    assert one != two


def test_changed_nested_cell_that_the_deck_reaches_changes_key(cache):
    one, two = keys(cache, folder_with(cache, "a"), folder_with(cache, "b", nested=LEG.replace("1k", "2k")))
    assert one != two


def test_changed_cell_that_the_deck_never_reaches_keeps_key(cache):
    one, two = keys(cache, folder_with(cache, "a"), folder_with(cache, "b", HALF + OTHER.replace("1k", "2k")))
    assert one == two


def test_changed_statement_outside_cells_changes_key(cache):
    one, two = keys(cache, folder_with(cache, "a"), folder_with(cache, "b", ".param scale=2\n" + HALF + OTHER))
    assert one != two


def test_cell_named_with_parameters_is_followed(cache):
    deck = DECK.replace("xtop a b 0 half", "xtop a b 0 half params: w=1 l=2")
    one, two = keys(cache, folder_with(cache, "a"), folder_with(cache, "b", HALF.replace("1k", "2k") + OTHER),
                    deck=deck)
    assert one != two


def test_changed_deck_or_output_changes_key(cache):
    folder = folder_with(cache, "a")
    command = ["ngspice", "-b", "-r", "run.raw", "run.sp"]
    base = simcache.key(folder, DECK, command)
    assert simcache.key(folder, DECK.replace("v1 a 0 1", "v1 a 0 2"), command) != base
    assert simcache.key(folder, DECK, ["ngspice", "-b", "-r", "other.raw", "run.sp"]) != base


def test_other_named_file_is_keyed_by_content(cache):
    folder = folder_with(cache, "a")
    deck = DECK.replace(".end", ".control\nload start.txt\n.endc\n.end")
    (folder / "start.txt").write_text("1\n")
    command = ["ngspice", "-b", "run.sp"]
    base = simcache.key(folder, deck, command)
    (folder / "start.txt").write_text("2\n")
    simcache._digests.clear()
    assert simcache.key(folder, deck, command) != base


# -----------------------------------------------------------------------------
# Store and restore
# -----------------------------------------------------------------------------

def test_stored_run_is_restored_elsewhere(cache):
    first = folder_with(cache, "a")
    second = folder_with(cache, "b")
    command = ["ngspice", "-b", "run.sp"]
    deck_file, log = first / "run.sp", first / "run.log"
    deck_file.write_text(DECK)
    with simcache.claim(first, "run", DECK, command) as entry:
        assert not entry.restore(log)
        entry.watch()
        (first / "table.txt").write_text("1 2\n")
        log.write_text("ran\n")
        entry.store(deck_file, log)

    with simcache.claim(second, "run", DECK, command) as entry:
        assert entry.restore(second / "run.log")
    assert (second / "table.txt").read_text() == "1 2\n"
    assert (second / "run.log").read_text().startswith("ran\n")
    assert "reused" in (second / "run.log").read_text()
    assert simcache.reused == ["run"]


def test_large_outputs_are_not_stored(cache, monkeypatch):
    monkeypatch.setattr(simcache, "LIMIT", 10)
    folder = folder_with(cache, "a")
    command = ["ngspice", "-b", "run.sp"]
    deck_file, log = folder / "run.sp", folder / "run.log"
    with simcache.claim(folder, "run", DECK, command) as entry:
        entry.watch()
        (folder / "table.txt").write_text("0123456789 0123456789\n")
        log.write_text("ran\n")
        entry.store(deck_file, log)
    with simcache.claim(folder, "run", DECK, command) as entry:
        assert not entry.restore(log)


# -----------------------------------------------------------------------------
# Through simulate
# -----------------------------------------------------------------------------

GOOD = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
print v(b) > divider.txt
.endc
.end
"""


def test_simulate_runs_once_and_refuses_a_failed_run(cache):
    corner = SimpleNamespace(folder=cache / "run")
    corner.folder.mkdir()
    run_corner.simulate(corner, "divider", GOOD, outputs=["divider.txt"])
    assert simcache.reused == []
    text = (corner.folder / "divider.txt").read_text()
    (corner.folder / "divider.txt").unlink()
    assert run_corner.simulate(corner, "divider", GOOD, outputs=["divider.txt"]) == 0.0
    assert simcache.reused == ["divider"]
    assert (corner.folder / "divider.txt").read_text() == text

    bad = GOOD.replace("r2 b 0 1k", "r2 b 0 1k\nxmissing b 0 nosuchcell")
    for _ in range(2):
        with pytest.raises(run_corner.RunError):
            run_corner.simulate(corner, "broken", bad, outputs=["divider.txt"])
    assert simcache.reused == ["divider"]
