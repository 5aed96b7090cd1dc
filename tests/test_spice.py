import math
import os
from pathlib import Path

import numpy as np
import pytest

from pucon import spice

CASES = Path(__file__).parent / "cases" / "spice"

# rc low-pass used by the cases and the run tests
RESISTANCE = 1e3
CAPACITANCE = 0.5e-12

GOOD_DECK = """rc low-pass, good run
v1 in 0 pulse(0 1 0.2n 0.1n 0.1n 1n 2n)
r1 in out 1k
c1 out 0 0.5p
.control
set wr_singlescale
set wr_vecnames
tran 0.2n 2n 0 0.2n
wrdata out.txt v(in) v(out)
meas tran vpeak max v(out)
.endc
.end
"""


# wrdata reader

def test_read_transient_case():
    vectors = spice.read_wrdata(CASES / "rc_tran.txt")
    assert list(vectors) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert all(vector.shape == (37,) for vector in vectors.values())
    assert vectors["time"][-1] == pytest.approx(2e-9)
    assert vectors["v(out)"].max() == pytest.approx(0.8802542, rel=1e-6)

    # the source delivers while the input is high, so its current is negative
    high = vectors["v(in)"] == 1.0
    expected = -(vectors["v(in)"] - vectors["v(out)"]) / RESISTANCE
    assert np.all(vectors["i(v1)"][high] < 0)
    np.testing.assert_allclose(vectors["i(v1)"], expected, rtol=1e-8, atol=1e-15)


def test_read_ac_case_as_complex():
    vectors = spice.read_wrdata(CASES / "rc_ac.txt", complex=True)
    assert list(vectors) == ["frequency", "v(out)", "i(v1)", "mag(v(out))"]
    assert not np.iscomplexobj(vectors["frequency"])
    assert not np.iscomplexobj(vectors["mag(v(out))"])

    omega = 2 * np.pi * vectors["frequency"]
    expected = 1 / (1 + 1j * omega * RESISTANCE * CAPACITANCE)
    np.testing.assert_allclose(vectors["v(out)"], expected, rtol=1e-8)
    np.testing.assert_allclose(vectors["i(v1)"], -(1 - expected) / RESISTANCE, rtol=1e-8)
    np.testing.assert_allclose(vectors["mag(v(out))"], np.abs(expected), rtol=1e-8)


def test_complex_data_without_flag_fails():
    with pytest.raises(ValueError, match="complex=True"):
        spice.read_wrdata(CASES / "rc_ac.txt")


def test_truncated_file_fails():
    with pytest.raises(ValueError, match="truncated"):
        spice.read_wrdata(CASES / "rc_tran_truncated.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_wrdata(tmp_path / "absent.txt")


def edited(tmp_path, change):
    lines = (CASES / "rc_tran.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "edited.txt"
    path.write_text("".join(change(lines)))
    return path


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: [], "empty"),
        (lambda lines: lines[:1], "no data rows"),
        (lambda lines: lines[1:], "vector names"),
        (lambda lines: lines[:5] + [" 1.0e-10  2.0e-01\n"] + lines[5:], "garbled|columns"),
        (lambda lines: lines[:5] + [lines[5].replace("0.0000000000e+00", "nan", 1)] + lines[6:], "non-finite"),
        (lambda lines: lines[:5] + [lines[5].replace("0.0000000000e+00", "0.0.0", 1)] + lines[6:], "garbled"),
        (lambda lines: lines[:5] + ["\n"] + lines[5:], "blank line"),
        (lambda lines: [lines[0].replace("v(in)", "v(out)")] + lines[1:], "more than once"),
        (lambda lines: [lines[0].replace("v(out)", "v(in) - v(out)")] + lines[1:], "columns"),
    ],
)
def test_garbled_file_fails(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        spice.read_wrdata(edited(tmp_path, change))


# measurements from the log

def test_measures_from_log():
    values = spice.measures((CASES / "rc_meas.log").read_text(), required=["delay", "vpeak"])
    assert values == {"delay": pytest.approx(3.498599e-10), "vpeak": pytest.approx(8.802542e-01)}


def test_failed_measure_keeps_no_old_value():
    log = (CASES / "rc_meas_failed.log").read_text()
    with pytest.raises(spice.SpiceError, match="delay"):
        spice.measures(log)

    values = spice.measures(log, strict=False)
    assert math.isnan(values["delay"])
    assert values["vpeak"] == pytest.approx(8.802542e-01)


def test_failed_deck_measure_fails():
    log = (
        "Error: measure  bad  trig(TRIG) : out of interval\n"
        " .meas tran bad trig v(out) val=5 rise=1 targ v(out) val=0.8 rise=1 failed!\n"
        "good                =  1.0e-09 targ=  2.0e-09 trig=  1.0e-09\n"
    )
    with pytest.raises(spice.SpiceError, match="bad"):
        spice.measures(log)


def test_missing_required_measure_fails():
    with pytest.raises(spice.SpiceError, match="tpd"):
        spice.measures((CASES / "rc_meas.log").read_text(), required=["delay", "tpd"])


def test_nan_measure_fails():
    with pytest.raises(spice.SpiceError, match="tpd"):
        spice.measures("tpd = nan\n")


def test_log_statistics_are_not_measures():
    log = "Total elapsed time (seconds) = 0.012\nStack = 0 bytes.\nx = 3.0000000000e+00\n"
    assert spice.measures(log) == {"x": 3.0}


# error lines

@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: x1 a 0 nokit_res l=1",
        "error: no such parameter",
        "Unknown model type nokit - ignored, could not find a valid modelname",
        "Warning: singular matrix:  check node c",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22",
        "tran simulation(s) aborted",
        "Error: no such vector zz",
        "Warning from checkvalid: vector zz is not available or has zero length.",
    ],
)
def test_error_lines_are_found(line):
    assert spice.first_error(f"Circuit: probe\n{line}\nNo. of Data Rows : 1\n") == line


