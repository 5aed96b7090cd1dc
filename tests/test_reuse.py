import subprocess

import pytest

from pucon import reuse, spice

CELLS = """* cells
.subckt inv a y vdd vss
xp y a vdd vdd pmos_cell w=2
xn y a vss vss nmos_cell w=1
.ends inv
.subckt nmos_cell d g s b w=1
r1 d s {1k/w}
.ends nmos_cell
.subckt pmos_cell d g s b w=1
r1 d s {2k/w}
.ends pmos_cell
.subckt unused a b
r1 a b 5k
.ends unused
"""

DECK = """title {title}
.include {header}
.include cells.spice
.temp -40
vdd vdd 0 1.8
xinv in out vdd 0
+ inv
vin in 0 0.9
.control
op
wrdata out.txt v(out)
.endc
.end
"""


def write(folder, header_temp="27", cells=CELLS, header_comment="* corner tt"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"{header_comment}\n.param wire=1\n.temp {header_temp}\n")
    (folder / "cells.spice").write_text(cells)
    return folder


def deck(title="a", header="header.spice"):
    return DECK.format(title=title, header=header)


def test_equal_sessions_in_two_folders_have_one_key(tmp_path):
    one = write(tmp_path / "one")
    # another title, header comment and overridden header temperature, and the subcircuits in
    # another order with one more that nothing instantiates
    two = write(tmp_path / "two", header_temp="125", header_comment="* tt temp=-40",
                cells=".subckt pmos_cell d g s b w=1\nr1 d s {2k/w}\n.ends pmos_cell\n"
                      ".subckt nmos_cell d g s b w=1\nr1 d s {1k/w}\n.ends nmos_cell\n"
                      ".subckt inv a y vdd vss\nxp y a vdd vdd pmos_cell w=2\nxn y a vss vss nmos_cell w=1\n"
                      ".ends inv\n.subckt spare a b\nr1 a b 1\n.ends spare\n")
    assert reuse.key(deck("a"), one, "init") == reuse.key(deck("another title"), two, "init")


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".temp -40", ".temp 125"),
    lambda text: text.replace("vin in 0 0.9", "vin in 0 0.8"),
    lambda text: text.replace("op\n", "op\noption reltol=1e-6\n"),
])
def test_a_change_to_the_deck_changes_the_key(tmp_path, change):
    folder = write(tmp_path)
    assert reuse.key(deck(), folder, "init") != reuse.key(change(deck()), folder, "init")


def test_a_change_inside_a_reached_subcircuit_changes_the_key_and_elsewhere_not(tmp_path):
    base = reuse.key(deck(), write(tmp_path / "base"), "init")
    reached = write(tmp_path / "reached", cells=CELLS.replace("{2k/w}", "{2.2k/w}"))
    unreached = write(tmp_path / "unreached", cells=CELLS.replace("r1 a b 5k", "r1 a b 6k"))
    assert reuse.key(deck(), reached, "init") != base
    assert reuse.key(deck(), unreached, "init") == base


def test_simulator_start_up_file_is_in_the_key(tmp_path):
    folder = write(tmp_path)
    assert reuse.key(deck(), folder, "set num_threads=1") != reuse.key(deck(), folder, "set num_threads=2")


@pytest.mark.parametrize("extra, said", [
    (".model logic d_cosim simulation=\"ivlng\"", "d_cosim"),
    (".lib /somewhere/models.lib tt", ".lib"),
    (".include missing.spice", "does not exist"),
    (".control\nwrdata /tmp/elsewhere.txt v(out)\n.endc", "outside its folder"),
])
def test_decks_whose_inputs_the_key_cannot_see_have_no_key(tmp_path, extra, said):
    folder = write(tmp_path)
    text = deck().replace(".end\n", "") + extra + "\n.end\n"
    with pytest.raises(reuse.UnkeyedDeck, match=said):
        reuse.key(text, folder, "init")


def test_stored_session_gives_back_files_and_log_without_running(tmp_path):
    store, folder = tmp_path / "store", tmp_path / "run"
    folder.mkdir()
    calls = []

    def run():
        calls.append(1)
        (folder / "out.txt").write_text("42\n")
        return "log of the run"

    assert reuse.session("ab12", folder, run, store=store) == "log of the run"
    other = tmp_path / "other"
    other.mkdir()
    assert reuse.session("ab12", other, run, store=store) == "log of the run"
    assert len(calls) == 1
    assert (other / "out.txt").read_text() == "42\n"


def test_failed_session_is_not_stored(tmp_path):
    store, folder = tmp_path / "store", tmp_path / "run"
    folder.mkdir()

    def fails():
        raise spice.SpiceError("no")

    with pytest.raises(spice.SpiceError):
        reuse.session("cd34", folder, fails, store=store)
    assert reuse.session("cd34", folder, lambda: "ran", store=store) == "ran"


def test_stored_entry_without_its_log_fails(tmp_path):
    store, folder = tmp_path / "store", tmp_path / "run"
    folder.mkdir()
    (store / "ef" / "ef56").mkdir(parents=True)
    with pytest.raises(RuntimeError, match="no log"):
        reuse.session("ef56", folder, lambda: "ran", store=store)


def test_spice_run_simulates_a_session_once(tmp_path, monkeypatch):
    monkeypatch.setattr(reuse, "STORE", tmp_path / "store")
    text = "divider\nr1 a 0 1k\nr2 a b 3k\nvb b 0 2\n.control\nset wr_vecnames\nset wr_singlescale\nop\nwrdata out.txt v(a)\n.endc\n.end\n"
    first = tmp_path / "first"
    spice.run(text, first, timeout_s=60, reuse=True)
    assert spice.read_wrdata(first / "out.txt")["v(a)"][0] == pytest.approx(0.5)

    def no_simulator(*args, **kwargs):
        raise AssertionError("ngspice started for a stored session")

    monkeypatch.setattr(subprocess, "Popen", no_simulator)
    second = tmp_path / "second"
    log = spice.run(text.replace("divider", "another title"), second, timeout_s=60, reuse=True)
    assert spice.read_wrdata(second / "out.txt")["v(a)"][0] == pytest.approx(0.5)
    assert (second / "deck.log").read_text() == log