def test_clean_log_has_no_error():
    assert spice.first_error((CASES / "rc_meas.log").read_text()) is None
    assert spice.first_error("phase_error = 1.0e-12\n") is None
    assert spice.first_error("Circuit: phase error bench\n") is None


# running ngspice

def test_run_good_deck(tmp_path):
    log = spice.run(GOOD_DECK, tmp_path, timeout_s=30)
    assert (tmp_path / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        "set ngbehavior=hsa",
    ]
    assert (tmp_path / "deck.log").read_text() == log
    assert spice.measures(log, required=["vpeak"])["vpeak"] == pytest.approx(0.8802542, rel=1e-6)
    vectors = spice.read_wrdata(tmp_path / "out.txt")
    assert vectors["v(out)"].max() == pytest.approx(0.8802542, rel=1e-6)


def test_run_deck_file(tmp_path):
    deck = tmp_path / "rc.cir"
    deck.write_text(GOOD_DECK)
    folder = tmp_path / "run"
    spice.run(deck, folder)
    assert (folder / "out.txt").is_file()
    assert (folder / "rc.log").is_file()


def test_run_missing_deck_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.run(tmp_path / "absent.cir", tmp_path)


def test_run_unknown_subckt_fails(tmp_path):
    deck = "unknown kit device\nv1 a 0 1\nx1 a 0 nokit_res l=1\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match="unknown kit device.*unknown subckt") as failure:
        spice.run(deck, tmp_path)
    assert "nokit_res" in failure.value.log


def test_run_missing_vector_fails_with_zero_exit(tmp_path):
    deck = "missing vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(zz)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="vector zz"):
        spice.run(deck, tmp_path)


def test_run_floating_node_fails(tmp_path):
    deck = "floating node\nv1 a 0 1\nr1 a 0 1k\nc1 b c 1p\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        spice.run(deck, tmp_path)


def test_run_failed_measure_fails(tmp_path):
    deck = GOOD_DECK.replace("max v(out)", "when v(out)=5")
    with pytest.raises(spice.SpiceError, match="measure"):
        spice.run(deck, tmp_path)


def test_run_timeout(tmp_path):
    deck = "long run\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 1m 0 1p\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="timed out"):
        spice.run(deck, tmp_path, timeout_s=0.5)


def test_missing_cosim_logic_is_an_error():
    log = ("Circuit: loop\n/tmp/run/logic.vvp: Unable to open input file.\n"
           "Instance: adlf   Message: Warning: mismatched XSPICE/co-simulator input counts: 5/0.\n")
    assert spice.first_error(log) is not None
    assert "mismatched" in spice.first_error(log.splitlines()[2] + "\n")


def test_wrap_keeps_every_word_and_the_width():
    words = [f"trk{i}" for i in range(64)]
    text = spice.wrap(words + ["vdd", "vss", "dco_core"], "xcore outp outn tail_gate", width=60)
    lines = text.splitlines()
    assert all(len(line) <= 60 for line in lines)
    assert all(line.startswith("+ ") for line in lines[1:])
    joined = " ".join(line.lstrip("+ ") for line in lines).split()
    assert joined == "xcore outp outn tail_gate".split() + words + ["vdd", "vss", "dco_core"]


def test_ngspice_runs_in_a_process_group_of_its_own_inside_the_callers_session(tmp_path):
    # a command that ngspice starts stays in ngspice's process group and session
    (tmp_path / "ids.sh").write_text("ps -o pgid= -o sid= -p $$ > ids.txt\n")
    deck = "group test\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nshell sh ids.sh\n.endc\n.end\n"
    spice.run(deck, tmp_path)
    pgid, sid = (int(word) for word in (tmp_path / "ids.txt").read_text().split())
    assert pgid != os.getpgid(0)
    assert sid == os.getsid(0)
